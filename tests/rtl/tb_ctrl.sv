// Controller bench around the ideal front end: calibration, single and continuous
// conversions, clk_s misuse, over-range, event order at the phase edges and en pulses.
`timescale 1ns/1ps
module tb_ctrl;

  localparam real LSB = 1.6 / 1024.0;

  logic clk_bit = 1'b0, clk_s = 1'b0, en = 1'b0;
  real  vin = 0.0;

  logic        pwr, trk, tsw, rsw, clk_cmp_coarse, clk_cmp_fine, su, sl, vsw, eq, done, cal_valid, ra_short;
  logic [5:0]  up, dn;
  logic [8:0]  cmp_trim;
  logic [15:0] conn_u, conn_l;
  logic [4:0]  ra_trim;
  logic [9:0]  code;
  logic        cmp_coarse, cmp_fine;

  int passed = 0, failed = 0;

  sar_ctrl dut (.*);
  ideal_frontend analog (.*);

  always #2.5 clk_bit = !clk_bit;

  task automatic check(input bit ok, input string what);
    if (ok) passed++;
    else begin
      failed++;
      $display("FAIL %s (t=%0t)", what, $time);
    end
  endtask

  function automatic int ideal_code(input real v);
    int d;
    d = $floor((v + 0.8) / LSB);
    if (d < 0) d = 0;
    if (d > 1023) d = 1023;
    return d;
  endfunction

  function automatic real mid_code(input int d);
    return (d + 0.5) * LSB - 0.8;
  endfunction

  // clk_s edges arrive half a bit cycle before a clk_bit edge
  task automatic sample_edges(input int count, input int period_cycles);
    repeat (count) begin
      @(negedge clk_bit);
      clk_s = 1'b1;
      repeat (period_cycles / 2) @(negedge clk_bit);
      clk_s = 1'b0;
      repeat (period_cycles - period_cycles / 2) @(negedge clk_bit);
    end
  endtask

  int done_count = 0;
  int trk_during_cal = 0;
  always @(posedge clk_bit) if (trk && !cal_valid) trk_during_cal++;
  int edges_after_cal = 0;
  logic clk_s_seen = 1'b0;
  always @(posedge clk_bit) begin
    if (clk_s && !clk_s_seen && cal_valid) edges_after_cal++;
    clk_s_seen <= clk_s;
  end
  int codes [$];
  always @(posedge done) begin
    done_count++;
    codes.push_back(code);
  end

  task automatic enable_and_calibrate(output int cycles);
    cycles = 0;
    en = 1'b1;
    while (!cal_valid && cycles < 400) begin
      @(posedge clk_bit);
      cycles++;
    end
  endtask

  task automatic wait_cycles(input int n);
    repeat (n) @(posedge clk_bit);
  endtask

  // event order at the phase edges of one conversion
  realtime t_su_fall, t_tem_move, t_sl_rise, t_sl_fall, t_vsw_fall, t_eq_fall, t_conn, t_start;
  realtime t_short_rise, t_short_fall, t_done_rise;
  int short_while_sampling = 0;
  always @(posedge ra_short) t_short_rise = $realtime;
  always @(negedge ra_short) t_short_fall = $realtime;
  always @(posedge done) t_done_rise = $realtime;
  always @(posedge clk_bit) if (ra_short && (su || sl)) short_while_sampling++;
  int coarse_clocks_in_residue = 0;
  always @(negedge su) t_su_fall = $realtime;
  always @(posedge dn[1]) t_tem_move = $realtime;
  always @(posedge sl) t_sl_rise = $realtime;
  always @(negedge sl) t_sl_fall = $realtime;
  always @(negedge vsw) t_vsw_fall = $realtime;
  always @(negedge eq) t_eq_fall = $realtime;
  realtime t_tsw_rise, t_rsw_fall, t_trk_rise;
  always @(posedge tsw) if (cal_valid) t_tsw_rise = $realtime;
  always @(negedge rsw) if (cal_valid) t_rsw_fall = $realtime;
  always @(posedge trk) t_trk_rise = $realtime;
  always @(posedge conn_u[0]) t_conn = $realtime;
  always @(posedge clk_cmp_coarse) if (up[1] || dn[1]) coarse_clocks_in_residue++;

  // the first comparator trim trial: vcm switches, then equaliser, then the first vote
  realtime t_cal_vsw = 0, t_cal_eq = 0, t_cal_vote = 0;
  always @(negedge vsw) if (pwr && !cal_valid && t_cal_vsw == 0) t_cal_vsw = $realtime;
  always @(negedge eq) if (pwr && !cal_valid && t_cal_eq == 0) t_cal_eq = $realtime;
  always @(posedge clk_cmp_fine) if (pwr && !cal_valid && t_cal_eq != 0 && t_cal_vote == 0) t_cal_vote = $realtime;

  initial begin
    int cycles, first, expected;

    // reset values are known
    // the first clock edge applies the held reset
    #6;
    check((^{pwr, trk, tsw, rsw, up, dn, clk_cmp_coarse, clk_cmp_fine, su, sl, vsw, eq,
             conn_u, conn_l, ra_trim, cmp_trim, code, done, cal_valid}) !== 1'bx, "outputs known in reset");
    #20;

    // calibration
    fork
      enable_and_calibrate(cycles);
      sample_edges(8, 20);
    join
    check(cal_valid && cycles <= 8 * 20, $sformatf("calibration ends within 8 periods (%0d cycles)", cycles));
    check(trk_during_cal == 0, "bootstraps hold (trk low) until calibration has ended");
    check(t_cal_eq - t_cal_vsw > 2.49 && t_cal_eq - t_cal_vsw < 2.51 && t_cal_vote - t_cal_eq > 7.49 && t_cal_vote - t_cal_eq < 7.51,
          $sformatf("comparator trim: equaliser %0.2f ns after the vcm switches, first vote %0.2f ns after it",
                    t_cal_eq - t_cal_vsw, t_cal_vote - t_cal_eq));
    @(posedge clk_bit);
    check(trk, "bootstraps track once calibration has ended");
    wait_cycles(40);
    check(done_count == edges_after_cal && edges_after_cal > 0,
          $sformatf("codes only for samples taken after calibration (%0d codes, %0d edges)", done_count, edges_after_cal));
    check($abs((real'(ra_trim) - 16.0) * 0.0009 + 0.004) <= 0.00046,
          $sformatf("RA trim rounds (code %0d)", ra_trim));
    check($abs((real'(cmp_trim) - 256.0) * 0.0001 - 0.003) <= 0.0001,
          $sformatf("comparator trim (code %0d)", cmp_trim));

    // single shot, and the first conversion after calibration
    wait_cycles(30);
    codes.delete(); done_count = 0;
    vin = mid_code(700);
    sample_edges(1, 20);
    wait_cycles(60);
    check(done_count == 1 && codes[0] == 700, $sformatf("single shot gives its own code (%0d codes, first %0d)",
          done_count, done_count ? codes[0] : -1));

    // event order at the phase edges
    check(t_tem_move - t_su_fall >= 2.5 - 0.01, "CDAC_U opens half a cycle before TEM moves");
    check(t_sl_rise >= t_tem_move, "CDAC_L follows the RA once TEM has moved");
    check(t_vsw_fall - t_sl_fall >= 2.5 - 0.01, "vcm switches open half a cycle after CDAC_L");
    check(t_eq_fall - t_vsw_fall >= 2.5 - 0.01, "equaliser opens half a cycle after the vcm switches");
    check(t_conn - t_eq_fall >= 2.5 - 0.01, "step 1 connects half a cycle after the equaliser");
    check(t_tsw_rise == t_rsw_fall && t_tsw_rise > t_sl_fall && t_trk_rise - t_tsw_rise > 2.49 && t_eq_fall - t_tsw_rise > 2.49,
          "coarse top plates back at vcm with the reference release, after CDAC_L opens, half a cycle before tracking and the equaliser");
    check(coarse_clocks_in_residue == 0, "coarse comparator clock held off in the residue phases");
    check(t_short_rise > t_sl_fall && t_short_rise < t_eq_fall, "RA outputs shorted after CDAC_L opens, before the equaliser opens");
    check(t_short_fall >= t_done_rise, "RA outputs held shorted until step 6 is decided");
    check(short_while_sampling == 0, "RA outputs never shorted while a sub-array samples");

    // six samples then stop: the last code arrives without another clk_s
    codes.delete(); done_count = 0;
    fork
      sample_edges(6, 20);
      begin
        for (int i = 0; i < 6; i++) begin
          vin = mid_code(100 + 150 * i);
          wait_cycles(20);
        end
      end
    join
    wait_cycles(60);
    check(done_count == 6, $sformatf("six samples give six codes (%0d)", done_count));
    for (int i = 0; i < 6 && i < codes.size(); i++)
      check(codes[i] == 100 + 150 * i, $sformatf("continuous code %0d: %0d", i, codes[i]));

    // clk_s at 1 MHz gives the same code as at 10 MHz
    codes.delete(); done_count = 0;
    vin = mid_code(333);
    sample_edges(2, 200);
    sample_edges(2, 20);
    wait_cycles(60);
    check(done_count == 4 && codes[0] == 333 && codes[1] == 333 && codes[2] == 333 && codes[3] == 333,
          "1 MHz and 10 MHz clk_s give the same code");

    // a clk_s edge before cycle 20 is ignored and the conversion still ends
    codes.delete(); done_count = 0;
    sample_edges(1, 10);
    sample_edges(1, 30);
    wait_cycles(60);
    check(done_count == 1, $sformatf("early clk_s edge ignored (%0d codes)", done_count));

    // levels beside coarse thresholds and beyond full scale
    begin
      static int levels [7] = '{31, 32, 511, 512, 992, 0, 1023};
      static real extra [7] = '{0.0, 0.0, 0.0, 0.0, 0.0, -0.1, 0.1};
      foreach (levels[i]) begin
        codes.delete(); done_count = 0;
        vin = mid_code(levels[i]) + extra[i];
        sample_edges(1, 20);
        wait_cycles(40);
        check(done_count == 1 && codes[0] == ideal_code(vin), $sformatf("level %0d gives %0d", ideal_code(vin),
              done_count ? codes[0] : -1));
      end
    end

    // a dense sweep of one coarse bin and its neighbours
    first = 480;
    for (int d = first; d < first + 80; d++) begin
      codes.delete(); done_count = 0;
      vin = mid_code(d);
      sample_edges(1, 20);
      wait_cycles(10);
      check(done_count == 1 && codes[0] == d, $sformatf("sweep code %0d gives %0d", d, done_count ? codes[0] : -1));
    end

    // en low pulses at random phases, each ending in a calibration
    begin
      static real widths [4] = '{0.5, 2.0, 4.9, 7.0};
      int seed;
      seed = 20261219;
      foreach (widths[i]) begin
        #(($urandom(seed) % 5000) / 1000.0);
        en = 1'b0;
        #(widths[i]);
        check(!cal_valid && ((^{code, done, cal_valid, ra_trim, cmp_trim}) !== 1'bx),
              $sformatf("en pulse %.1f ns resets with known outputs", widths[i]));
        en = 1'b1;
        fork
          enable_and_calibrate(cycles);
          sample_edges(9, 20);
        join
        wait_cycles(40);
        check(cal_valid, $sformatf("en pulse %.1f ns ends in a calibration", widths[i]));
        codes.delete(); done_count = 0;
        vin = mid_code(600 + i);
        sample_edges(1, 20);
        wait_cycles(40);
        check(done_count == 1 && codes[0] == 600 + i, $sformatf("conversion after en pulse %.1f ns (%0d codes, %0d)", widths[i], done_count, done_count ? codes[0] : -1));
      end
    end

    $display("ctrl: %0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
