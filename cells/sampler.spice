* Forsac sampler: bootstrapped NMOS track-and-hold
.subckt sampler VIN VH SAMPLE VDD VSS

* sample complement and delayed copies
* sample_late falls after the switch is off and releases pull to VDD. sample_slow also
* rises late, so boot_bottom stays grounded until the gate has risen at track start, and
* XSLOWCAP sets that delay and keeps the input edge from kicking sample_slow above VDD.
XINVP sample_b SAMPLE VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 2:1 for equal edges, about 40 ps into the 3 fF load
XINVN sample_b SAMPLE VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum-size logic
XLATEP sample_late sample_b VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; fast rise at track start
XLATEN sample_late sample_b VSS VSS sg13_lv_nmos w=0.5u l=0.3u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; long L for about 100 ps of extra fall delay
XSLOWP sample_slow sample_b VDD VDD sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak, about 0.5 ns rise into XSLOWCAP
XSLOWN sample_slow sample_b VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; strong, so boot_bottom is grounded soon after the gate falls
XSLOWCAP sample_slow VSS cap_cmim w=1.4u l=1.4u
XENABLEP bottom_enable sample_slow VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; fast rise into the XCHARGEBOTTOM gate
XENABLEN bottom_enable sample_slow VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum-size logic

* main switch
XSWITCH VIN gate VH VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; Ron 843 Ohm at slow_cold, kept narrow because its hold leakage scales with width

* hold capacitor
XHOLD VH VSS cap_cmim w=16.0u l=16.0u ; 387 fF: with 4 fF of switch and wiring and the plus shifter's series load, about 0.5 pF
XWIREVH VH VSS cparasitic c=3f

* bootstrap capacitor
XBOOT boot_top boot_bottom cap_cmim w=10u l=10u ; 150 fF, gate rises by about 0.85 VDD
* At low VIN boot_top sits below VDD in track, so XCHARGETOP leaks into VIN through the
* bootstrap. It is kept minimum width and long to hold that under 15 nA at fast_hot.
XCHARGETOP boot_top gate VDD boot_top sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; recharges XBOOT within about 100 ns of hold
XCHARGEBOTTOM boot_bottom bottom_enable VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; grounds boot_bottom within 100 ps of bottom_enable

* track path
XBOTTOMIN VIN gate boot_bottom VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; moves boot_bottom to VIN within 1 ns
XTOPGATE gate pull boot_top boot_top sg13_lv_pmos w=0.3u l=0.2u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak, 0.5 ns gate rise but little fight with the discharge at hold

* top-gate control
* pull follows boot_bottom in track, so XTOPGATE never sees more than VDD across its oxide
XPULLUP pull sample_late VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; only holds pull in hold
XPULLSTART pull SAMPLE boot_bottom VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; outruns XPULLUP at track start
XPULLKEEP pull gate boot_bottom VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; keeps pull at boot_bottom once VIN is above VDD minus Vth

* gate discharge
* XPROTECT holds its gate at VDD, so XOFF never sees the boosted gate
XPROTECT gate VDD discharge VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; gate down from VIN+VDD in about 60 ps
XOFF discharge sample_b VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; matches XPROTECT

* wire loads (estimate)
XWIREGATE gate VSS cparasitic c=2f
XWIRETOP boot_top VSS cparasitic c=3f
XWIREBOTTOM boot_bottom VSS cparasitic c=2f

.ends sampler
