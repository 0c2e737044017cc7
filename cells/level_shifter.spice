* Capacitive level shifter onto one comparator gate
.subckt level_shifter VH VDAC SEL_H G_RST VR G VDD VSS
* The plate must never short VH to VDAC, because at m3 the DAC top plate floats. A NOR pair
* makes break-before-make phases for the two transmission gates.

* break-before-make phases
XMPI SELB SEL_H VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNI SELB SEL_H VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPA1 A1 SELB VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPA2 ONH ENDAC A1 VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNA1 ONH SELB VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNA2 ONH ENDAC VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPB1 B1 SEL_H VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPB2 ONDAC ENH B1 VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNB1 ONDAC SEL_H VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNB2 ONDAC ENH VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* phase drivers, two stages each for about 100 ps of dead time
XMP1 ONHB ONH VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN1 ONHB ONH VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP2 ENH ONHB VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN2 ENH ONHB VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP3 ONDACB ONDAC VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN3 ONDACB ONDAC VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP4 ENDAC ONDACB VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN4 ENDAC ONDACB VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* plate to VH. Near mid-supply at slow_cold both devices sit at VGS = VDD/2 with their bodies 0.54 V back,
* so a 0.5u/1u pair is about 300 kOhm there and the plate lagged VH and VDAC by several mV; eight times
* that width is about 40 kOhm, which settles the plate's 60 fF in a few ns. Wider switches inject more
* charge at m3 and leak more onto VH in hold at fast_hot (design notes).
XMNH PLATE ENH VH VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; about 40 kOhm with XMPH at mid-supply at slow_cold
XMPH PLATE ONHB VH VDD sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; twice the NMOS

* plate to VDAC, same size
XMND PLATE ENDAC VDAC VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; same as XMNH
XMPD PLATE ONDACB VDAC VDD sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; same as XMPH

* coupling and gate load: alpha = 400 / (400 + 150) = 0.73 as drawn here; with the 16 um pair, its kick
* capacitor and the drawn wiring the decision bench fits about 0.69
* The kT/C frozen on G at the reset release is sqrt(2 kT (Cs + Cx)) / Cs input-referred, so Cs is
* 400 fF to keep it near 0.2 mV at fast_hot. Cx grows with it to hold alpha, and so the gate swing.
XCS PLATE G cap_cmim w=16.28u l=16.28u ; 400 fF
XCX G VSS cap_cmim w=9.49u l=9.49u ; 137 fF

* gate reset to VR
* A full-scale input step can push G to -0.5 V or to 1.25 V while the reset is off. An NMOS with its
* gate at VSS would then conduct from VR and drag VH through the plate, so the G-side switch takes
* its gate from G itself when off (Y tied to G), and a second switch on the VR side blocks the high
* case. Y is driven high during reset through a PMOS from G_RST, which is reverse biased when off
* and so adds no leakage to G.
XMRV VR TIED MID VSS sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; wide, so the pair is near 20 kOhm; opens after XMRG
XMRG MID Y G VSS sg13_lv_nmos w=0.6u l=1u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; long, because with G at -0.5 V the forward-biased body makes it leak even at VGS = 0
XMYU Y RSTB G_RST VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; passes G_RST to Y, and down to about |Vtp| at release
XMYT Y TIE G VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum junction on G

* After a large upward input step the gate ends a conversion near VDD, and XMRG, with VR on its
* source, passes only a few uA at slow_cold. XMPR takes such a gate down to about |Vtp| in a few ns
* and is off near VR, so the NMOS pair still sets the final level. Its n-well sits at VDD, which
* keeps its junction on G reverse biased for any gate level.
XMPR G RSTB VR VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 25 uA at G = 0.8 V, slow_cold

* release order
* Y falls with G_RST, so XMRG opens first while XMRV still holds MID at VR and takes most of its
* channel charge. TIED then opens XMRV, and TIE rises once Y is down near |Vtp|, so Y dumps little
* charge on G.
XRBP RSTB G_RST VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XRBN RSTB G_RST VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XTD1P TIED RSTB VDD VDD sg13_lv_pmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; long L for delay
XTD1N TIED RSTB VSS VSS sg13_lv_nmos w=0.15u l=0.3u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; long L for delay
XTD2P TIE TIED VDD VDD sg13_lv_pmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; long L for delay
XTD2N TIE TIED VSS VSS sg13_lv_nmos w=0.15u l=0.3u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; long L for delay
.ends level_shifter
