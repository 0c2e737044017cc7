// Behavioural stand-in for forsac_analog in the logic bench
`timescale 1ns / 100fs

module analog_standin #(
    parameter real VDD = 1.2,
    parameter real VR = 0.36,
    parameter real ALPHA = 0.45,
    parameter real OFFSET = 0.0,        // comparator offset at the input, V
    parameter real PUMP_STEP = 0.2e-3,  // body correction per enabled update, at the input, V
    parameter real DECIDE_NS = 7.0
) (
    input  real        vin,
    input  logic       clk,
    input  logic       sample,
    input  logic [9:0] dac,
    input  logic       dac_rst,
    input  logic       selp_h,
    input  logic       seln_h,
    input  logic       g_rst,
    input  logic       oc_win,
    input  logic       eval,
    input  logic       cp_en,
    input  logic       cp_pre,
    output logic       dec
);

  // hold node
  real vh = 0.0;
  always @(vin or sample) if (sample === 1'b1) vh = vin;

  // DAC top plate, reset to ground and floating from the release of DAC_RST
  real vdac = 0.0;
  int unsigned released_code = 0;
  always @(dac or dac_rst) begin
    if (dac_rst === 1'b1) released_code = dac;
    vdac = VDD * (real'(dac) - real'(released_code)) / 1024.0;
  end

  // level shifters: each gate keeps the charge it had when G_RST let go
  real plate_p, plate_n, stored_p = 0.0, stored_n = 0.0, gate_p, gate_n;
  always @* begin
    plate_p = (selp_h === 1'b1) ? vh : vdac;
    plate_n = (seln_h === 1'b1) ? vh : vdac;
  end
  always @(plate_p or plate_n or g_rst)
    if (g_rst === 1'b1) begin
      stored_p = plate_p;
      stored_n = plate_n;
    end
  always @* begin
    gate_p = VR + ALPHA * (plate_p - stored_p);
    gate_n = VR + ALPHA * (plate_n - stored_n);
  end

  // comparator clock, with the window latched while CLK is low
  logic window = 1'b0, cmp_clk;
  always @(clk or oc_win or eval) if (clk === 1'b0) window = oc_win | eval;
  assign cmp_clk = clk & window;

  // body correction, cleared by the precharge
  real correction = 0.0;
  real residual;
  assign residual = OFFSET - correction;
  int unsigned pump_moves = 0;
  logic last_decision = 1'b0, pump_enabled = 1'b0;

  // DEC high when VH is above VDAC; it holds until the next evaluation
  initial dec = 1'b0;
  always @(posedge cmp_clk) begin
    last_decision = (gate_p - gate_n + ALPHA * residual) > 0.0;
    pump_enabled = cp_en === 1'b1 && cp_pre === 1'b0;
    dec <= #(DECIDE_NS) last_decision;
  end

  always @(negedge cmp_clk)
    if (pump_enabled) begin
      correction = correction + (last_decision ? PUMP_STEP : -PUMP_STEP);
      pump_moves++;
    end
  always @(cp_pre) if (cp_pre === 1'b1) correction = 0.0;

endmodule
