* Comparator decision test circuit; benches/decision.py runs it case by case
* Each case stores the estimate E on both gates, samples VH through the real sampler, moves the
* minus plate to the DAC model and evaluates at VDAC = VH - 1 mV, then at VDAC = VH + 1 mV, with the
* pump frozen as in a conversion. A first run lets the offset loop settle for 24 updates at TRIM 1
* at the middle grid level, and every case starts from the bodies it left, so the comparator is
* tested as the converter uses it, with its offset cancelled.
* The cases run side by side as separate decks, because one deck for all of them took 15 minutes a
* corner and signoff runs its benches one after another.
* VR, both gates and the MIMs on them start at their settled levels (an .ic line that
* benches/decision.py adds), and 65 ns of gate reset holds them there. VH, the
* bootstrap capacitor and the bodies (.ic from benches/decision.py) start charged on the capacitors' own nodes, because a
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

.end
