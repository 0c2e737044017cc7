// Forsac conversion control
//
// A 28-cycle frame of the 56 MHz master clock: three offset-loop updates while the input is
// tracked, a quiet cycle, then ten SAR decisions of two master cycles each, and four cycles
// that store the estimate E = 128 x DOUT[9:7] + 64 on the level shifters, while the next input is
// already tracked. Controls that must be released half a cycle ahead of the next move are
// registered on the falling edge. A control that rises on one edge and falls on the other is the
// AND of a rising-edge and a falling-edge flop, which never change together, so no output glitches.

`timescale 1ns / 10ps

module forsac_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       dec,
    input  logic       oc_en,
    output logic       sample,
    output logic [9:0] dac,
    output logic       dac_rst,
    output logic       selp_h,
    output logic       seln_h,
    output logic       g_rst,
    output logic       oc_win,
    output logic       eval,
    output logic       cp_en,
    output logic       cp_pre,
    output logic [9:0] dout,
    output logic       eoc
);

  localparam int unsigned LAST_CYCLE = 27;
  localparam int unsigned RESET_CYCLE = 23;
  localparam logic [9:0] MID_SCALE = 10'd512;

  // reset release synchroniser
  logic reset_meta, reset_sync;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {reset_sync, reset_meta} <= 2'b00;
    else {reset_sync, reset_meta} <= {reset_meta, 1'b1};

  // frame counter
  logic [4:0] cycle, next_cycle;
  assign next_cycle = (cycle == LAST_CYCLE) ? 5'd0 : cycle + 5'd1;

  always_ff @(posedge clk or negedge reset_sync)
    if (!reset_sync) cycle <= RESET_CYCLE;
    else cycle <= next_cycle;

  // SAR register, which also holds the DAC's code
  logic [9:0] code;
  logic [3:0] bit_index;
  logic       resolve, first_frame;
  assign resolve   = next_cycle >= 6 && next_cycle <= 24 && !next_cycle[0];
  assign bit_index = 4'd9 - 4'((next_cycle - 5'd6) >> 1);

  // trial code after this edge's decision
  logic [9:0] trial;
  always_comb
    if (resolve) begin
      trial = code;
      trial[bit_index] = dec;
      if (bit_index != 0) trial[bit_index-1] = 1'b1;
    end else trial = code;

  // The code register doubles as the DAC's register: it is not read between DOUT's load at m24 and
  // the MSB trial at m2, so it carries the estimate from m25 and the cleared bottoms from m1. Reset
  // leaves the frame at m23 with the plus plate on VH, so the first frame runs the same store as
  // every other, of mid-scale as no code has been converted yet, and gives no EOC.
  always_ff @(posedge clk or negedge reset_sync)
    if (!reset_sync) begin
      code        <= MID_SCALE;
      first_frame <= 1'b1;
      dout        <= '0;
      eoc         <= 1'b0;
    end else begin
      case (next_cycle)
        5'd1:  code <= '0;
        5'd2:  code <= MID_SCALE;
        5'd25: begin
          code        <= first_frame ? MID_SCALE : {dout[9:7], 7'b1000000};
          first_frame <= 1'b0;
        end
        default: if (next_cycle >= 3 && next_cycle <= 24) code <= trial;
      endcase

      if (next_cycle == 24 && !first_frame) begin
        dout <= {code[9:1], dec};
        eoc  <= 1'b1;
      end else if (next_cycle == 0) eoc <= 1'b0;
    end

  // rising-edge controls
  // OC_EN comes from the SoC's rising edge with half a cycle of its own, so it is registered on the
  // rising edge before the falling-edge pump enable takes it.
  logic sample_keep, seln_loop, selp_q, dac_rst_on, oc_en_q;
  always_ff @(posedge clk or negedge reset_sync)
    if (!reset_sync) begin
      oc_en_q     <= 1'b0;
      sample_keep <= 1'b1;
      seln_loop   <= 1'b0;
      selp_q      <= 1'b1;
      dac_rst_on  <= 1'b0;
    end else begin
      oc_en_q     <= oc_en;
      sample_keep <= next_cycle != 4;
      seln_loop   <= next_cycle == LAST_CYCLE || next_cycle <= 2;
      selp_q      <= next_cycle == LAST_CYCLE || next_cycle <= 24;
      dac_rst_on  <= next_cycle == 1;
    end

  // falling-edge controls
  // The store starts at m23 fall, once the last decision is made: SAMPLE rises and both plates sit
  // on the tracked input while the gates are reset. After a full-scale input step that reset moves
  // up to 0.7 pC, which the source and VR supply; through plates on the floating DAC it would shift
  // the stored estimate by up to 0.2 V. The plates join the DAC at m25 with E, G_RST lets go at m26
  // fall and the plates return to VH at m27, 17.9 ns before the first loop update.
  logic bottoms_low, dac_rst_off, sample_on, seln_store, g_rst_q, oc_win_q, eval_q, cp_en_q, cp_pre_q;
  always_ff @(negedge clk or negedge reset_sync)
    if (!reset_sync) begin
      bottoms_low <= 1'b0;
      dac_rst_off <= 1'b0;
      sample_on   <= 1'b0;
      seln_store  <= 1'b0;
      g_rst_q     <= 1'b1;
      oc_win_q    <= 1'b0;
      eval_q      <= 1'b0;
      cp_en_q     <= 1'b0;
      cp_pre_q    <= 1'b1;
    end else begin
      bottoms_low <= cycle == 0;
      dac_rst_off <= cycle == 1;
      sample_on   <= cycle >= 23 || cycle <= 3;
      seln_store  <= cycle == 23 || cycle == 24;
      g_rst_q     <= cycle >= 23 && cycle <= 25;
      oc_win_q    <= cycle == LAST_CYCLE || cycle <= 1;
      eval_q      <= cycle >= 4 && cycle <= 22 && !cycle[0];
      cp_en_q     <= (cycle == LAST_CYCLE || cycle <= 1) && oc_en_q;
      if (cycle == LAST_CYCLE) cp_pre_q <= 1'b0;
    end

  assign sample   = sample_on & sample_keep;
  assign seln_h   = seln_loop | (seln_store & selp_q);
  assign selp_h   = selp_q;
  assign g_rst    = g_rst_q;
  assign dac_rst  = dac_rst_on & ~dac_rst_off;
  assign dac      = code & {10{~bottoms_low}};
  assign oc_win   = oc_win_q;
  assign eval     = eval_q;
  assign cp_en    = cp_en_q;
  assign cp_pre   = cp_pre_q;

endmodule
