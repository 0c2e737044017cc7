* Comparator decision time at 1 mV, grid levels, octant edges and input moves of 191 LSB
* Each case stores the estimate E on both gates, samples VH through the real sampler, moves the
* minus plate to the DAC model and evaluates at VDAC = VH - 1 mV, then at VDAC = VH + 1 mV, with the
* pump frozen as in a conversion. A first run lets the offset loop settle for 24 updates at TRIM 1
* at the middle grid level, and every case starts from the bodies it left, so the comparator is
* tested as the converter uses it, with its offset cancelled.
* The comparator powers up with 65 ns of gate reset, so VR and the gates start settled. VH, the
* bootstrap capacitor and the bodies start charged by .ic on the capacitors' own nodes, because a
* capacitor's internal node would otherwise hold them at 0 V. For each case a first pass up to the
* second evaluation reads the held VH before each evaluation, so the second pass can place VDAC
* exactly 1 mV either side of it.
.include cells/comparator.spice
* cells that stay schematic; where the configuration supplies them, its copies stand in
.include cells/charge_pump.spice
.include cells/sampler.spice
.include cells/logic_buffer.spice
.include cells/clock_gate.spice
.param vhx=0.5 vex=0.5 ped=0 ped2=0 settle=0 bp0={vdd} bn0={vdd}
.csparam vdd={vdd}

VDD vdd 0 {vdd}

* sensor readout into the real sampler; VH floats on the hold capacitor once SAMPLE falls
VIN vins 0 {vhx*vdd}
RIN vins vin 10k
VSAM sam_s 0 PWL(0 0 5n 0 5.15n {vdd} 95n {vdd} 95.15n {settle*vdd})
XBS sam_s sam vdd 0 logic_buffer
XSAM vin vh sam vdd 0 sampler

* DAC top plate: 2.2 pF to bottom plates held by their drivers, and a DC path that fixes its level
VDACS vdacs 0 PWL(0 {vex*vdd} 70n {vex*vdd} 70.15n {(vhx*vdd)+ped-1m} 109n {(vhx*vdd)+ped-1m} 109.15n {(vhx*vdd)+ped2+1m})
RDAC vdacs vdac 2k
VBOT bots 0 PWL(0 {vex*vdd} 70n {vex*vdd} 70.15n {(vhx*vdd)+ped-1m} 109n {(vhx*vdd)+ped-1m} 109.15n {(vhx*vdd)+ped2+1m})
RBOT bots bot 50
XCDAC vdac bot cap_cmim w=38u l=38u

* controls through the analog top's own buffers, in the frame's order
VGRST grst_s 0 PWL(0 {vdd} 65n {vdd} 65.15n 0)
VSELP selp_s 0 PWL(0 0 70n 0 70.15n {vdd})
VSELN seln_s 0 PWL(0 0 70n 0 70.15n {vdd} 88n {vdd} 88.15n {settle*vdd})
VPRE pre_s 0 PWL(0 {settle*vdd} 60n {settle*vdd} 60.15n 0)
VEN en_s 0 PWL(0 0 75n 0 75.15n {settle*vdd})
VTRIM trim_s 0 {vdd}
VCLK clk_s 0 PULSE(0 {vdd} {99.9n-settle*18n} 100p 100p 8.83n 17.857n)
XBG grst_s grst vdd 0 logic_buffer
XBP selp_s selp vdd 0 logic_buffer
XBN seln_s seln vdd 0 logic_buffer
XBR pre_s pre vdd 0 logic_buffer
XBE en_s en vdd 0 logic_buffer
XBT trim_s trim0 vdd 0 logic_buffer
XBC clk_s clkb vdd 0 logic_buffer
XCKG clkb vdd 0 cmp_clk vdd 0 clock_gate

XCMP vh vdac selp seln grst cmp_clk en pre 0 0 trim0 dec vdd 0 comparator
XBD dec dec_out vdd 0 logic_buffer

* charged hold, bootstrap and DAC
.ic v(vh)={vhx*vdd} v(xsam.xhold.1)={vhx*vdd} v(vin)={vhx*vdd} v(xsam.boot_top)={vdd} v(xsam.xboot.1)={vdd}
+ v(vdac)={vex*vdd} v(xcdac.1)={vex*vdd} v(bot)={vex*vdd}
+ v(xcmp.bp)={bp0} v(xcmp.xpmp.xholdbp.1)={bp0} v(xcmp.xpmp.xstepbp.1)={bp0}
+ v(xcmp.bn)={bn0} v(xcmp.xpmp.xholdbn.1)={bn0} v(xcmp.xpmp.xstepbn.1)={bn0}

.option method=gear reltol=1e-4
.control
set noaskquit
let vh_cases = vector(36)
let ve_cases = vector(36)
* grid levels, each with the estimate of its octant
let k = 0
while k < 8
  let level = 0.04 + k * 0.92 / 7
  let vh_cases[k] = level
  let ve_cases[k] = (128 * floor(level * 8) + 64) / 1024
  let k = k + 1
end
* octant edges, from the octant below and from the one above
let k = 1
while k < 8
  let vh_cases[6 + 2 * k] = k / 8
  let ve_cases[6 + 2 * k] = (128 * (k - 1) + 64) / 1024
  let vh_cases[7 + 2 * k] = k / 8
  let ve_cases[7 + 2 * k] = (128 * k + 64) / 1024
  let k = k + 1
end
* the largest move the frame accepts, 191 LSB above and below each estimate that allows it
let k = 0
while k < 7
  let vh_cases[22 + k] = (128 * k + 64 + 191) / 1024
  let ve_cases[22 + k] = (128 * k + 64) / 1024
  let vh_cases[29 + k] = (128 * (k + 1) + 64 - 191) / 1024
  let ve_cases[29 + k] = (128 * (k + 1) + 64) / 1024
  let k = k + 1
end

echo "case vh ve vh_held vh_second vdac_low vdac_high gate_plus gate_minus t_up t_dn" > decision_cases.txt
* Vectors made after a tran belong to that run's plot and vanish with the next one, so the loop's
* own are made here first.
let case = 0
let vh_now = 0
let ve_now = 0
let ped_now = 0
let ped2_now = 0
let t_up = 0
let t_dn = 0

* offset loop settles at the middle grid level, both plates on VH
alterparam vhx = 0.565714
alterparam vex = 0.5625
alterparam settle = 1
reset
tran 20p 512n 0 0.5n uic
meas tran bp_settled find v(xcmp.bp) at=510n
meas tran bn_settled find v(xcmp.bn) at=510n
echo "bodies after 24 loop updates: $&bp_settled V and $&bn_settled V"
alterparam settle = 0
alterparam bp0 = $&bp_settled
alterparam bn0 = $&bn_settled

let case = 0
while case < 36
  let vh_now = vh_cases[case]
  let ve_now = ve_cases[case]
  alterparam vhx = $&vh_now
  alterparam vex = $&ve_now
  * the first pass guesses the pedestal, so its first decision goes the same way as the second pass's
  alterparam ped = -0.008
  alterparam ped2 = -0.008
  reset
  tran 20p 117.6n 0 0.5n uic
  meas tran vh_held find v(vh) at=96.4n
  meas tran vh_before find v(vh) at=117.5n
  let ped_now = vh_held - vh_now * vdd
  let ped2_now = vh_before - vh_now * vdd
  alterparam ped = $&ped_now
  alterparam ped2 = $&ped2_now
  reset
  tran 20p 127.5n 0 0.5n uic
  meas tran vh_first find v(vh) at=99.5n
  meas tran vdac_low find v(vdac) at=99.5n
  meas tran vh_second find v(vh) at=117.5n
  meas tran vdac_high find v(vdac) at=117.5n
  meas tran gate_plus find v(xcmp.gp) at=99.5n
  meas tran gate_minus find v(xcmp.gn) at=99.5n
  meas tran clk1 when v(cmp_clk)=0.6 rise=1
  meas tran clk2 when v(cmp_clk)=0.6 rise=2
  meas tran up_peak max v(xcmp.up) from=100n to=109n
  meas tran dn_peak max v(xcmp.dn) from=118n to=127n
  * a decision of the wrong sign, or none, counts as the whole evaluation phase
  let t_up = 8.93
  let t_dn = 8.93
  if up_peak > 0.6
    meas tran up1 when v(xcmp.up)=0.6 rise=1 from=100n to=109n
    let t_up = (up1 - clk1) * 1e9
  end
  if dn_peak > 0.6
    meas tran dn2 when v(xcmp.dn)=0.6 rise=1 from=118n to=127n
    let t_dn = (dn2 - clk2) * 1e9
  end
  echo "$&case $&vh_now $&ve_now $&vh_first $&vh_second $&vdac_low $&vdac_high $&gate_plus $&gate_minus $&t_up $&t_dn" >> decision_cases.txt
  let case = case + 1
end
.endc
.end
