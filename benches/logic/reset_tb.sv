// Reset test of forsac_ctrl: no unknown output once RST_N has been asserted
`timescale 1ns / 100fs

module reset_tb;
  localparam real HALF = 17.857 / 2.0;
  localparam real VDD = 1.2;
  localparam int FRAME_CYCLES = 28;

  logic clk = 1'b0, rst_n, oc_en = 1'b1, dec;
  logic sample, dac_rst, selp_h, seln_h, g_rst, oc_win, eval, cp_en, cp_pre, eoc;
  logic [9:0] dac, dout;
  real vin = 0.37 * VDD;

  forsac_ctrl dut (
      .clk, .rst_n, .dec, .oc_en, .sample, .dac, .dac_rst, .selp_h, .seln_h, .g_rst, .oc_win, .eval,
      .cp_en, .cp_pre, .dout, .eoc);

  analog_standin #(.VDD(VDD)) analog (
      .vin, .clk, .sample, .dac, .dac_rst, .selp_h, .seln_h, .g_rst, .oc_win, .eval, .cp_en, .cp_pre,
      .dec);

  always #(HALF) clk = ~clk;

  logic [29:0] outputs;
  assign outputs = {sample, dac, dac_rst, selp_h, seln_h, g_rst, oc_win, eval, cp_en, cp_pre, eoc};

  // RST_N falls 0.1 ns after power-up, so every look from the first quarter cycle on counts
  int unknowns = 0, looks = 0, resets = 0;
  always begin
    #(HALF / 2.0);
    looks++;
    if ($isunknown(outputs) || $isunknown(dout)) begin
      unknowns++;
      if (unknowns <= 20)
        $display("UNKNOWN at %0.3f ns: controls %b, DOUT %b, RST_N %b", $realtime, outputs, dout, rst_n);
    end
  end

  // a look just after every clock edge, where a released reset shows first
  always @(clk) begin
    #(0.05);
    if ($isunknown(outputs) || $isunknown(dout)) begin
      unknowns++;
      if (unknowns <= 20) $display("UNKNOWN just after a clock edge at %0.3f ns", $realtime);
    end
  end

  // RST_N asserted for a few cycles at a point of the frame, away from the clock edges or on them
  task automatic pulse_reset(real delay, int cycles);
    #(delay) rst_n = 1'b0;
    resets++;
    repeat (cycles) @(posedge clk);
    #(HALF * 0.37) rst_n = 1'b1;
  endtask

  int seed = 11;
  initial begin
    // power-up
    #(0.1) rst_n = 1'b0;
    repeat (4) @(posedge clk);
    #(1.3) rst_n = 1'b1;
    resets++;
    repeat (2 * FRAME_CYCLES) @(posedge clk);

    // mid-frame resets, each at a different point of the frame and of the clock phase
    for (int k = 0; k < 40; k++) begin
      pulse_reset(($unsigned($random(seed)) % 50000) / 1000.0, 1 + k % 3);
      vin = ($unsigned($random(seed)) % 1000) / 1000.0 * VDD;
      repeat (FRAME_CYCLES + k % FRAME_CYCLES) @(posedge clk);
    end

    // exactly on a rising and on a falling edge
    @(posedge clk) rst_n = 1'b0;
    resets++;
    @(negedge clk) rst_n = 1'b1;
    repeat (2 * FRAME_CYCLES) @(posedge clk);
    @(negedge clk) rst_n = 1'b0;
    resets++;
    @(posedge clk) rst_n = 1'b1;
    repeat (2 * FRAME_CYCLES) @(posedge clk);

    $display("reset_tb: resets = %0d, looks = %0d", resets, looks);
    $display("reset_tb: reset_unknowns = %0d", unknowns);
    $finish;
  end
endmodule
