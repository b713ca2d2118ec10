// The interp bench's search against an ideal fine stage with known threshold errors and a
// common offset: every threshold bracketed to 1/8 LSB, in two interleaved chains.
`timescale 1ns/1ps
module tb_interp_search;

  logic clk_bit = 1'b0, rst_n = 1'b0, cal_valid = 1'b0, tsw = 1'b1, done = 1'b0;
  logic [9:0]  code = 10'd512;
  logic [10:0] stim;
  logic [5:0]  fine, rec_t;
  logic [6:0]  rec_dx;
  logic        finished;
  real threshold [64];
  real x_of [$];
  real lo [64], hi [64];
  int passed = 0, failed = 0, conversions = 0;

  interp_search dut (.*);

  always #2.5 clk_bit = !clk_bit;

  task automatic check(input bit ok, input string what);
    if (ok) passed++;
    else begin
      failed++;
      $display("FAIL %s", what);
    end
  endtask

  function automatic int ideal_fine(input real x);
    int f = 0;
    for (int t = 1; t < 64; t++) if (x >= threshold[t]) f = t;
    return f;
  endfunction

  // conversions every 20 cycles: sample at 3, hold until 19, code out from 26 for 10 cycles
  initial begin
    real x;
    for (int t = 1; t < 64; t++) begin
      threshold[t] = t + 0.37 + ((t % 5) - 2) * 0.09 + (t == 32 ? 0.21 : 0.0);
      lo[t] = -1.0e9; hi[t] = 1.0e9;
    end
    #12 rst_n = 1'b1;
    #20 cal_valid = 1'b1;
    fork
      forever begin
        // controller outputs change just after the clock edge, as a register's do
        @(posedge clk_bit); @(posedge clk_bit); @(posedge clk_bit);
        #0.3 tsw = 1'b0;
        @(posedge clk_bit); @(negedge clk_bit);
        x_of.push_back(real'(stim) / 16.0);
        repeat (15) @(posedge clk_bit);
        #0.3 tsw = 1'b1;
        @(posedge clk_bit);
        conversions++;
      end
      begin
        // the first code comes 26 cycles after the first conversion starts
        repeat (26) @(posedge clk_bit);
        forever begin
          x = x_of.pop_front();
          #0.3 code = 10'd464 + 10'(ideal_fine(x));
          done = 1'b1;
          repeat (10) @(posedge clk_bit);
          #0.3 done = 1'b0;
          repeat (10) @(posedge clk_bit);
        end
      end
    join_none
  end

  logic past_done = 1'b0;
  always @(posedge clk_bit) begin
    if (done && !past_done) begin
      // the search updates rec_t on the edge after done rises; read it two edges later
      fork begin
        @(posedge clk_bit); @(negedge clk_bit);
        if (rec_t != 0) begin
          real xp;
          xp = rec_t + $signed(rec_dx) / 16.0;
          if (fine >= rec_t) begin if (xp < hi[rec_t]) hi[rec_t] = xp; end
          else               begin if (xp > lo[rec_t]) lo[rec_t] = xp; end
        end
      end join_none
    end
    past_done <= done;
  end

  initial begin
    wait (finished);
    repeat (60) @(posedge clk_bit);
    for (int t = 1; t < 64; t++) begin
      check(lo[t] < threshold[t] && threshold[t] <= hi[t] && hi[t] - lo[t] <= 0.126,
            $sformatf("threshold %0d at %f bracketed by %f .. %f", t, threshold[t], lo[t], hi[t]));
    end
    check(conversions < 220, $sformatf("search took %0d conversions", conversions));
    $display("interp_search: %0d passed, %0d failed", passed, failed);
    $finish;
  end

  initial begin
    #100000;
    $display("FAIL interp search did not finish (%0d conversions, t %0d %0d, lo %0d hi %0d, wide %b, done %b)", conversions, dut.t[0], dut.t[1], dut.lo[0], dut.hi[0], dut.wide[0], dut.chain_done[0]);
    $display("interp_search: %0d passed, %0d failed", passed, failed + 1);
    $finish;
  end

endmodule
