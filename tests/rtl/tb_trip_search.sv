// The cal bench's trip search against an ideal decision with known trip points.
`timescale 1ns/1ps
module tb_trip_search;

  localparam real STEP = 32.0e-3 / 1024.0;

  logic clk_bit = 1'b0, rst_n = 1'b0, start = 1'b0, cmp_fine = 1'b0;
  logic active, su, sl, vsw, eq, clk_en, report;
  logic [15:0] conn_u, conn_l;
  logic [4:0] ra_trim;
  logic [5:0] cmp_trim;
  logic [9:0] offset_code;
  logic [1:0] phase;
  real true_offset [4];
  real found [4];
  int passed = 0, failed = 0;

  trip_search dut (.clk_bit, .rst_n, .start, .steps(1'b1), .cmp_fine, .ra_cal(5'd7), .cmp_cal(6'd40), .active,
                   .su, .sl, .vsw, .eq, .conn_u, .conn_l, .clk_en, .ra_trim, .cmp_trim,
                   .offset_code, .phase, .report);

  always #2.5 clk_bit = !clk_bit;

  // decision read at the edge that ends the clocked cycle: 1 when the total is negative
  always @(negedge clk_bit)
    if (clk_en) cmp_fine = ((real'(offset_code) - 512.0) * STEP + true_offset[phase]) < 0.0;

  always @(posedge clk_bit) if (report) found[phase] = (real'(offset_code) + 0.5 - 512.0) * STEP;

  initial begin
    true_offset[0] = 3.1e-3;
    true_offset[1] = -0.77e-3;
    true_offset[2] = 0.013e-3;
    true_offset[3] = -11.9e-3;
    #12 rst_n = 1'b1;
    #10 start = 1'b1;
    wait (active);
    if (ra_trim == 5'd16 && cmp_trim == 6'd32) passed++;
    else begin failed++; $display("FAIL phase 0 trims %0d %0d", ra_trim, cmp_trim); end
    wait (!active);
    for (int p = 0; p < 4; p++) begin
      if ($abs(found[p] + true_offset[p]) <= STEP) passed++;
      else begin
        failed++;
        $display("FAIL phase %0d: trip %g V, expected %g V", p, found[p], -true_offset[p]);
      end
    end
    $display("trip_search: %0d passed, %0d failed", passed, failed);
    $finish;
  end

  // a stuck search must not hang the bench
  initial begin
    #100000;
    $display("FAIL trip search did not finish");
    $display("trip_search: %0d passed, %0d failed", passed, failed + 1);
    $finish;
  end

endmodule
