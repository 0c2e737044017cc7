* Threshold detectors, mutual-exclusion arbiter and decision latch of the comparator
.subckt tdamp_pd OUTP OUTN CLK DEC UP DN VDD VSS

* clock inverter
XCKBN CKB CLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; small load: two NOR inputs and the set gate
XCKBP CKB CLK VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; twice the NMOS for a balanced inverter

* set pulse on the CLK rising edge
* The pulse is about 0.3 ns wide. It ends long before the earliest crossing, so a set never overlaps a clear.
XDL1N D1 CLK VSS VSS sg13_lv_nmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; long L for delay, about 80 ps a stage
XDL1P D1 CLK VDD VDD sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; same stage
XDL2N D2 D1 VSS VSS sg13_lv_nmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; long L for delay, about 80 ps a stage
XDL2P D2 D1 VDD VDD sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; same stage
XDL3N D3 D2 VSS VSS sg13_lv_nmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; long L for delay, about 80 ps a stage
XDL3P D3 D2 VDD VDD sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; same stage
XDL4N CKD D3 VSS VSS sg13_lv_nmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; long L for delay, about 80 ps a stage
XDL4P CKD D3 VDD VDD sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; same stage
XSETNA SET CKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; NOR2, minimum logic
XSETNB SET CKD VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; NOR2, minimum logic
XSETPA SETM CKB VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; series pair, 4x the NMOS
XSETPB SET CKD SETM VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; series pair, 4x the NMOS

* threshold detectors
* A strong NMOS against a weak long PMOS puts the trip near 0.6 V, which keeps 0.25 V of headroom on the
* input pair at the crossing. Both detectors must stay identical because their trip mismatch is input offset.
XTHPN XP OUTP VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; trip near 0.6 V, 1.5 fF on the ramp
XTHPP XP OUTP VDD VDD sg13_lv_pmos w=0.5u l=0.3u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak pull-up for the low trip
XTHNN XN OUTN VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; trip near 0.6 V, 1.5 fF on the ramp
XTHNP XN OUTN VDD VDD sg13_lv_pmos w=0.5u l=0.3u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak pull-up for the low trip

* requests, gated by CLK
XRQPNA RQP XP VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; NOR2, minimum logic
XRQPNB RQP CKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; NOR2, minimum logic
XRQPPA RQPM CKB VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; series pair, 4x the NMOS
XRQPPB RQP XP RQPM VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; series pair, 4x the NMOS
XRQNNA RQN XN VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; NOR2, minimum logic
XRQNNB RQN CKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; NOR2, minimum logic
XRQNPA RQNM CKB VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; series pair, 4x the NMOS
XRQNPB RQN XN RQNM VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; series pair, 4x the NMOS

* arbiter, cross-coupled NAND2
XARPNA NP RQP ARPM VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; series pair, 2x minimum
XARPNB ARPM NN VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; series pair, 2x minimum
XARPPA NP RQP VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; parallel pull-up
XARPPB NP NN VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; parallel pull-up
XARNNA NN RQN ARNM VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; series pair, 2x minimum
XARNNB ARNM NP VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; series pair, 2x minimum
XARNPA NN RQN VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; parallel pull-up
XARNPB NN NP VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; parallel pull-up

* metastability filter
* A grant rises only when its NAND output sits a PMOS threshold below the other one, so a metastable
* arbiter holds both grants low and UP and DN can never be high together.
XFLPP GRP NP NN VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; passes NN when NP is low
XFLPN GRP NP VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; holds the grant low otherwise
XFLNP GRN NN NP VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; passes NP when NN is low
XFLNN GRN NN VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; holds the grant low otherwise

* UP and DN drivers
XDNBN DNB GRP VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; light load on the filter
XDNBP DNB GRP VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; light load on the filter
XDNN DN DNB VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; about 12 fF of charge-pump load
XDNP DN DNB VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; about 12 fF of charge-pump load
XUPBN UPB GRN VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; light load on the filter
XUPBP UPB GRN VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; light load on the filter
XUPN UP UPB VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; about 12 fF of charge-pump load
XUPP UP UPB VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; about 12 fF of charge-pump load

* decision latch, NOR2 pair, cleared by DN over the set pulse
XLQNA Q DN VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; NOR2, minimum logic
XLQNB Q QB VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; NOR2, minimum logic
XLQPA LQM DN VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; series pair, 4x the NMOS
XLQPB Q QB LQM VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; series pair, 4x the NMOS
XLBNA QB SET VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; NOR2, minimum logic
XLBNB QB Q VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; NOR2, minimum logic
XLBPA LBM SET VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; series pair, 4x the NMOS
XLBPB QB Q LBM VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; series pair, 4x the NMOS

* DEC driver
XDECN DEC QB VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; a logic input and a short route
XDECP DEC QB VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; a logic input and a short route

.ends
