// Self-checking bench of sar_ctrl around an analog front end, the ideal one unless FRONT_END names another.
`timescale 1ns/1ps
`ifndef FRONT_END
  `define FRONT_END ideal_frontend
`endif
module tb_ctrl;

  localparam real LSB = 1.6 / 1024.0;
  localparam real COARSE_LSB = 0.05;
  localparam real CYCLE = 5.0;

  // Offsets lie off the trim grids, so that no trim trial ends in a tie.
  localparam real RA_OFFSET = 0.0043;
  localparam real CMP_OFFSET = -0.00304;
  localparam real RA_STEP = 0.0009;
  localparam real CMP_STEP = 0.0001;

  logic clk_bit = 1'b0, clk_s = 1'b0, en = 1'b0;
  real  vin = 0.0;

  logic        pwr, trk, tsw, rsw, clk_cmp_coarse, clk_cmp_fine, su, sl, vsw, eq, done, cal_valid, ra_short;
  logic [5:0]  up, dn;
  logic [8:0]  cmp_trim;
  logic [15:0] conn_u, conn_l;
  logic [4:0]  ra_trim;
  logic [9:0]  code;
  logic        cmp_coarse, cmp_fine, cmp_coarse_analog;

  int passed = 0, failed = 0;

  sar_ctrl dut (.*);
  `FRONT_END #(.RA_OFFSET_V(RA_OFFSET), .CMP_OFFSET_V(CMP_OFFSET), .RA_TRIM_STEP(RA_STEP), .CMP_TRIM_STEP(CMP_STEP))
    analog (.cmp_coarse(cmp_coarse_analog), .*);

  always #2.5 clk_bit = !clk_bit;

  task automatic check(input bit ok, input string what);
    if (ok) passed++;
    else begin
      failed++;
      $display("FAIL %s (t=%0t)", what, $time);
    end
  endtask

  // ideal converter
  int unit_count [16] = '{1, 2, 2, 2, 2, 2, 4, 2, 2, 4, 8, 2, 2, 4, 8, 16};

  function automatic int units(input logic [15:0] mask);
    int sum = 0;
    for (int g = 0; g < 16; g++) if (mask[g]) sum += unit_count[g];
    return sum;
  endfunction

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

  // The bench flips the AUX decision of inputs within half a coarse LSB of its threshold, as a
  // coarse comparator offset would, so that the fine stage reaches its over-range codes 0 to 15
  // and 48 to 63.
  function automatic bit flip_allowed(input int d);
    return (d % 64) >= 16 && (d % 64) < 48;
  endfunction

  // NU after each fine step on an ideal array, and the fine code
  int ideal_nu [6];

  function automatic int ideal_fine(input real v, input bit flip);
    real rel, t;
    int  c, nu, nl;
    bit  d;
    rel = (v + 0.8) / COARSE_LSB;
    c = $floor(rel);
    if (c < 0) c = 0;
    if (c > 31) c = 31;
    if (flip) c = c ^ 1;
    t = (rel - c + 0.5) / 2.0;
    nu = 1;
    nl = 1;
    for (int k = 0; k < 6; k++) begin
      ideal_nu[k] = nu;
      d = nu * (t - 1.0) + nl * t > 0.0;
      if (d) begin nu = 2 * nu + 1; nl = 2 * nl - 1; end
      else   begin nu = 2 * nu - 1; nl = 2 * nl + 1; end
    end
    return ideal_nu[5] - 1 + d;
  endfunction

  // clk_s and the input, changed together half a bit cycle before a clk_bit edge
  logic aux_flip = 1'b0;
  int   input_seed = 20261219;

  task automatic sample_edges(input int count, input int period_cycles);
    repeat (count) begin
      @(negedge clk_bit);
      clk_s = 1'b1;
      repeat (period_cycles / 2) @(negedge clk_bit);
      clk_s = 1'b0;
      repeat (period_cycles - period_cycles / 2 - 1) @(negedge clk_bit);
    end
  endtask

  task automatic convert_level(input real v, input bit flip, input int period_cycles);
    @(negedge clk_bit);
    vin = v;
    aux_flip = flip;
    clk_s = 1'b1;
    repeat (period_cycles / 2) @(negedge clk_bit);
    clk_s = 1'b0;
    repeat (period_cycles - period_cycles / 2 - 1) @(negedge clk_bit);
  endtask

  task automatic convert_code(input int d, input bit flip, input int period_cycles);
    convert_level(mid_code(d), flip, period_cycles);
  endtask

  task automatic convert_random(input int count, input int period_cycles);
    repeat (count) convert_code({$random(input_seed)} % 1024, 1'b0, period_cycles);
  endtask

  task automatic wait_cycles(input int n);
    repeat (n) @(posedge clk_bit);
  endtask

  // coarse decisions of the conversion under way; the AUX one is the fifth
  int  coarse_decisions = 0;
  bit  sample_flip = 1'b0;

  always @(negedge tsw) begin
    coarse_decisions = 0;
    sample_flip = aux_flip;
  end
  always @(posedge clk_cmp_coarse) coarse_decisions++;

  assign cmp_coarse = cmp_coarse_analog ^ (sample_flip && coarse_decisions == 5);

  // scoreboard: samples taken, NU at each fine vote, codes
  real sample_vin [$];
  bit  sample_aux [$];
  int  vote_nu [$];
  int  codes [$];
  int  starts = 0, dones = 0, path_misses = 0, code_misses = 0, vote_sum_misses = 0;
  bit  fine_seen [64];
  int  epoch = 0;

  always @(negedge tsw) begin
    sample_vin.push_back(vin);
    sample_aux.push_back(aux_flip);
  end

  always @(posedge clk_cmp_fine) if (cal_valid) begin
    vote_nu.push_back(units(conn_u));
    if (units(conn_u) + units(conn_l) != 1 << vote_nu.size()) vote_sum_misses++;
  end

  always @(posedge done) begin : score
    real v;
    bit  flip, path_ok;
    int  fine, my_epoch;
    my_epoch = epoch;
    #1;
    if (epoch != my_epoch) disable score;
    dones++;
    codes.push_back(code);
    if (sample_vin.size() == 0) begin
      check(1'b0, $sformatf("code %0d with no sample taken", code));
      vote_nu.delete();
      disable score;
    end
    v = sample_vin.pop_front();
    flip = sample_aux.pop_front();
    fine = ideal_fine(v, flip);
    path_ok = vote_nu.size() == 6;
    for (int k = 0; k < 6 && path_ok; k++) path_ok = vote_nu[k] == ideal_nu[k];
    if (path_ok) fine_seen[fine] = 1'b1;
    else begin
      path_misses++;
      if (path_misses <= 5) begin
        string seen, ideal;
        seen = "";
        ideal = "";
        foreach (vote_nu[k]) seen = $sformatf("%s %0d", seen, vote_nu[k]);
        foreach (ideal_nu[k]) ideal = $sformatf("%s %0d", ideal, ideal_nu[k]);
        $display("MISS fine path of %f V (AUX flipped %0d): NU%s, ideal%s", v, flip, seen, ideal);
      end
    end
    if (code != ideal_code(v)) begin
      code_misses++;
      if (code_misses <= 20)
        $display("MISS code of %f V (AUX flipped %0d): %0d, ideal %0d (t=%0t)", v, flip, code, ideal_code(v), $time);
    end
    vote_nu.delete();
  end

  // Every clk_bit edge that sees a new clk_s high after calibration and at least 20 cycles
  // after the last start must start a conversion, and the conversion's phase edges must fall
  // on exactly these half cycles (h counts half cycles from the start, so cycle 18.5 is h 37).
  localparam int H_TOP_CLOSE = 37;
  localparam int H_VSW_OPEN  = 37;
  localparam int H_EQ_OPEN   = 38;
  localparam int H_TRACK     = 38;

  realtime last_start = -1.0e9;
  logic    clk_s_before = 1'b0;
  int      phase_misses = 0, stray_starts = 0;

  function automatic bit between(input int h, input int from, input int to);
    return h >= from && h <= to;
  endfunction

  task automatic check_phases(input realtime start);
    int    my_epoch, misses;
    string first;
    int    from_h [6];
    my_epoch = epoch;
    misses = 0;
    first = "";
    from_h = '{16, 0, 14, 12, 10, 8};
    for (int h = 0; h < 56; h++) begin
      #(start + (h + 0.5) * CYCLE / 2.0 - $realtime);
      if (epoch != my_epoch) return;
      if (h < 40) begin
        bit [7:0] want, seen;
        want = {!between(h, 6, H_TRACK - 1), !between(h, 6, H_TOP_CLOSE - 1), between(h, 6, 36),
                h >= 7 && h <= 15 && h % 2 == 1, between(h, 16, 25), between(h, 27, 35),
                between(h, 16, 26), between(h, 27, 37)};
        seen = {trk, tsw, rsw, clk_cmp_coarse, su, sl, up[1], dn[1]};
        for (int g = 0; g < 6; g++) if (g != 1) begin
          if ((up[g] || dn[g]) != between(h, from_h[g], 37) || (up[g] && dn[g])) begin
            misses++;
            if (first == "") first = $sformatf("group %0d at half cycle %0d", g, h);
          end
        end
        if (want != seen) begin
          misses++;
          if (first == "") first = $sformatf("front end at half cycle %0d: %b, want %b (trk tsw rsw clk_cmp_coarse su sl up1 dn1)",
                                             h, seen, want);
        end
      end
      if (h >= 30) begin
        bit [6:0] want, seen;
        want = {!between(h, H_VSW_OPEN, 52), !between(h, H_EQ_OPEN, 51), between(h, H_VSW_OPEN, 52), between(h, 40, 51),
                between(h, 40, 51), h >= 41 && h <= 51 && h % 2 == 1, h >= 52 ? 1'b1 : (h >= 50 ? 1'b0 : done)};
        seen = {vsw, eq, ra_short, conn_u != 0, conn_l != 0, clk_cmp_fine, done};
        if (want != seen) begin
          misses++;
          if (first == "") first = $sformatf("back end at half cycle %0d: %b, want %b (vsw eq ra_short conn_u conn_l clk_cmp_fine done)",
                                             h, seen, want);
        end
      end
    end
    if (misses != 0) begin
      phase_misses++;
      if (phase_misses <= 5) $display("MISS phase edges of the conversion started at %0t: %0d misses, first %s", start, misses, first);
    end
  endtask

  always @(posedge clk_bit) begin
    if (cal_valid && clk_s && !clk_s_before && $realtime - last_start >= 20 * CYCLE - 0.01) begin
      last_start = $realtime;
      starts++;
      fork
        check_phases($realtime);
      join_none
    end
    clk_s_before = clk_s;
  end

  always @(negedge tsw) if (!cal_valid || !near($realtime - last_start, 3 * CYCLE)) begin
    stray_starts++;
    if (stray_starts <= 5) $display("MISS a conversion started with no clk_s edge to start it (t=%0t)", $time);
  end

  // invariants, counted and judged at the end
  int both_rails = 0, plates_not_floating = 0, vote_without_short = 0, short_while_sampling = 0;
  int track_in_cal = 0, done_in_cal = 0, code_moves = 0, both_phases = 0, eq_before_vsw = 0;
  int done_length = 0, not_reset = 0, coarse_in_residue = 0;
  realtime t_vsw_fall = 0, t_done_rise = 0;
  logic done_before = 1'b0;
  logic [9:0] code_before = '0;

  always @(negedge clk_bit) begin
    if ((up & dn) != 0) both_rails++;
    if (ra_short && (su || sl)) short_while_sampling++;
    if (cal_valid && su && sl) both_phases++;
    if (trk && !cal_valid) track_in_cal++;
    if (done && !cal_valid) done_in_cal++;
    if (done && done_before && code != code_before) code_moves++;
    done_before = done;
    code_before = code;
  end

  always @(posedge clk_cmp_fine) begin
    if (vsw || eq || su || sl) plates_not_floating++;
    if (cal_valid && !ra_short) vote_without_short++;
  end

  always @(posedge clk_cmp_coarse) if (up[1] || dn[1]) coarse_in_residue++;

  always @(negedge vsw) t_vsw_fall = $realtime;
  always @(negedge eq) if (vsw || $realtime - t_vsw_fall < CYCLE / 2.0 - 0.01) eq_before_vsw++;
  always @(posedge done) t_done_rise = $realtime;
  always @(negedge done) if (en && !near($realtime - t_done_rise, 10 * CYCLE)) done_length++;

  // calibration: each comparator trim trial and the whole length; in a trial the vcm switches
  // open at 0.5, the equaliser at 1 and the votes come at 2.5, 3.5 and 4.5 cycles
  localparam real CMP_EQ_OPEN = 1.0;
  realtime t_en_rise = 0, t_pwr_rise = 0;
  realtime trial_vsw [$], trial_eq [$], trial_vote [$];
  bit      ra_trials = 1'b0;
  int      cal_cycles [$];
  int      trims_ra [$], trims_cmp [$];

  always @(posedge en) t_en_rise = $realtime;
  always @(posedge pwr) t_pwr_rise = $realtime;
  always @(posedge su) if (!cal_valid) ra_trials = 1'b1;
  always @(negedge vsw) if (pwr && !cal_valid && !ra_trials) trial_vsw.push_back($realtime);
  always @(negedge eq) if (pwr && !cal_valid && !ra_trials) trial_eq.push_back($realtime);
  always @(posedge clk_cmp_fine) if (pwr && !cal_valid && !ra_trials) trial_vote.push_back($realtime);

  function automatic bit near(input realtime a, input realtime b);
    return a - b > -0.01 && a - b < 0.01;
  endfunction

  always @(posedge cal_valid) begin
    int bad;
    bad = 0;
    cal_cycles.push_back(int'(($realtime - t_en_rise) / CYCLE + 0.5));
    #0.5;
    trims_ra.push_back(ra_trim);
    trims_cmp.push_back(cmp_trim);
    if (trial_vsw.size() != 9 || trial_eq.size() != 9 || trial_vote.size() != 27) bad++;
    else begin
      if (!near(trial_vsw[0] - t_pwr_rise, 20.5 * CYCLE)) bad++;
      for (int i = 0; i < 9; i++) begin
        if (i > 0 && !near(trial_vsw[i] - trial_vsw[i - 1], 5 * CYCLE)) bad++;
        if (!near(trial_eq[i] - trial_vsw[i], (CMP_EQ_OPEN - 0.5) * CYCLE)) bad++;
        for (int k = 0; k < 3; k++)
          if (!near(trial_vote[3 * i + k] - trial_vsw[i], (k + 2) * CYCLE)) bad++;
      end
    end
    check(bad == 0, $sformatf("comparator trim trials: %0d trials, %0d votes, %0d spacings off", trial_vsw.size(), trial_vote.size(), bad));
  end

  // A low en resets every output at once, and the trims to mid-code.
  always @(negedge en) begin
    epoch++;
    last_start = -1.0e9;
    sample_vin.delete();
    sample_aux.delete();
    vote_nu.delete();
    trial_vsw.delete();
    trial_eq.delete();
    trial_vote.delete();
    ra_trials = 1'b0;
    #0.2;
    if (!(pwr === 1'b0 && trk === 1'b0 && tsw === 1'b1 && rsw === 1'b0 && up === 6'd0 && dn === 6'd0 &&
          clk_cmp_coarse === 1'b0 && clk_cmp_fine === 1'b0 && su === 1'b0 && sl === 1'b0 && vsw === 1'b1 &&
          eq === 1'b1 && conn_u === 16'd0 && conn_l === 16'd0 && ra_short === 1'b0 && done === 1'b0 &&
          cal_valid === 1'b0 && ra_trim === 5'd16 && cmp_trim === 9'd256))
      not_reset++;
  end

  task automatic expect_codes(input int count, input string what);
    check(dones == count && starts == count, $sformatf("%s: %0d codes for %0d starts, %0d expected", what, dones, starts, count));
  endtask

  task automatic clear_counts;
    starts = 0;
    dones = 0;
    codes.delete();
  endtask

  initial begin : watchdog
    #5000000;
    check(1'b0, "bench ended in time");
    $display("ctrl: %0d passed, %0d failed", passed, failed);
    $finish;
  end

  initial begin
    int cycles, reference_cycles, first_code;

    // reset, then calibration with clk_s running
    #26;
    en = 1'b1;
    fork
      begin
        cycles = 0;
        while (!cal_valid && cycles < 400) begin
          @(posedge clk_bit);
          cycles++;
        end
      end
      convert_random(12, 20);
    join
    wait_cycles(60);
    check(cal_valid && cycles <= 8 * 20, $sformatf("calibration ends within 8 periods (%0d cycles)", cycles));
    check(starts > 0 && dones == starts, $sformatf("codes only for samples taken after calibration (%0d codes, %0d starts)", dones, starts));
    reference_cycles = cal_cycles[0];
    check($abs((real'(ra_trim) - 16.0) * RA_STEP + RA_OFFSET) <= RA_STEP / 2.0, $sformatf("RA trim rounds (code %0d)", ra_trim));
    check($abs((real'(cmp_trim) - 256.0) * CMP_STEP + CMP_OFFSET) <= CMP_STEP, $sformatf("comparator trim within a step (code %0d)", cmp_trim));

    // the first conversion after calibration gives its own sample
    vin = mid_code(111);
    en = 1'b0;
    #10;
    en = 1'b1;
    clear_counts();
    fork
      sample_edges(9, 20);
      begin
        wait (cal_valid);
        vin = mid_code(777);
        aux_flip = 1'b0;
      end
    join
    wait_cycles(60);
    check(dones == starts && codes.size() > 0 && codes[0] == 777,
          $sformatf("first code after calibration is its own sample (%0d codes, first %0d)", codes.size(), codes.size() ? codes[0] : -1));

    // single shot
    wait_cycles(30);
    clear_counts();
    convert_code(700, 1'b0, 20);
    wait_cycles(60);
    expect_codes(1, "single shot");

    // every code in continuous conversion, then clk_s stops and the last code still arrives
    clear_counts();
    for (int d = 0; d < 1024; d++) convert_code(d, 1'b0, 20);
    wait_cycles(60);
    expect_codes(1024, "every code in continuous conversion");

    // inputs within half a coarse LSB of the AUX threshold, AUX decision flipped: fine codes 0 to 15 and 48 to 63
    clear_counts();
    for (int d = 0; d < 1024; d++) if (flip_allowed(d)) convert_code(d, 1'b1, 20);
    wait_cycles(60);
    expect_codes(512, "AUX decision flipped");
    begin
      int seen;
      seen = 0;
      foreach (fine_seen[f]) seen += fine_seen[f];
      check(seen == 64, $sformatf("every fine path against the ideal array (%0d of 64)", seen));
    end

    // 1 MHz and 10 MHz give the same codes
    clear_counts();
    for (int i = 0; i < 4; i++) convert_code(100 + 271 * i, 1'b0, 200);
    for (int i = 0; i < 4; i++) convert_code(100 + 271 * i, 1'b0, 20);
    wait_cycles(60);
    expect_codes(8, "1 MHz then 10 MHz");
    check(codes.size() == 8 && codes[0] == codes[4] && codes[1] == codes[5] && codes[2] == codes[6] && codes[3] == codes[7],
          "1 MHz and 10 MHz give the same codes");

    // clk_s edges before cycle 20 are ignored, at 20 taken
    clear_counts();
    convert_code(300, 1'b0, 10);
    convert_code(301, 1'b0, 30);
    wait_cycles(60);
    expect_codes(1, "clk_s edge at cycle 10 ignored");
    check(codes.size() == 1 && codes[0] == 300, "the conversion under way keeps its own sample");
    clear_counts();
    for (int i = 0; i < 6; i++) convert_code(400 + i, 1'b0, 19);
    wait_cycles(60);
    expect_codes(3, "clk_s every 19 cycles: every other edge ignored");

    // clk_s stopped high, then low, and restarted
    clear_counts();
    @(negedge clk_bit);
    vin = mid_code(555);
    clk_s = 1'b1;
    wait_cycles(500);
    @(negedge clk_bit);
    clk_s = 1'b0;
    wait_cycles(500);
    expect_codes(1, "clk_s stopped high then low");
    convert_code(556, 1'b0, 20);
    wait_cycles(60);
    expect_codes(2, "clk_s restarted");

    // over-range of both signs, alternating in continuous conversion: codes 0 and 1023, never wrapped
    begin
      static real levels [12] = '{0.81, -0.81, 0.85, -0.85, 0.9, -0.9, 1.0, -1.0, 0.80078125, -0.80078125, 0.95, -0.95};
      clear_counts();
      foreach (levels[i]) convert_level(levels[i], 1'b0, 20);
      convert_code(512, 1'b0, 20);
      wait_cycles(60);
      expect_codes(13, "over-range");
      for (int i = 0; i < 12 && i < codes.size(); i++)
        check(codes[i] == (levels[i] > 0.0 ? 1023 : 0), $sformatf("over-range %f V gives %0d", levels[i], codes[i]));
    end

    // en low pulses at random phases, in conversions and every other one again in the calibration
    // that follows, each ending in a full calibration
    begin
      real widths [10];
      int  seed;
      bit  pulse_done;
      seed = 20261221;
      widths = '{0.5, 2.0, 4.9, 7.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0};
      for (int i = 4; i < 10; i++) widths[i] = 0.5 + ({$random(seed)} % 6501) / 1000.0;
      foreach (widths[i]) begin
        realtime delay;
        delay = ({$random(seed)} % 1500000) / 1000.0;
        cal_cycles.delete();
        pulse_done = 1'b0;
        fork
          while (!pulse_done || !cal_valid) convert_code({$random(input_seed)} % 1024, 1'b0, 20);
          begin
            #(delay);
            en = 1'b0;
            #(widths[i]);
            en = 1'b1;
            if (i % 2 == 1) begin
              #(({$random(seed)} % 700000) / 1000.0);
              en = 1'b0;
              #(widths[i]);
              en = 1'b1;
            end
            pulse_done = 1'b1;
          end
        join
        clear_counts();
        first_code = {$random(seed)} % 1024;
        convert_code(first_code, 1'b0, 20);
        convert_random(3, 20);
        wait_cycles(60);
        check(cal_cycles.size() == 1 && cal_cycles[0] == reference_cycles,
              $sformatf("en low %.2f ns at %.3f ns ends in a full calibration (%0d cycles, %0d expected)",
                        widths[i], delay, cal_cycles.size() ? cal_cycles[0] : -1, reference_cycles));
        check(trims_ra[$] == trims_ra[0] && trims_cmp[$] == trims_cmp[0],
              $sformatf("en low %.2f ns: trims found again (%0d %0d)", widths[i], trims_ra[$], trims_cmp[$]));
        check(dones == 4 && codes[0] == first_code,
              $sformatf("en low %.2f ns: first code after calibration is its own sample (%0d codes, first %0d)",
                        widths[i], dones, codes.size() ? codes[0] : -1));
      end
    end

    check(not_reset == 0, $sformatf("every output at its reset value while en is low (%0d pulses off)", not_reset));
    check(code_misses == 0, $sformatf("every code against the ideal converter (%0d off)", code_misses));
    check(path_misses == 0, $sformatf("every fine path against the ideal array (%0d off)", path_misses));
    check(vote_sum_misses == 0, $sformatf("2^k units connected at fine step k (%0d off)", vote_sum_misses));
    check(phase_misses == 0, $sformatf("phase edges of every conversion (%0d conversions off)", phase_misses));
    check(stray_starts == 0, $sformatf("conversions start only from a clk_s edge (%0d stray)", stray_starts));
    check(both_rails == 0, $sformatf("no group on both rails (%0d cycles)", both_rails));
    check(plates_not_floating == 0, $sformatf("every fine vote on floating plates (%0d)", plates_not_floating));
    check(vote_without_short == 0, $sformatf("RA outputs shorted at every fine vote of a conversion (%0d)", vote_without_short));
    check(short_while_sampling == 0, $sformatf("RA outputs never shorted while a sub-array samples (%0d)", short_while_sampling));
    check(both_phases == 0, $sformatf("CDAC_U and CDAC_L never sample together (%0d)", both_phases));
    check(track_in_cal == 0, $sformatf("bootstraps hold until calibration has ended (%0d cycles)", track_in_cal));
    check(done_in_cal == 0, $sformatf("done low until calibration has ended (%0d cycles)", done_in_cal));
    check(code_moves == 0, $sformatf("code held while done is high (%0d moves)", code_moves));
    check(done_length == 0, $sformatf("done high for exactly 10 cycles (%0d off)", done_length));
    check(eq_before_vsw == 0, $sformatf("equaliser opens half a cycle or more after the vcm switches (%0d)", eq_before_vsw));
    check(coarse_in_residue == 0, $sformatf("coarse comparator clock held off in the residue phases (%0d)", coarse_in_residue));

    $display("ctrl: %0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
