// Reset test of sar_ctrl: no output may be X or Z from the moment en is first driven low.
`timescale 1ns/1ps
`ifndef FRONT_END
  `define FRONT_END ideal_frontend
`endif

// distinct bits of value seen X or Z while watching
module unknown_monitor #(parameter int WIDTH = 1) (
  input  logic [WIDTH-1:0] value,
  input  logic             watching,
  output int               count
);

  logic [WIDTH-1:0] seen = '0;

  always @(value or watching)
    if (watching === 1'b1)
      for (int i = 0; i < WIDTH; i++)
        if ($isunknown(value[i])) seen[i] = 1'b1;

  always_comb begin
    count = 0;
    for (int i = 0; i < WIDTH; i++) count += seen[i];
  end

endmodule

module tb_reset;

  localparam real LSB = 1.6 / 1024.0;

  logic clk_bit = 1'b0, clk_s = 1'b0, en;
  real  vin = 0.0;

  logic        pwr, trk, tsw, rsw, clk_cmp_coarse, clk_cmp_fine, su, sl, vsw, eq, done, cal_valid, ra_short;
  logic [5:0]  up, dn;
  logic [8:0]  cmp_trim;
  logic [15:0] conn_u, conn_l;
  logic [4:0]  ra_trim;
  logic [9:0]  code;
  logic        cmp_coarse, cmp_fine, cmp_coarse_analog, cmp_fine_analog;

  int passed = 0, failed = 0;

  sar_ctrl dut (.*);
  `FRONT_END analog (.cmp_coarse(cmp_coarse_analog), .cmp_fine(cmp_fine_analog), .*);

  // The comparators are unpowered while en is low, so the controller sees unknown decisions then.
  assign cmp_coarse = en === 1'b1 ? cmp_coarse_analog : 1'bx;
  assign cmp_fine   = en === 1'b1 ? cmp_fine_analog : 1'bx;

  always #2.5 clk_bit = !clk_bit;

  task automatic check(input bit ok, input string what);
    if (ok) passed++;
    else begin
      failed++;
      $display("FAIL %s (t=%0t)", what, $time);
    end
  endtask

  // every output of the controller
  wire [80:0] outputs = {pwr, trk, tsw, rsw, up, dn, clk_cmp_coarse, clk_cmp_fine, su, sl, vsw, eq,
                         conn_u, conn_l, ra_trim, cmp_trim, ra_short, code, done, cal_valid};
  logic watching = 1'b0;
  int   unknown_outputs;

  unknown_monitor #(.WIDTH(81)) monitor (.value(outputs), .watching(watching), .count(unknown_outputs));

  // the monitor itself on a known pattern: three distinct bits go X or Z, one of them twice
  logic [7:0] probe = 8'h00;
  logic       probe_watching = 1'b0;
  int         probe_count;

  unknown_monitor #(.WIDTH(8)) probe_monitor (.value(probe), .watching(probe_watching), .count(probe_count));

  task automatic sample_edges(input int count, input int period_cycles, inout int seed);
    repeat (count) begin
      @(negedge clk_bit);
      vin = (({$random(seed)} % 1024) + 0.5) * LSB - 0.8;
      clk_s = 1'b1;
      repeat (period_cycles / 2) @(negedge clk_bit);
      clk_s = 1'b0;
      repeat (period_cycles - period_cycles / 2 - 1) @(negedge clk_bit);
    end
  endtask

  int dones = 0;
  always @(posedge done) dones++;

  initial begin : watchdog
    #1000000;
    check(1'b0, "reset test ended in time");
    $display("reset: %0d passed, %0d failed", passed, failed);
    $finish;
  end

  initial begin
    int seed;
    bit probe_ok;
    seed = 20261222;

    #0.5;
    probe[2] = 1'bx;
    #0.1;
    probe[2] = 1'b0;
    probe_watching = 1'b1;
    probe[1] = 1'bx;
    #0.1;
    probe[1] = 1'b1;
    probe[6] = 1'bz;
    #0.1;
    probe[6] = 1'b0;
    probe[1] = 1'bz;
    #0.1;
    probe = 8'h5a;
    probe[7] = 1'bx;
    #0.05;
    probe[7] = 1'b1;
    #0.05;
    probe_ok = probe_count == 3;
    check(probe_ok, $sformatf("monitor counts three distinct unknown bits, none before it watches (%0d)", probe_count));

    // en undriven at power-up, then driven low. Outputs are judged from 10 ps later, once the
    // zero-delay reset has run through its delta cycles.
    #0.5;
    en = 1'b0;
    #0.01;
    watching = 1'b1;
    #30;
    check(pwr === 1'b0 && cal_valid === 1'b0, "en low holds the controller in reset");

    en = 1'b1;
    fork
      begin
        wait (cal_valid === 1'b1);
        check(1'b1, "calibration ends after the first reset");
      end
      sample_edges(14, 20, seed);
    join
    sample_edges(4, 20, seed);
    repeat (60) @(posedge clk_bit);

    // en low pulses at random phases, in conversions and in calibration
    begin
      static real widths [8] = '{0.5, 2.0, 4.9, 7.0, 0.5, 2.0, 4.9, 7.0};
      foreach (widths[i]) begin
        realtime delay;
        int dones_before;
        delay = ({$random(seed)} % 1200000) / 1000.0;
        dones_before = dones;
        fork
          sample_edges(24, 20, seed);
          begin
            #(delay);
            en = 1'b0;
            #(widths[i]);
            check(cal_valid === 1'b0, $sformatf("en low %.1f ns at %.3f ns resets the controller", widths[i], delay));
            en = 1'b1;
          end
        join
        wait (cal_valid === 1'b1);
        sample_edges(3, 20, seed);
        repeat (60) @(posedge clk_bit);
        check(dones > dones_before, $sformatf("conversions after en low %.1f ns", widths[i]));
      end
    end

    watching = 1'b0;
    check(unknown_outputs == 0, $sformatf("no unknown output during and after reset (%0d bits)", unknown_outputs));
    // The figure stands only if the monitor caught its known pattern.
    if (probe_ok) $display("unknown_outputs = %0d", unknown_outputs);
    $display("reset: %0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
