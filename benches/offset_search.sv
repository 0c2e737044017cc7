// Bench-side search of the comparator's offset: one trial per evaluation, MSB first
`timescale 1ns / 10ps

module offset_search (
    input  logic [2:0] from_analog,
    output logic [9:0] to_analog
);

  logic clk, go, dec;
  assign {clk, go, dec} = from_analog;

  logic [9:0] code;
  logic [3:0] bit_index;

  // DEC from the evaluation is read as the clock falls, and the next trial settles while it is low.
  always_ff @(negedge clk or negedge go)
    if (!go) begin
      code      <= 10'h200;
      bit_index <= 4'd9;
    end else if (bit_index != 4'hf) begin
      code[bit_index] <= dec;
      if (bit_index != 0) code[bit_index-1] <= 1'b1;
      bit_index <= bit_index - 4'd1;
    end

  assign to_analog = code;

endmodule
