* Sampler hold droop, on-resistance and pedestal through 10 kOhm
.csparam vdd={vdd}

* supply through its bond wire and decoupling, ramped up at the start
VSUP vsup 0 PWL(0 0 20n {vdd})
RSUP vsup vdd 0.5
CSUP vdd 0 200p

* sensor readout, 10 kOhm
* Frame 0 charges the bootstrap. Frames 1 to 7 hold 0, VDD and VDD/2 with the input held or
* stepped full scale in mid-hold, 8 and 9 add pedestal levels, and 10 and 11 ramp in track.
VSRC src 0 PWL(0 0 1315.704n 0 1315.904n {vdd} 2315.696n {vdd} 2315.896n 0 2529.780n 0
+ 2529.980n {0.5*vdd} 3315.688n {0.5*vdd} 3315.888n {vdd} 3529.772n {vdd} 3529.972n {0.5*vdd}
+ 3815.684n {0.5*vdd} 3815.884n 0 4029.768n 0 4029.968n {0.25*vdd} 4529.764n {0.25*vdd}
+ 4529.964n {0.75*vdd} 5029.760n {0.75*vdd} 5029.960n 0 5030.960n 0 5100.388n {vdd}
+ 5530.956n {vdd} 5600.384n 0)
RSRC src vin 10k

* SAMPLE high for 4 master cycles of 17.857 ns and low for 24, through the analog top's buffer. The
* frame holds for 19.5 cycles, so this hold is the longer one.
VSAMPLE samplesrc 0 PULSE(0 {vdd} 29.95n 100p 100p 71.328n 499.996n)
RSAMPLE samplesrc sample_in 50
XBUFFER sample_in sample vdd 0 logic_buffer

XSAMPLER vin vh sample vdd 0 sampler

* both level shifters as in a conversion: the plus plate on VH, the minus plate on the DAC model
* with its VH-side switches off, gates reset to VR at the start and then floating
XVR vr vdd 0 vr_divider
VDACS vdacs 0 {0.5*vdd}
RDAC vdacs vdac 2k
XCDAC vdac 0 cap_cmim w=38u l=38u
VGRST grstsrc 0 PWL(0 {vdd} 25n {vdd} 25.15n 0)
XBGRST grstsrc grst vdd 0 logic_buffer
XSHP vh vdac vdd grst vr gp vdd 0 level_shifter
XSHN vh vdac 0 grst vr gn vdd 0 level_shifter

.option method=gear reltol=1e-4
.control
set noaskquit
save v(src) v(vin) v(vh) v(xsampler.gate)
tran 0.1n 6030n 0 0.5n uic

let frame = 499.996e-9
let first_fall = 101.428e-9
let settle = 2e-9

* droop over the hold, from just after the pedestal to the next track
* The hold is 24 master cycles (428.6 ns). The droop is read over 426.5 ns of it.
compose cases values 1 2 3 4 5 6 7
compose levels values 0 0 1 1 0.5 0.5 0.5
* 0 held, 1 stepped to VDD, 2 stepped to 0
compose steps values 0 1 0 2 0 1 2
let droop_worst = -1
let held_worst = -1
let index = 0
while index < length(cases)
  let start = first_fall + cases[index] * frame + settle
  let finish = first_fall + cases[index] * frame + 24 * 17.857e-9 - 0.1e-9
  meas tran vh_start find v(vh) at=$&start
  meas tran vh_finish find v(vh) at=$&finish
  let droop = (vh_finish - vh_start) * 1e3
  let level = levels[index]
  let step = steps[index]
  if step = 0
    echo "hold at $&level VDD, input held: droop $&droop mV"
  end
  if step = 1
    echo "hold at $&level VDD, input stepped to VDD: droop $&droop mV"
  end
  if step = 2
    echo "hold at $&level VDD, input stepped to 0: droop $&droop mV"
  end
  if abs(droop) > droop_worst
    let droop_worst = abs(droop)
  end
  if step = 0
    if abs(droop) > held_worst
      let held_worst = abs(droop)
    end
  end
  let index = index + 1
end
echo "droop_mv = $&droop_worst"
echo "droop_held_mv = $&held_worst"

* pedestal at five held levels
compose pedestal_frames values 1 8 5 9 3
let pedestal_low = 1e9
let pedestal_high = -1e9
let index = 0
while index < length(pedestal_frames)
  let instant = first_fall + pedestal_frames[index] * frame
  let after = instant + settle
  meas tran vin_held find v(src) at=$&instant
  meas tran vh_held find v(vh) at=$&after
  let pedestal = (vh_held - vin_held) * 1e3
  echo "pedestal at $&vin_held V: $&pedestal mV"
  if pedestal < pedestal_low
    let pedestal_low = pedestal
  end
  if pedestal > pedestal_high
    let pedestal_high = pedestal
  end
  let index = index + 1
end
let pedestal_worst = abs(pedestal_low)
if abs(pedestal_high) > pedestal_worst
  let pedestal_worst = abs(pedestal_high)
end
let spread = pedestal_high - pedestal_low
echo "pedestal_mv = $&pedestal_worst"
echo "pedestal_spread_mv = $&spread"

* on-resistance from the lag while the input ramps in track
* The source current also charges the bootstrap bottom plate, about 3% of the hold node's
* load, so the figure reads that much low.
compose fractions values 0.6 0.8 0.98 0.4 0.2 0.02
compose ramp_frames values 10 10 10 11 11 11
let ron_worst = 0
let index = 0
while index < length(fractions)
  let target = fractions[index] * vdd
  let ramp_start = 30e-9 + ramp_frames[index] * frame
  if ramp_frames[index] = 10
    meas tran t_ramp when v(src)=$&target rise=1 td=$&ramp_start
  else
    meas tran t_ramp when v(src)=$&target fall=1 td=$&ramp_start
  end
  meas tran src_ramp find v(src) at=$&t_ramp
  meas tran vin_ramp find v(vin) at=$&t_ramp
  meas tran vh_ramp find v(vh) at=$&t_ramp
  let ron = 10e3 * (vin_ramp - vh_ramp) / (src_ramp - vin_ramp)
  echo "on-resistance at $&vin_ramp V: $&ron Ohm"
  if ron > ron_worst
    let ron_worst = ron
  end
  let index = index + 1
end
echo "ron_ohm = $&ron_worst"

* switch oxide, every phase and step
let gate_to_vin = vecmax(abs(v(xsampler.gate) - v(vin)))
let gate_to_vh = vecmax(abs(v(xsampler.gate) - v(vh)))
let oxide = gate_to_vin
if gate_to_vh > oxide
  let oxide = gate_to_vh
end
echo "switch_oxide_v = $&oxide"
.endc
.end
