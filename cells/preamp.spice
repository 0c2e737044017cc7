* Dynamic integrating PMOS-input preamp of the comparator
.subckt preamp GP GN BP BN CLK OUTP OUTN VDD VSS

* clock inverter
XCKP CLKB CLK VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; drives tail gate, resets and kick caps in about 60 ps
XCKN CLKB CLK VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; half the PMOS width for a balanced inverter

* tail with ramp stop
* Once either output passes about 0.75 V, its stop device opens the tail. The drains then stop well short
* of VDD, which cuts the gate charge that the falling CLK edge must return from 12.5 fC to under 0.3 fC.
* The stop detectors must trip clearly above the tdamp_pd detectors (0.55 V), or a ramp can stall
* below the decision threshold and no decision is made.
XSDP1N SENP1 OUTP VSS VSS sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak long NMOS for a trip near 0.75 V
XSDP1P SENP1 OUTP VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; strong pull-up for the high trip
XSDP2N SENP2 SENP1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum logic
XSDP2P SENP2 SENP1 VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum logic
XSDN1N SENN1 OUTN VSS VSS sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; same as XSDP1N
XSDN1P SENN1 OUTN VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; same as XSDP1P
XSDN2N SENN2 SENN1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum logic
XSDN2P SENN2 SENN1 VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum logic
XSTP STOP1 SENP2 VDD VDD sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u ; full VSG while on; wide, because at slow_cold with a gate at 0.48 V the tail has under 0.1 V to share with it
XSTN STOP2 SENN2 STOP1 VDD sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u ; same as XSTP
XTAIL TAIL CLKB STOP2 VDD sg13_lv_pmos w=2.4u l=0.3u as=0.816p ad=0.816p ps=5.48u pd=5.48u ; triode resistor, 86 uA at slow_cold for a 3.3 ns decision at the grid's gate level and 5.4 ns at 0.48 V, with the drawn ramps' wiring

* input pair, own wells
XINP OUTP GP TAIL BP sg13_lv_pmos w=16u l=0.2u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u ; wide enough that at slow_cold a gate at 0.48 V, 0.6 V below VDD, still draws 60 uA; Cgg 12 fF
XINN OUTN GN TAIL BN sg13_lv_pmos w=16u l=0.2u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u ; same as XINP

* output reset
XRSP OUTP CLKB VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; clears 80 fF in well under 1 ns
XRSN OUTN CLKB VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; same as XRSP

* integration capacitors
* About 80 fF a side with the junctions and the detector input, which holds the input-referred
* integration noise near 0.1 mV rms at gm/ID 15 and a 0.6 V trip.
XCIP OUTP VSS cap_cmim w=6.5u l=6.5u
XCIN OUTN VSS cap_cmim w=6.5u l=6.5u

* kick compensation
* Each gate sees about 4.2 fF to CLKB. Its step cancels part of the pair's common kick in evaluation,
* which would otherwise land on the unequal plate impedances of a conversion (VH floating on 0.45 pF,
* VDAC on 2.2 pF) as an offset the loop never sees. The kick follows the gates' level and the charge
* here does not, so one size can't null both: with the 400 fF shifter capacitors, 1.50 um nulled the
* conversion offset at the loop's gate level (+0.16 mV at typical) but turned the -1 mV decisions with
* the gates below VR at typical and fast_hot; 1.70 um leaves -0.84, -0.95 and -1.67 mV at typical,
* fast_hot and slow_cold (grid level 3) and makes every decision (design notes).
XKP GP CLKB cap_cmim w=1.7u l=1.7u
XKN GN CLKB cap_cmim w=1.7u l=1.7u
.ends
