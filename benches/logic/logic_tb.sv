// Self-checking bench of forsac_ctrl around the analog stand-in
`timescale 1ns / 100fs

module logic_tb;
  parameter real OFFSET = 1.5e-3;
  parameter real PUMP_STEP = 0.2e-3;

  localparam real HALF = 17.857 / 2.0;
  localparam real VDD = 1.2;
  localparam real LSB = VDD / 1024.0;
  localparam int FRAME = 56;  // half cycles
  localparam int WATCHDOG_CYCLES = 200;

  logic clk = 1'b0, rst_n = 1'b0, oc_en = 1'b1, dec;
  logic sample, dac_rst, selp_h, seln_h, g_rst, oc_win, eval, cp_en, cp_pre, eoc;
  logic [9:0] dac, dout;
  real vin = 0.0;

  forsac_ctrl dut (
      .clk, .rst_n, .dec, .oc_en, .sample, .dac, .dac_rst, .selp_h, .seln_h, .g_rst, .oc_win, .eval,
      .cp_en, .cp_pre, .dout, .eoc);

  analog_standin #(.VDD(VDD), .OFFSET(OFFSET), .PUMP_STEP(PUMP_STEP)) analog (
      .vin, .clk, .sample, .dac, .dac_rst, .selp_h, .seln_h, .g_rst, .oc_win, .eval, .cp_en, .cp_pre,
      .dec);

  always #(HALF) clk = ~clk;

  int failures = 0;
  int conversions = 0;

  function automatic void fail(string message);
    failures++;
    if (failures <= 40) $display("FAIL at %0.3f ns: %s", $realtime, message);
  endfunction

  // expected edges of one frame, in half cycles from the rise of m0 (even: CLK rise, odd: CLK fall)
  localparam int CONTROLS = 9;
  localparam int SAMPLE = 0, SELP_H = 1, SELN_H = 2, G_RST = 3, DAC_RST = 4, OC_WIN = 5, EVAL = 6,
                 EOC = 7, CP_EN = 8;
  localparam int EDGES = 38;
  int EDGE_CONTROL[EDGES] = '{
      SAMPLE, SAMPLE, SELP_H, SELP_H, SELN_H, SELN_H, SELN_H, SELN_H, G_RST, G_RST, DAC_RST, DAC_RST,
      OC_WIN, OC_WIN, EOC, EOC, CP_EN, CP_EN,
      EVAL, EVAL, EVAL, EVAL, EVAL, EVAL, EVAL, EVAL, EVAL, EVAL, EVAL, EVAL, EVAL, EVAL, EVAL, EVAL,
      EVAL, EVAL, EVAL, EVAL};
  int EDGE_TIME[EDGES] = '{
      47, 8, 54, 50, 54, 6, 47, 50, 47, 53, 2, 3,
      55, 5, 48, 0, 55, 5,
      9, 11, 13, 15, 17, 19, 21, 23, 25, 27, 29, 31, 33, 35, 37, 39, 41, 43, 45, 47};
  logic EDGE_LEVEL[EDGES] = '{
      1, 0, 1, 0, 1, 0, 1, 0, 1, 0, 1, 0,
      1, 0, 1, 0, 1, 0,
      1, 0, 1, 0, 1, 0, 1, 0, 1, 0, 1, 0, 1, 0, 1, 0, 1, 0, 1, 0};

  // DAC moves: bottoms low, MSB trial, one trial a bit cycle, then the estimate
  localparam int DAC_BOTTOMS = 1, DAC_MSB = 4, DAC_ESTIMATE = 50;

  function automatic bit dac_may_move(int half_cycle);
    return half_cycle == DAC_BOTTOMS || half_cycle == DAC_MSB || half_cycle == DAC_ESTIMATE
        || (half_cycle >= 12 && half_cycle <= 48 && half_cycle % 4 == 0);
  endfunction

  // frame position of the present time: the last clock edge, which an output may follow by the settling time
  // (0.01 ns for zero-delay netlists, the constraints' 3 ns for a netlist with its SDF)
  real settle = 0.01;
  real frame_origin = -1.0, last_rise = 0.0, last_fall = 0.0;
  int frame, half_cycle;

  always @(posedge clk) last_rise = $realtime;
  always @(negedge clk) last_fall = $realtime;

  // G_RST's first release, at m26 fall of the frame that reset cuts short, places m0 three half
  // cycles later
  always @(negedge g_rst) if (frame_origin < 0.0) frame_origin = last_fall + 3 * HALF;

  function automatic bit locate();
    real since;
    int index;
    if (frame_origin < 0.0) return 0;
    since = $realtime - frame_origin;
    index = $rtoi($floor((since + 0.01) / HALF + 4.0 * FRAME)) - 4 * FRAME;
    if (since - index * HALF > settle)
      fail($sformatf("an output moved %0.3f ns after its clock edge", since - index * HALF));
    frame = (index >= 0) ? index / FRAME : -1;
    half_cycle = index - frame * FRAME;
    return 1;
  endfunction

  // loop state of each frame: OC_EN as the window that opens at half cycle 55 sees it
  // four frames at a time, indexed by the frame's two low bits
  bit loop_on[4];
  function automatic bit expected_edge(int control, int at, logic level);
    for (int k = 0; k < EDGES; k++)
      if (EDGE_CONTROL[k] == control && EDGE_TIME[k] == at && EDGE_LEVEL[k] == level) return 1;
    return 0;
  endfunction

  // every edge of a control, checked against the table
  logic [CONTROLS-1:0] controls, last_controls = '0;
  assign controls = {cp_en, eoc, eval, oc_win, dac_rst, g_rst, seln_h, selp_h, sample};
  bit seen[4 * CONTROLS * FRAME];
  string names[CONTROLS] = '{"SAMPLE", "SELP_H", "SELN_H", "G_RST", "DAC_RST", "OC_WIN", "EVAL", "EOC", "CP_EN"};

  always @(controls) begin
    if (locate() && frame >= 0) begin
      for (int c = 0; c < CONTROLS; c++)
        if (controls[c] !== last_controls[c]) begin
          bit allowed;
          int window;
          allowed = expected_edge(c, half_cycle, controls[c]);
          if (c == CP_EN) begin
            window = (half_cycle >= 28) ? frame : frame - 1;
            if (!loop_on[window & 3]) allowed = 0;
          end
          if (!allowed)
            fail($sformatf("%s went %b at half cycle %0d of frame %0d", names[c], controls[c], half_cycle,
                           frame));
          else seen[((frame & 3) * CONTROLS + c) * FRAME + half_cycle] = 1;
        end
    end
    last_controls = controls;
  end

  // DAC and DOUT move only where the frame lets them
  int estimate = 512;
  always @(dac)
    if (locate() && frame >= 0 && !dac_may_move(half_cycle))
      fail($sformatf("DAC moved to %0d at half cycle %0d", dac, half_cycle));

  always @(clk) begin
    int at;
    if (locate() && frame >= 0) begin
      at = half_cycle;
      #(settle);
      if (at == DAC_BOTTOMS && dac !== 10'd0) fail($sformatf("DAC bottoms at %0d, not 0", dac));
      if (at == DAC_MSB && dac !== 10'd512) fail($sformatf("MSB trial %0d, not 512", dac));
      if (at == DAC_ESTIMATE && dac !== 10'(estimate))
        fail($sformatf("estimate %0d, expected %0d", dac, estimate));
    end
  end

  always @(dout)
    if (locate() && frame >= 0 && half_cycle != 48) fail($sformatf("DOUT moved at half cycle %0d", half_cycle));

  // the estimate must stand on the DAC when the gates are released
  always @(negedge g_rst)
    if (frame_origin >= 0.0 && dac !== 10'(estimate))
      fail($sformatf("DAC at %0d when G_RST fell, estimate %0d", dac, estimate));

  // every expected edge of a whole frame was seen
  task automatic check_frame(int done);
    for (int k = 0; k < EDGES; k++) begin
      if (EDGE_CONTROL[k] == CP_EN && !loop_on[(EDGE_TIME[k] >= 28 ? done : done - 1) & 3]) continue;
      if (!seen[((done & 3) * CONTROLS + EDGE_CONTROL[k]) * FRAME + EDGE_TIME[k]])
        fail($sformatf("%s did not go %b at half cycle %0d of frame %0d", names[EDGE_CONTROL[k]],
                       EDGE_LEVEL[k], EDGE_TIME[k], done));
    end
    for (int k = 0; k < CONTROLS * FRAME; k++) seen[(done & 3) * CONTROLS * FRAME + k] = 0;
  endtask

  // conversion check: DOUT against the held input and the stand-in's offset
  real held = 0.0, residual_at_sample = 0.0;
  int expected_code = 0;
  int moves_at_frame_start = 0;

  always @(negedge sample) begin
    held = vin;
    residual_at_sample = analog.residual;
    expected_code = $rtoi($floor((held + residual_at_sample) / LSB));
    if (expected_code < 0) expected_code = 0;
    if (expected_code > 1023) expected_code = 1023;
  end

  always @(posedge eoc) begin
    #(settle);
    conversions++;
    if (dout !== 10'(expected_code))
      fail($sformatf("input %0.3f LSB with offset %0.3f LSB gave %0d, expected %0d", held / LSB,
                     residual_at_sample / LSB, dout, expected_code));
    estimate = {dout[9:7], 7'b1000000};
  end

  // OC_EN low freezes the pump: three moves a frame with the loop on, none with it off, counted
  // from one m0 to the next
  always @(posedge clk) begin
    #(0.001);
    if (locate() && frame >= 0 && half_cycle == 0) begin
      if (frame >= 2) check_frame(frame - 1);

      // the updates of the last frame came from the window that opened two frames ago
      if (frame >= 1) begin
        if (analog.pump_moves - moves_at_frame_start != (loop_on[(frame - 2) & 3] ? 3 : 0))
          fail($sformatf("the pump moved %0d times in the window of frame %0d, OC_EN %b",
                         analog.pump_moves - moves_at_frame_start, frame - 2, loop_on[(frame - 2) & 3]));
        if (cp_pre !== 1'b0) fail("CP_PRE still high after the first window");
      end
      moves_at_frame_start = analog.pump_moves;
    end
  end

  // OC_EN changes in the middle of a frame, away from the window
  always @(negedge clk)
    if (locate() && frame >= 0 && half_cycle == 21) loop_on[frame & 3] = oc_en;

  task automatic set_loop(bit on);
    @(posedge clk);
    while (!(locate() && frame >= 0 && half_cycle == 18)) @(posedge clk);
    oc_en <= on;
  endtask

  // one conversion of a DC input, set at the EOC of the last one, where the next frame starts to
  // track, and held until its own EOC
  task automatic convert(real level);
    int cycles;
    vin = level;
    cycles = 0;
    fork
      begin
        @(negedge sample);
        @(posedge eoc);
      end
      begin
        while (cycles < WATCHDOG_CYCLES) begin
          @(posedge clk);
          cycles++;
        end
      end
    join_any
    disable fork;
    if (cycles >= WATCHDOG_CYCLES) begin
      fail("no EOC within the watchdog's cycles");
      finish();
    end
  endtask

  task automatic finish();
    $display("logic_tb: conversions = %0d", conversions);
    $display("logic_tb: failures = %0d", failures);
    $finish;
  endtask

  // inputs
  real level;
  int seed = 7, count;
  string mode, vcd, sdf;

  initial begin
    if (!$value$plusargs("mode=%s", mode)) mode = "check";
    if ($value$plusargs("sdf=%s", sdf)) $sdf_annotate(sdf, dut);
    if (!$value$plusargs("settle_ns=%f", settle)) settle = 0.01;
    #(3.3 * HALF) rst_n = 1'b1;
    loop_on = '{1, 1, 1, 1};

    if (mode == "sine") begin
      // converter's frame activity for the power bench: a 48.8 kHz tone at 92 % of full scale
      if (!$value$plusargs("conversions=%d", count)) count = 200;
      if ($value$plusargs("vcd=%s", vcd)) begin
        @(posedge eoc);
        $dumpfile(vcd);
        $dumpvars(0, dut);
      end
      fork
        forever begin
          vin = VDD / 2.0 * (1.0 + 0.92 * $sin(2.0 * 3.14159265358979 * 48.8e3 * $realtime * 1e-9));
          #(1.0);
        end
        repeat (count) @(posedge eoc);
      join_any
      #(HALF);
      finish();
    end

    // the grid, twice each
    @(posedge eoc);
    for (int k = 0; k < 8; k++)
      repeat (2) convert((0.04 + k * 0.92 / 7.0) * VDD);

    // every code's centre, up and down
    for (int code = 0; code < 1024; code++) convert((code + 0.5) * LSB);
    for (int code = 1023; code >= 0; code--) convert((code + 0.5) * LSB);

    // the octant edges from both sides
    for (int octant = 1; octant < 8; octant++) begin
      convert((128 * octant - 0.3) * LSB);
      convert((128 * octant + 0.3) * LSB);
      convert((128 * octant + 0.3) * LSB);
      convert((128 * octant - 0.3) * LSB);
    end

    // full-scale steps both ways, and the rails
    repeat (6) begin
      convert(0.0);
      convert(VDD);
      convert(0.2 * LSB);
      convert(VDD - 0.2 * LSB);
    end

    // loop frozen, then free again
    set_loop(0);
    repeat (12) convert(($unsigned($random(seed)) % 1024 + 0.5) * LSB);
    set_loop(1);
    repeat (12) convert(($unsigned($random(seed)) % 1024 + 0.5) * LSB);

    // random inputs
    repeat (300) convert(($unsigned($random(seed)) % 102400) / 100.0 * LSB);

    @(posedge sample);
    #(HALF);
    finish();
  end
endmodule
