* Charge pump steps and body droop, loaded by the preamp's wells
.csparam vdd={vdd}

VDD vdd 0 {vdd}

* pump controls as the comparator and the logic drive them
* Frames of 28 clock cycles from 81 ns: TRIM 0 with UP, DN, UP at m0 to m2, then TRIM 7 with DN, UP, DN,
* six TRIM 7 UPs back to back that open about 50 mV between the bodies, then the TRIM 0 and TRIM 7
* frames again. Between windows the pump is disabled and UP or DN still fires at every evaluation.
VUP up_s 0 PWL(0 0
+ 85.00n 0 85.10n {vdd} 90.20n {vdd} 90.30n 0 120.71n 0 120.81n {vdd} 125.91n {vdd} 126.01n 0 138.57n 0 138.67n {vdd} 143.77n {vdd} 143.87n 0 210.00n 0 210.10n {vdd} 215.20n {vdd} 215.30n 0 281.43n 0 281.53n {vdd} 286.63n {vdd} 286.73n 0 352.86n 0 352.96n {vdd} 358.06n {vdd} 358.16n 0 424.29n 0 424.39n {vdd} 429.49n {vdd} 429.59n 0 495.71n 0 495.81n {vdd} 500.91n {vdd} 501.01n 0 567.14n 0 567.24n {vdd} 572.34n {vdd} 572.44n 0
+ 602.86n 0 602.96n {vdd} 608.06n {vdd} 608.16n 0 638.57n 0 638.67n {vdd} 643.77n {vdd} 643.87n 0 710.00n 0 710.10n {vdd} 715.20n {vdd} 715.30n 0 781.43n 0 781.53n {vdd} 786.63n {vdd} 786.73n 0 852.86n 0 852.96n {vdd} 858.06n {vdd} 858.16n 0 924.29n 0 924.39n {vdd} 929.49n {vdd} 929.59n 0 995.71n 0 995.81n {vdd} 1000.91n {vdd} 1001.01n 0 1067.14n 0 1067.24n {vdd} 1072.34n {vdd} 1072.44n 0
+ 1085.00n 0 1085.10n {vdd} 1090.20n {vdd} 1090.30n 0 1102.86n 0 1102.96n {vdd} 1108.06n {vdd} 1108.16n 0 1120.71n 0 1120.81n {vdd} 1125.91n {vdd} 1126.01n 0 1138.57n 0 1138.67n {vdd} 1143.77n {vdd} 1143.87n 0 1156.43n 0 1156.53n {vdd} 1161.63n {vdd} 1161.73n 0 1174.29n 0 1174.39n {vdd} 1179.49n {vdd} 1179.59n 0 1210.00n 0 1210.10n {vdd} 1215.20n {vdd} 1215.30n 0
+ 1263.57n 0 1263.67n {vdd} 1268.77n {vdd} 1268.87n 0 1299.29n 0 1299.39n {vdd} 1304.49n {vdd} 1304.59n 0 1317.14n 0 1317.24n {vdd} 1322.34n {vdd} 1322.44n 0 1388.57n 0 1388.67n {vdd} 1393.77n {vdd} 1393.87n 0 1460.00n 0 1460.10n {vdd} 1465.20n {vdd} 1465.30n 0 1531.43n 0 1531.53n {vdd} 1536.63n {vdd} 1536.73n 0 1602.86n 0 1602.96n {vdd} 1608.06n {vdd} 1608.16n 0 1674.29n 0 1674.39n {vdd} 1679.49n {vdd} 1679.59n 0 1745.71n 0 1745.81n {vdd} 1750.91n {vdd} 1751.01n 0
+ 1781.43n 0 1781.53n {vdd} 1786.63n {vdd} 1786.73n 0 1817.14n 0 1817.24n {vdd} 1822.34n {vdd} 1822.44n 0 1888.57n 0 1888.67n {vdd} 1893.77n {vdd} 1893.87n 0 1960.00n 0 1960.10n {vdd} 1965.20n {vdd} 1965.30n 0 2031.43n 0 2031.53n {vdd} 2036.63n {vdd} 2036.73n 0 2102.86n 0 2102.96n {vdd} 2108.06n {vdd} 2108.16n 0 2174.29n 0 2174.39n {vdd} 2179.49n {vdd} 2179.59n 0 2245.71n 0 2245.81n {vdd} 2250.91n {vdd} 2251.01n 0)
VDN dn_s 0 PWL(0 0
+ 102.86n 0 102.96n {vdd} 108.06n {vdd} 108.16n 0 174.29n 0 174.39n {vdd} 179.49n {vdd} 179.59n 0 245.71n 0 245.81n {vdd} 250.91n {vdd} 251.01n 0 317.14n 0 317.24n {vdd} 322.34n {vdd} 322.44n 0 388.57n 0 388.67n {vdd} 393.77n {vdd} 393.87n 0 460.00n 0 460.10n {vdd} 465.20n {vdd} 465.30n 0 531.43n 0 531.53n {vdd} 536.63n {vdd} 536.73n 0
+ 585.00n 0 585.10n {vdd} 590.20n {vdd} 590.30n 0 620.71n 0 620.81n {vdd} 625.91n {vdd} 626.01n 0 674.29n 0 674.39n {vdd} 679.49n {vdd} 679.59n 0 745.71n 0 745.81n {vdd} 750.91n {vdd} 751.01n 0 817.14n 0 817.24n {vdd} 822.34n {vdd} 822.44n 0 888.57n 0 888.67n {vdd} 893.77n {vdd} 893.87n 0 960.00n 0 960.10n {vdd} 965.20n {vdd} 965.30n 0 1031.43n 0 1031.53n {vdd} 1036.63n {vdd} 1036.73n 0
+ 1245.71n 0 1245.81n {vdd} 1250.91n {vdd} 1251.01n 0
+ 1281.43n 0 1281.53n {vdd} 1286.63n {vdd} 1286.73n 0 1352.86n 0 1352.96n {vdd} 1358.06n {vdd} 1358.16n 0 1424.29n 0 1424.39n {vdd} 1429.49n {vdd} 1429.59n 0 1495.71n 0 1495.81n {vdd} 1500.91n {vdd} 1501.01n 0 1567.14n 0 1567.24n {vdd} 1572.34n {vdd} 1572.44n 0 1638.57n 0 1638.67n {vdd} 1643.77n {vdd} 1643.87n 0 1710.00n 0 1710.10n {vdd} 1715.20n {vdd} 1715.30n 0
+ 1763.57n 0 1763.67n {vdd} 1768.77n {vdd} 1768.87n 0 1799.29n 0 1799.39n {vdd} 1804.49n {vdd} 1804.59n 0 1852.86n 0 1852.96n {vdd} 1858.06n {vdd} 1858.16n 0 1924.29n 0 1924.39n {vdd} 1929.49n {vdd} 1929.59n 0 1995.71n 0 1995.81n {vdd} 2000.91n {vdd} 2001.01n 0 2067.14n 0 2067.24n {vdd} 2072.34n {vdd} 2072.44n 0 2138.57n 0 2138.67n {vdd} 2143.77n {vdd} 2143.87n 0 2210.00n 0 2210.10n {vdd} 2215.20n {vdd} 2215.30n 0)
VEN en_s 0 PWL(0 0 72.07n 0 72.17n {vdd} 125.64n {vdd} 125.74n 0 572.07n 0 572.17n {vdd} 625.64n {vdd} 625.74n 0 1072.07n 0 1072.17n {vdd} 1179.21n {vdd} 1179.31n 0 1250.64n 0 1250.74n {vdd} 1304.21n {vdd} 1304.31n 0 1750.64n 0 1750.74n {vdd} 1804.21n {vdd} 1804.31n 0)
VPRE pre_s 0 PWL(0 {vdd} 60n {vdd} 60.1n 0)
VTRIM trim_s 0 PWL(0 0 565.14n 0 565.24n {vdd} 1243.71n {vdd} 1243.81n 0 1743.71n 0 1743.81n {vdd})
XBU up_s up vdd 0 logic_buffer
XBD dn_s dn vdd 0 logic_buffer
XBE en_s en vdd 0 logic_buffer
XBP pre_s pre vdd 0 logic_buffer
XBT2 trim_s trim2 vdd 0 logic_buffer
XBT1 trim_s trim1 vdd 0 logic_buffer
XBT0 trim_s trim0 vdd 0 logic_buffer

* comparator clock: every cycle in the window, every second cycle between windows
VCLK clk_s 0 PULSE(0 {vdd} 81n 100p 100p 8.83n 17.857n)
VEVAL eval_s 0 PULSE(0 {vdd} 89.93n 100p 100p 17.757n 35.714n)
XBC clk_s clk vdd 0 logic_buffer
XBV eval_s eval vdd 0 logic_buffer
XCKG clk en eval cmp_clk vdd 0 clock_gate

* the pair's wells load the pump, gates at the reset level
VG g_s 0 {0.3*vdd}
RGP g_s gp 10k
RGN g_s gn 10k
XPRE gp gn bp bn cmp_clk outp outn vdd 0 preamp
XPMP up dn en pre trim2 trim1 trim0 bp bn vdd 0 charge_pump

.option method=gear reltol=1e-4
.control
set noaskquit
save v(bp) v(bn)
tran 0.1n 2260n 0 0.5n uic

* offset change per mV of BP - BN, from a preamp transient (gates 0.3 VDD, 2 mV and 10 mV
* differences): 0.149 with both bodies at VDD up to 0.169 at VDD - 0.3 V, within 1% at every corner
let gain_low = 0.149
let gain_high = 0.169

* BP - BN before and after every measured update, in the clock's low phase
let bdiff = v(bp) - v(bn)
meas tran a0 find bdiff at=80.50n
meas tran a1 find bdiff at=98.36n
meas tran a2 find bdiff at=116.21n
meas tran a3 find bdiff at=134.07n
meas tran a4 find bdiff at=562.64n
meas tran b0 find bdiff at=580.50n
meas tran b1 find bdiff at=598.36n
meas tran b2 find bdiff at=616.21n
meas tran b3 find bdiff at=634.07n
meas tran b4 find bdiff at=1062.64n
meas tran c0 find bdiff at=1259.07n
meas tran c1 find bdiff at=1276.93n
meas tran c2 find bdiff at=1294.79n
meas tran c3 find bdiff at=1312.64n
meas tran c4 find bdiff at=1741.21n
meas tran d0 find bdiff at=1759.07n
meas tran d1 find bdiff at=1776.93n
meas tran d2 find bdiff at=1794.79n
meas tran d3 find bdiff at=1812.64n
meas tran d4 find bdiff at=2241.21n

* common mode over the same holds
meas tran pa3 find v(bp) at=134.07n
meas tran na3 find v(bn) at=134.07n
meas tran pa4 find v(bp) at=562.64n
meas tran na4 find v(bn) at=562.64n
meas tran pc3 find v(bp) at=1312.64n
meas tran nc3 find v(bn) at=1312.64n
meas tran pc4 find v(bp) at=1741.21n
meas tran nc4 find v(bn) at=1741.21n

* raise against lowering on one UP at the start, TRIM 0 and TRIM 7
meas tran pa2 find v(bp) at=116.21n
meas tran na2 find v(bn) at=116.21n
meas tran pb1 find v(bp) at=598.36n
meas tran nb1 find v(bn) at=598.36n
meas tran pb2 find v(bp) at=616.21n
meas tran nb2 find v(bn) at=616.21n

* steps in mV, positive in the commanded direction (UP lowers BP - BN)
let up_t0 = vector(4)
let up_t0[0] = (a0 - a1) * 1e3
let up_t0[1] = (a2 - a3) * 1e3
let up_t0[2] = (c0 - c1) * 1e3
let up_t0[3] = (c2 - c3) * 1e3
let dn_t0 = vector(2)
let dn_t0[0] = (a2 - a1) * 1e3
let dn_t0[1] = (c2 - c1) * 1e3
let up_t7 = vector(2)
let up_t7[0] = (b1 - b2) * 1e3
let up_t7[1] = (d1 - d2) * 1e3
let dn_t7 = vector(4)
let dn_t7[0] = (b1 - b0) * 1e3
let dn_t7[1] = (b3 - b2) * 1e3
let dn_t7[2] = (d1 - d0) * 1e3
let dn_t7[3] = (d3 - d2) * 1e3
let u0 = up_t0[0]
let u1 = up_t0[1]
let u2 = up_t0[2]
let u3 = up_t0[3]
let n0 = dn_t0[0]
let n1 = dn_t0[1]
echo "TRIM 0 steps (mV): UP $&u0 $&u1 and DN $&n0 at the start, UP $&u2 $&u3 and DN $&n1 after the offset"
let u0 = up_t7[0]
let u1 = up_t7[1]
let n0 = dn_t7[0]
let n1 = dn_t7[1]
let n2 = dn_t7[2]
let n3 = dn_t7[3]
echo "TRIM 7 steps (mV): UP $&u0 and DN $&n0 $&n1 at the start, UP $&u1 and DN $&n2 $&n3 after the offset"

* A step of the wrong sign is printed as the figure, so that it fails its row.
let step_up_t0_mv = vecmax(up_t0)
if vecmin(up_t0) <= 0
  let step_up_t0_mv = vecmin(up_t0)
end
let step_dn_t0_mv = vecmax(dn_t0)
if vecmin(dn_t0) <= 0
  let step_dn_t0_mv = vecmin(dn_t0)
end
let step_up_t7_mv = vecmin(up_t7)
let step_dn_t7_mv = vecmin(dn_t7)
let step_t0_in_mv = gain_high * step_up_t0_mv
if step_dn_t0_mv > step_up_t0_mv
  let step_t0_in_mv = gain_high * step_dn_t0_mv
end
if step_up_t0_mv <= 0 or step_dn_t0_mv <= 0
  let step_t0_in_mv = -1
end
let step_t7_in_mv = gain_low * step_up_t7_mv
if step_dn_t7_mv < step_up_t7_mv
  let step_t7_in_mv = gain_low * step_dn_t7_mv
end

* up/down ratio of each trim and state
let start_t0 = vector(3)
let start_t0[0] = up_t0[0]
let start_t0[1] = up_t0[1]
let start_t0[2] = dn_t0[0]
let offset_t0 = vector(3)
let offset_t0[0] = up_t0[2]
let offset_t0[1] = up_t0[3]
let offset_t0[2] = dn_t0[1]
let start_t7 = vector(3)
let start_t7[0] = up_t7[0]
let start_t7[1] = dn_t7[0]
let start_t7[2] = dn_t7[1]
let offset_t7 = vector(3)
let offset_t7[0] = up_t7[1]
let offset_t7[1] = dn_t7[2]
let offset_t7[2] = dn_t7[3]
let ratios = vector(4)
let ratios[0] = vecmax(start_t0) / vecmin(start_t0)
let ratios[1] = vecmax(offset_t0) / vecmin(offset_t0)
let ratios[2] = vecmax(start_t7) / vecmin(start_t7)
let ratios[3] = vecmax(offset_t7) / vecmin(offset_t7)
let step_ratio = vecmax(ratios)
if vecmin(start_t0) <= 0 or vecmin(offset_t0) <= 0 or vecmin(start_t7) <= 0 or vecmin(offset_t7) <= 0
  let step_ratio = -1
end

* droop of BP - BN over 24 cycles (428.6 ns) of hold, in TRIM 0 steps of the same state
let droops = vector(4)
let droops[0] = abs(a4 - a3) * 1e3 / vecmin(start_t0)
let droops[1] = abs(b4 - b3) * 1e3 / vecmin(start_t0)
let droops[2] = abs(c4 - c3) * 1e3 / vecmin(offset_t0)
let droops[3] = abs(d4 - d3) * 1e3 / vecmin(offset_t0)
let droop_steps = vecmax(droops)
let common = vector(2)
let common[0] = abs(pa4 + na4 - pa3 - na3) * 0.5e3 / vecmin(start_t0)
let common[1] = abs(pc4 + nc4 - pc3 - nc3) * 0.5e3 / vecmin(offset_t0)
let droop_common_steps = vecmax(common)
let raise_ratio_t0 = ((na3 - na2) / (vdd - na2)) / ((pa2 - pa3) / pa2)
let raise_ratio_t7 = ((nb2 - nb1) / (vdd - nb1)) / ((pb1 - pb2) / pb1)
echo "raise against lowering per volt: TRIM 0 $&raise_ratio_t0, TRIM 7 $&raise_ratio_t7"
let body_cm_mv = (vdd - 0.5 * (pa3 + na3)) * 1e3
let body_offset_mv = c3 * 1e3
echo "bodies below VDD at the start: $&body_cm_mv mV, BP - BN after the offset: $&body_offset_mv mV"
let n0 = droops[0]
let n1 = droops[1]
let n2 = droops[2]
let n3 = droops[3]
echo "droop of BP - BN in TRIM 0 steps: $&n0 $&n1 at the start, $&n2 $&n3 after the offset"

echo "step_up_t0_mv = $&step_up_t0_mv"
echo "step_dn_t0_mv = $&step_dn_t0_mv"
echo "step_up_t7_mv = $&step_up_t7_mv"
echo "step_dn_t7_mv = $&step_dn_t7_mv"
echo "step_t0_in_mv = $&step_t0_in_mv"
echo "step_t7_in_mv = $&step_t7_in_mv"
echo "step_ratio = $&step_ratio"
echo "droop_steps = $&droop_steps"
echo "droop_common_steps = $&droop_common_steps"
.endc
.end
