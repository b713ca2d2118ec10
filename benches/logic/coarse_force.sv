// Bench source of coarse decisions for the interp bench: at each coarse comparator clock of
// a conversion it presents the next bit of a fixed code, MSB first, in the comparator's
// polarity (1 means the DAC lies above the input, so the bit is 0).
module coarse_force #(
  parameter logic [4:0] CODE = 5'd15
) (
  input  logic clk_cmp,
  input  logic tsw,          // low from the sampling instant to the end of the residues
  output logic cmp_coarse
);

  logic [2:0] index;

  always_ff @(posedge clk_cmp or posedge tsw) begin
    if (tsw) begin
      index      <= '0;
      cmp_coarse <= !CODE[4];
    end else begin
      index      <= index + 1'b1;
      cmp_coarse <= !CODE[3'd4 - index];
    end
  end

endmodule
