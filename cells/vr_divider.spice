* Ratiometric gate reset level, 0.3 VDD
.subckt vr_divider VR VDD VSS
* Ten equal rhigh units, seven above and three below, so the ratio is exact whatever the head
* resistance. 24 kOhm in all gives 5 kOhm at VR and draws 60 uW at 1.2 V. After a full-scale
* input step the gate resets push about 0.7 pC into VR. With 10 kOhm here VR was still 90 mV high
* when the resets opened at slow_cold, and the next conversion ran its gates at 0.58 V, too high
* for the pair to decide.

* upper leg
XRT1 VDD T1 VSS rhigh w=2u l=3u
XRT2 T1 T2 VSS rhigh w=2u l=3u
XRT3 T2 T3 VSS rhigh w=2u l=3u
XRT4 T3 T4 VSS rhigh w=2u l=3u
XRT5 T4 T5 VSS rhigh w=2u l=3u
XRT6 T5 T6 VSS rhigh w=2u l=3u
XRT7 T6 VR VSS rhigh w=2u l=3u

* lower leg
XRB1 VR B1 VSS rhigh w=2u l=3u
XRB2 B1 B2 VSS rhigh w=2u l=3u
XRB3 B2 VSS VSS rhigh w=2u l=3u

* decoupling: small, because a larger one only slows the recovery after an octant change
XCD VR VSS cap_cmim w=18u l=18u
.ends vr_divider
