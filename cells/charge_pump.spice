* Forsac charge pump: switched-capacitor offset steps on the comparator input-pair wells
.subckt charge_pump UP DN CP_EN CP_PRE TRIM2 TRIM1 TRIM0 BP BN VDD VSS

* trim decode
XTRIMINVP0 trim_b0 TRIM0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; static, minimum size
XTRIMINVN0 trim_b0 TRIM0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XTRIMINVP1 trim_b1 TRIM1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XTRIMINVN1 trim_b1 TRIM1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XTRIMINVP2 trim_b2 TRIM2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XTRIMINVN2 trim_b2 TRIM2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNOTRIMP2 notrim_a TRIM2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; NOR3, static
XNOTRIMP1 notrim_b TRIM1 notrim_a VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNOTRIMP0 notrim TRIM0 notrim_b VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNOTRIMN2 notrim TRIM2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNOTRIMN1 notrim TRIM1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNOTRIMN0 notrim TRIM0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XANYTRIMP anytrim notrim VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XANYTRIMN anytrim notrim VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* precharge release
* The bodies are precharged to VDD through the raise trim paths. When CP_PRE falls, release drops
* from VDD to VSS and pulls both bodies down by 0.14 VDD through their step capacitors, to the
* common mode that the raise and lowering packets hold, near VDD - 0.17 V. A body never sits at VDD
* after reset, so every off switch on it has its gate at least 0.1 V above its source.
XPREINVP precharge_b CP_PRE VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives the release inverter
XPREINVN precharge_b CP_PRE VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XRELEASEP release precharge_b VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 1 pF of step capacitors in a few ns, once per reset
XRELEASEN release precharge_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* window (CP_EN or CP_PRE)
* Outside the window the raise islands are cleared to VSS, so no rail faces a body while it is held.
XWINP1 window_m CP_EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; NOR2, series pair at twice the NMOS
XWINP2 window_b CP_PRE window_m VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XWINN1 window_b CP_EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XWINN2 window_b CP_PRE VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XWINIP window window_b VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; two set NANDs and two clear NORs
XWININ window window_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* UP sequencer
* Set and clear of the islands turn on only after the transfer gates are back at VDD (the done
* inverters behind them) and turn off before a transfer can start, so a rail never touches a body.
XUPPREP1 up_pre_mid UP VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; NOR2, series pair at twice the NMOS
XUPPREP2 up_pre up_done up_pre_mid VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XUPPREN1 up_pre UP VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XUPPREN2 up_pre up_done VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XUPPREBP up_pre_b up_pre VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives the clear NORs and the go NAND
XUPPREBN up_pre_b up_pre VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XUPGOP1 up_go_b UP VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; NAND3, minimum logic
XUPGOP2 up_go_b CP_EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XUPGOP3 up_go_b up_pre_b VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XUPGON1 up_go_b UP up_go_m1 VSS sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u ; three in series
XUPGON2 up_go_m1 CP_EN up_go_m2 VSS sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
XUPGON3 up_go_m2 up_pre_b VSS VSS sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
XUPGOIP up_go up_go_b VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; three gates behind it
XUPGOIN up_go up_go_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XUPBASEP up_base_b up_go VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; four base transfer gates
XUPBASEN up_base_b up_go VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XUPDONEP1 up_done_b up_base_b VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum inverters, a delay before the 3 um set turns on
XUPDONEN1 up_done_b up_base_b VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XUPDONEP2 up_done_c up_done_b VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XUPDONEN2 up_done_c up_done_b VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XUPDONEP3 up_done up_done_c VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XUPDONEN3 up_done up_done_c VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XUPTRIMP1 up_trim_go_b up_go VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; NAND2, lowering trim transfer gates
XUPTRIMP2 up_trim_go_b anytrim VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XUPTRIMN1 up_trim_go_b up_go up_trim_m VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XUPTRIMN2 up_trim_m anytrim VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XUPRAISEP1 up_raise_m up_go VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u ; AOI21, forced on by CP_PRE, two 3 um transfer gates
XUPRAISEP2 up_raise_m anytrim VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XUPRAISEP3 up_raise_go_b CP_PRE up_raise_m VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XUPRAISEN1 up_raise_go_b up_go up_raise_n VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XUPRAISEN2 up_raise_n anytrim VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XUPRAISEN3 up_raise_go_b CP_PRE VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XUPSETP1 up_set_b up_pre VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u ; NAND2, 3 um set gate
XUPSETP2 up_set_b window VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XUPSETN1 up_set_b up_pre up_set_m VSS sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XUPSETN2 up_set_m window VSS VSS sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XUPCLEARP1 up_clear_m up_pre_b VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; NOR2, series pair at twice the NMOS
XUPCLEARP2 up_clear window up_clear_m VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XUPCLEARN1 up_clear up_pre_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XUPCLEARN2 up_clear window VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* DN sequencer
XDNPREP1 dn_pre_mid DN VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XDNPREP2 dn_pre dn_done dn_pre_mid VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XDNPREN1 dn_pre DN VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDNPREN2 dn_pre dn_done VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDNPREBP dn_pre_b dn_pre VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDNPREBN dn_pre_b dn_pre VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XDNGOP1 dn_go_b DN VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDNGOP2 dn_go_b CP_EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDNGOP3 dn_go_b dn_pre_b VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDNGON1 dn_go_b DN dn_go_m1 VSS sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
XDNGON2 dn_go_m1 CP_EN dn_go_m2 VSS sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
XDNGON3 dn_go_m2 dn_pre_b VSS VSS sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
XDNGOIP dn_go dn_go_b VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XDNGOIN dn_go dn_go_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDNBASEP dn_base_b dn_go VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XDNBASEN dn_base_b dn_go VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDNDONEP1 dn_done_b dn_base_b VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDNDONEN1 dn_done_b dn_base_b VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XDNDONEP2 dn_done_c dn_done_b VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDNDONEN2 dn_done_c dn_done_b VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XDNDONEP3 dn_done dn_done_c VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDNDONEN3 dn_done dn_done_c VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XDNTRIMP1 dn_trim_go_b dn_go VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XDNTRIMP2 dn_trim_go_b anytrim VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XDNTRIMN1 dn_trim_go_b dn_go dn_trim_m VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XDNTRIMN2 dn_trim_m anytrim VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XDNRAISEP1 dn_raise_m dn_go VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XDNRAISEP2 dn_raise_m anytrim VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XDNRAISEP3 dn_raise_go_b CP_PRE dn_raise_m VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XDNRAISEN1 dn_raise_go_b dn_go dn_raise_n VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XDNRAISEN2 dn_raise_n anytrim VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XDNRAISEN3 dn_raise_go_b CP_PRE VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XDNSETP1 dn_set_b dn_pre VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XDNSETP2 dn_set_b window VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XDNSETN1 dn_set_b dn_pre dn_set_m VSS sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XDNSETN2 dn_set_m window VSS VSS sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XDNCLEARP1 dn_clear_m dn_pre_b VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XDNCLEARP2 dn_clear window dn_clear_m VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XDNCLEARN1 dn_clear dn_pre_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDNCLEARN2 dn_clear window VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* BP hold
XHOLDBP BP VSS cap_cmim w=56u l=56u ; 4.71 pF, sets the steps with the islands below: TRIM 1 about 2 mV of BP - BN, 0.33 mV at the input
XSTEPBP BP release cap_cmim w=22.6u l=22.6u ; 0.77 pF, 0.14 of the body's capacitance

* Every path onto a body is a stack of two PMOS whose middle node floats while the body is held.
* The far device sees the island at VSS and its own source below VDD, so it is off by more than
* the body's distance from VDD, and the body-side device then holds almost no voltage.
* BP lowering, base
XLOWERBASEBP BP up_base_b bp_lower_base_mid VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum junctions, the island is the whole TRIM 0 packet
XLOWERBASEFARBP bp_lower_base_mid up_base_b bp_lower_base VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XLOWERBASECLRBP bp_lower_base up_pre VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* BP lowering, trim
XLOWERTRIMBP BP up_trim_go_b bp_lower_trim_mid VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; about 10 kOhm for the pair into 17 fF, settled in a 2.7 ns pulse at slow_cold
XLOWERTRIMFARBP bp_lower_trim_mid up_trim_go_b bp_lower_trim VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XLOWERTRIMCLRBP bp_lower_trim up_pre VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XLOWERSELN0BP bp_lower_trim TRIM0 bp_lower_cap0 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; transmission gate, caps swing 0 to VDD
XLOWERSELP0BP bp_lower_trim trim_b0 bp_lower_cap0 VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XLOWERCAP0ABP bp_lower_cap0 VSS cap_cmim w=1.15u l=1.15u ; smallest MIM, 1.32 um2, unit of the binary trim
XLOWERSELN1BP bp_lower_trim TRIM1 bp_lower_cap1 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XLOWERSELP1BP bp_lower_trim trim_b1 bp_lower_cap1 VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XLOWERCAP1ABP bp_lower_cap1 VSS cap_cmim w=1.15u l=1.15u
XLOWERCAP1BBP bp_lower_cap1 VSS cap_cmim w=1.15u l=1.15u
XLOWERSELN2BP bp_lower_trim TRIM2 bp_lower_cap2 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XLOWERSELP2BP bp_lower_trim trim_b2 bp_lower_cap2 VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XLOWERCAP2ABP bp_lower_cap2 VSS cap_cmim w=1.15u l=1.15u
XLOWERCAP2BBP bp_lower_cap2 VSS cap_cmim w=1.15u l=1.15u
XLOWERCAP2CBP bp_lower_cap2 VSS cap_cmim w=1.15u l=1.15u
XLOWERCAP2DBP bp_lower_cap2 VSS cap_cmim w=1.15u l=1.15u

* The raise caps are about 5.6 times the lowering ones. A body that sees alternating UP and DN then
* stays near VDD - 0.17 V, where the raise (from VDD - body) equals the lowering (from body to VSS).
* BP raise, base
XRAISEBASEBP BP dn_base_b bp_raise_base_mid VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum junctions
XRAISEBASEFARBP bp_raise_base_mid dn_base_b bp_raise_base VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XRAISEBASESETBP bp_raise_base dn_set_b VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XRAISEBASECLRBP bp_raise_base dn_clear VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XRAISEBASECAPBP bp_raise_base VSS cap_cmim w=1.28u l=1.28u ; about six times the lowering base island

* BP raise, trim, and precharge
XRAISETRIMBP BP dn_raise_go_b bp_raise_trim_mid VDD sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; about 3 kOhm with the set device: CP_PRE, high in reset and for about 100 ns after it, fills the 5.5 pF body, a time constant of 17 ns at slow_cold
XRAISETRIMFARBP bp_raise_trim_mid dn_raise_go_b bp_raise_trim VDD sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XRAISETRIMSETBP bp_raise_trim dn_set_b VDD VDD sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XRAISETRIMCLRBP bp_raise_trim dn_clear VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; clears 100 fF in a few ns
XRAISEFIXEDBP bp_raise_trim VSS cap_cmim w=2.55u l=2.55u ; matches six times the lowering trim island parasitics
XRAISESEL0BP bp_raise_trim trim_b0 bp_raise_cap0 VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; scaled with its cap
XRAISECAP0ABP bp_raise_cap0 VSS cap_cmim w=2.85u l=2.85u ; six lowering units
XRAISESEL1BP bp_raise_trim trim_b1 bp_raise_cap1 VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRAISECAP1ABP bp_raise_cap1 VSS cap_cmim w=2.85u l=2.85u
XRAISECAP1BBP bp_raise_cap1 VSS cap_cmim w=2.85u l=2.85u
XRAISESEL2BP bp_raise_trim trim_b2 bp_raise_cap2 VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRAISECAP2ABP bp_raise_cap2 VSS cap_cmim w=2.85u l=2.85u
XRAISECAP2BBP bp_raise_cap2 VSS cap_cmim w=2.85u l=2.85u
XRAISECAP2CBP bp_raise_cap2 VSS cap_cmim w=2.85u l=2.85u
XRAISECAP2DBP bp_raise_cap2 VSS cap_cmim w=2.85u l=2.85u

* BN hold
XHOLDBN BN VSS cap_cmim w=56u l=56u
XSTEPBN BN release cap_cmim w=22.6u l=22.6u

* BN lowering, base
XLOWERBASEBN BN dn_base_b bn_lower_base_mid VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XLOWERBASEFARBN bn_lower_base_mid dn_base_b bn_lower_base VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XLOWERBASECLRBN bn_lower_base dn_pre VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* BN lowering, trim
XLOWERTRIMBN BN dn_trim_go_b bn_lower_trim_mid VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XLOWERTRIMFARBN bn_lower_trim_mid dn_trim_go_b bn_lower_trim VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XLOWERTRIMCLRBN bn_lower_trim dn_pre VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XLOWERSELN0BN bn_lower_trim TRIM0 bn_lower_cap0 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XLOWERSELP0BN bn_lower_trim trim_b0 bn_lower_cap0 VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XLOWERCAP0ABN bn_lower_cap0 VSS cap_cmim w=1.15u l=1.15u
XLOWERSELN1BN bn_lower_trim TRIM1 bn_lower_cap1 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XLOWERSELP1BN bn_lower_trim trim_b1 bn_lower_cap1 VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XLOWERCAP1ABN bn_lower_cap1 VSS cap_cmim w=1.15u l=1.15u
XLOWERCAP1BBN bn_lower_cap1 VSS cap_cmim w=1.15u l=1.15u
XLOWERSELN2BN bn_lower_trim TRIM2 bn_lower_cap2 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XLOWERSELP2BN bn_lower_trim trim_b2 bn_lower_cap2 VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XLOWERCAP2ABN bn_lower_cap2 VSS cap_cmim w=1.15u l=1.15u
XLOWERCAP2BBN bn_lower_cap2 VSS cap_cmim w=1.15u l=1.15u
XLOWERCAP2CBN bn_lower_cap2 VSS cap_cmim w=1.15u l=1.15u
XLOWERCAP2DBN bn_lower_cap2 VSS cap_cmim w=1.15u l=1.15u

* BN raise, base
XRAISEBASEBN BN up_base_b bn_raise_base_mid VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XRAISEBASEFARBN bn_raise_base_mid up_base_b bn_raise_base VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XRAISEBASESETBN bn_raise_base up_set_b VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XRAISEBASECLRBN bn_raise_base up_clear VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XRAISEBASECAPBN bn_raise_base VSS cap_cmim w=1.28u l=1.28u

* BN raise, trim, and precharge
XRAISETRIMBN BN up_raise_go_b bn_raise_trim_mid VDD sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XRAISETRIMFARBN bn_raise_trim_mid up_raise_go_b bn_raise_trim VDD sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XRAISETRIMSETBN bn_raise_trim up_set_b VDD VDD sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XRAISETRIMCLRBN bn_raise_trim up_clear VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XRAISEFIXEDBN bn_raise_trim VSS cap_cmim w=2.55u l=2.55u
XRAISESEL0BN bn_raise_trim trim_b0 bn_raise_cap0 VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XRAISECAP0ABN bn_raise_cap0 VSS cap_cmim w=2.85u l=2.85u
XRAISESEL1BN bn_raise_trim trim_b1 bn_raise_cap1 VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRAISECAP1ABN bn_raise_cap1 VSS cap_cmim w=2.85u l=2.85u
XRAISECAP1BBN bn_raise_cap1 VSS cap_cmim w=2.85u l=2.85u
XRAISESEL2BN bn_raise_trim trim_b2 bn_raise_cap2 VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRAISECAP2ABN bn_raise_cap2 VSS cap_cmim w=2.85u l=2.85u
XRAISECAP2BBN bn_raise_cap2 VSS cap_cmim w=2.85u l=2.85u
XRAISECAP2CBN bn_raise_cap2 VSS cap_cmim w=2.85u l=2.85u
XRAISECAP2DBN bn_raise_cap2 VSS cap_cmim w=2.85u l=2.85u

* wire loads (estimate)
XWIREBP BP VSS cparasitic c=5f
XWIREBPLOWERBASE bp_lower_base VSS cparasitic c=0.1f
XWIREBPLOWERBASEMID bp_lower_base_mid VSS cparasitic c=0.1f
XWIREBPLOWERTRIM bp_lower_trim VSS cparasitic c=1f
XWIREBPLOWERTRIMMID bp_lower_trim_mid VSS cparasitic c=0.2f
XWIREBPRAISEBASE bp_raise_base VSS cparasitic c=0.2f
XWIREBPRAISEBASEMID bp_raise_base_mid VSS cparasitic c=0.1f
XWIREBPRAISETRIM bp_raise_trim VSS cparasitic c=2f
XWIREBPRAISETRIMMID bp_raise_trim_mid VSS cparasitic c=0.5f
XWIREBN BN VSS cparasitic c=5f
XWIREBNLOWERBASE bn_lower_base VSS cparasitic c=0.1f
XWIREBNLOWERBASEMID bn_lower_base_mid VSS cparasitic c=0.1f
XWIREBNLOWERTRIM bn_lower_trim VSS cparasitic c=1f
XWIREBNLOWERTRIMMID bn_lower_trim_mid VSS cparasitic c=0.2f
XWIREBNRAISEBASE bn_raise_base VSS cparasitic c=0.2f
XWIREBNRAISEBASEMID bn_raise_base_mid VSS cparasitic c=0.1f
XWIREBNRAISETRIM bn_raise_trim VSS cparasitic c=2f
XWIREBNRAISETRIMMID bn_raise_trim_mid VSS cparasitic c=0.5f
XWIRERELEASE release VSS cparasitic c=5f

.ends charge_pump
