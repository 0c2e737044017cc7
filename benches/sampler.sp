* Hold settling through 10 kOhm with the real clocked comparator as the hold node's load
* The input steps 0 to VDD at m0 of the first conversion after reset and back to 0 at m0 of the
* second, and steps again to VDD in the middle of the second conversion's hold.
.include cells/cdac.spice
.include cells/comparator.spice
.include cells/forsac_analog.spice
.csparam vdd={vdd}

* supply through its bond wire and decoupling, ramped up at the start
VSUP vsup 0 PWL(0 0 20n {vdd})
RSUP vsup vdd 0.5
CSUP vdd 0 200p

* sensor readout, 10 kOhm
VSRC src 0 PWL(0 0 183.62n 0 183.82n {vdd} 683.62n {vdd} 683.82n 0 960.41n 0 960.61n {vdd})
RSRC src vin 10k

* clock, reset, loop enable and trim
VCLK clksrc 0 PULSE(0 {vdd} 5n 100p 100p 8.8286n 17.8571n)
RCLK clksrc clk 50
VRST rstsrc 0 PWL(0 0 60n 0 60.2n {vdd})
RRST rstsrc rst_n 1k
VOCEN ocsrc 0 {vdd}
ROCEN ocsrc oc_en 1k
VTRIM trimsrc 0 0
RTRIM2 trimsrc trim2 1k
RTRIM1 trimsrc trim1 1k
VTRIM0 trim0src 0 {vdd}
RTRIM0 trim0src trim0 1k

* control logic under d_cosim
* One threshold, because a band between in_low and in_high reads as x, and 0-x-1 is two
* rising edges to the logic.
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2}
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
.model forsac_ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/forsac_cosim.vvp"]
ABIN [clk rst_n dec oc_en] [d_clk d_rst_n d_dec d_oc_en] to_logic
ACTRL [d_clk d_rst_n d_dec d_oc_en] [d_sample d_d9 d_d8 d_d7 d_d6 d_d5 d_d4 d_d3 d_d2 d_d1 d_d0 d_dac_rst d_selp_h d_seln_h d_g_rst d_oc_win d_eval d_cp_en d_cp_pre d_dout9 d_dout8 d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0 d_eoc] forsac_ctrl
ABOUT [d_sample d_d9 d_d8 d_d7 d_d6 d_d5 d_d4 d_d3 d_d2 d_d1 d_d0 d_dac_rst d_selp_h d_seln_h d_g_rst d_oc_win d_eval d_cp_en d_cp_pre] [l_sample l_d9 l_d8 l_d7 l_d6 l_d5 l_d4 l_d3 l_d2 l_d1 l_d0 l_dac_rst l_selp_h l_seln_h l_g_rst l_oc_win l_eval l_cp_en l_cp_pre] to_analog

XADC vin clk l_sample l_d9 l_d8 l_d7 l_d6 l_d5 l_d4 l_d3 l_d2 l_d1 l_d0 l_dac_rst l_selp_h l_seln_h l_g_rst l_oc_win l_eval l_cp_en l_cp_pre trim2 trim1 trim0 dec vdd 0 forsac_analog

* trtol back to its default: ngspice drops it to 1 beside XSPICE devices, which doubles the run time
.option method=gear reltol=1e-4 xtrtol=7
.control
set noaskquit
save v(vin) v(xadc.vh) v(src)
tran 0.1n 1041n 0 0.5n uic
* end of each sampling window, at the m4 clock edge
meas tran vh_rise find v(xadc.vh) at=255.05n
meas tran vh_fall find v(xadc.vh) at=755.05n
let err_rise = (vh_rise - vdd) * 1e3
let err_fall = vh_fall * 1e3
echo "step 0 to VDD error $&err_rise mV, VDD to 0 error $&err_fall mV"
let worst = abs(err_rise)
if abs(err_fall) > worst
  let worst = abs(err_fall)
end
echo "settle_err_mv = $&worst"
* hold node across a full-scale input step in the middle of the hold, both reads in a reset phase
meas tran vh_before find v(xadc.vh) at=922.86n
meas tran vh_after find v(xadc.vh) at=1029.86n
let change = abs(vh_after - vh_before) * 1e3
echo "hold_change_mv = $&change"
.endc
.end
