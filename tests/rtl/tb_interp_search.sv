// The interp bench's search against an ideal fine stage with known thresholds: one threshold
// of every step and both of step 2 bracketed to 1/8 LSB in two interleaved chains, threshold 16
// 1.3 LSB below its place, and the sweep positions in the free slots.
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
  real swept [$];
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

  // conversions every 20 cycles: sample at 3, hold until 19, code out from 26 for 10 cycles;
  // controller outputs change just after the clock edge, as a register's do
  initial begin
    real x;
    for (int t = 1; t < 64; t++) begin
      threshold[t] = t + 0.37 + ((t % 5) - 2) * 0.09 + (t == 32 ? 0.21 : 0.0) - (t == 4 ? 0.3 : 0.0) - (t == 16 ? 1.6 : 0.0);
      lo[t] = -1.0e9; hi[t] = 1.0e9;
    end
    #12 rst_n = 1'b1;
    #20 cal_valid = 1'b1;
    fork
      forever begin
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

  // each report: a bisection probe narrows its threshold, a sweep conversion is listed
  logic past_done = 1'b0;
  always @(posedge clk_bit) begin
    if (done && !past_done) begin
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

  // the sweep positions, read while each conversion holds its sample
  always @(negedge tsw) begin
    fork begin
      @(posedge clk_bit); @(negedge clk_bit);
      if (dut.fly_t[0] == 0 && stim != 11'd256) swept.push_back(real'(stim) / 16.0);
    end join_none
  end

  int targets [7] = '{32, 16, 48, 8, 4, 2, 33};

  int at_finish = 0;
  initial begin
    wait (finished);
    at_finish = conversions;
    repeat (80) @(posedge clk_bit);
    foreach (targets[i]) begin
      int t;
      t = targets[i];
      check(lo[t] < threshold[t] && threshold[t] <= hi[t] && hi[t] - lo[t] <= 0.126,
            $sformatf("threshold %0d at %f bracketed by %f .. %f", t, threshold[t], lo[t], hi[t]));
    end
    check(swept.size() == 33 && swept[0] == 1.0 && swept[31] == 63.0 && swept[32] == 31.5,
          $sformatf("sweep of 33 positions (%0d, first %f, last %f)", swept.size(),
                    swept.size() ? swept[0] : -1.0, swept.size() ? swept[swept.size() - 1] : -1.0));
    // the bench's transient holds 70 conversions after calibration
    check(at_finish <= 68, $sformatf("search and sweep took %0d conversions", at_finish));
    $display("interp_search: %0d passed, %0d failed", passed, failed);
    $finish;
  end

  initial begin
    #100000;
    $display("FAIL interp search did not finish");
    $display("interp_search: %0d passed, %0d failed", passed, failed + 1);
    $finish;
  end

endmodule
