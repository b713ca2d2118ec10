// The cal bench's trip search against an ideal decision with known trip points, in both
// modes, with the trial timing of the RA trim search and the fixed step path.
`timescale 1ns/1ps
module tb_trip_search;

  localparam real STEP = 32.0e-3 / 1024.0;

  logic clk_bit = 1'b0, rst_n = 1'b0, start = 1'b0;
  logic cmp_a = 1'b0, cmp_b = 1'b0;
  logic active_a, su_a, sl_a, vsw_a, eq_a, clk_en_a, report_a;
  logic active_b, su_b, sl_b, vsw_b, eq_b, clk_en_b, report_b;
  logic [15:0] conn_u_a, conn_l_a, conn_u_b, conn_l_b;
  logic [4:0] ra_trim_a, ra_trim_b;
  logic [8:0] cmp_trim_a, cmp_trim_b;
  logic [9:0] code_a, code_b;
  logic [2:0] phase_a, phase_b;
  real offset_a [8], offset_b [8];
  real found_a [8], found_b [8];
  int passed = 0, failed = 0;

  // steps mode: phases 1 to 7
  trip_search dut_a (.clk_bit, .rst_n, .start, .steps(1'b1), .cmp_fine(cmp_a), .ra_cal(5'd7),
                     .cmp_cal(9'd301), .active(active_a), .su(su_a), .sl(sl_a), .vsw(vsw_a),
                     .eq(eq_a), .conn_u(conn_u_a), .conn_l(conn_l_a), .clk_en(clk_en_a),
                     .ra_trim(ra_trim_a), .cmp_trim(cmp_trim_a), .offset_code(code_a),
                     .phase(phase_a), .report(report_a));
  // offsets mode: phases 0 and 1
  trip_search dut_b (.clk_bit, .rst_n, .start, .steps(1'b0), .cmp_fine(cmp_b), .ra_cal(5'd7),
                     .cmp_cal(9'd301), .active(active_b), .su(su_b), .sl(sl_b), .vsw(vsw_b),
                     .eq(eq_b), .conn_u(conn_u_b), .conn_l(conn_l_b), .clk_en(clk_en_b),
                     .ra_trim(ra_trim_b), .cmp_trim(cmp_trim_b), .offset_code(code_b),
                     .phase(phase_b), .report(report_b));

  always #2.5 clk_bit = !clk_bit;

  int unit_count [16] = '{1, 2, 2, 2, 2, 2, 4, 2, 2, 4, 8, 2, 2, 4, 8, 16};

  function automatic int units(input logic [15:0] mask);
    int sum = 0;
    for (int g = 0; g < 16; g++) if (mask[g]) sum += unit_count[g];
    return sum;
  endfunction

  task automatic check(input bit ok, input string what);
    if (ok) passed++;
    else begin
      failed++;
      $display("FAIL %s (t=%0t)", what, $time);
    end
  endtask

  // decision read at the edge that ends the clocked cycle: 1 when the total is negative
  always @(negedge clk_bit) begin
    if (clk_en_a) cmp_a = ((real'(code_a) - 512.0) * STEP + offset_a[phase_a]) < 0.0;
    if (clk_en_b) cmp_b = ((real'(code_b) - 512.0) * STEP + offset_b[phase_b]) < 0.0;
  end

  always @(posedge clk_bit) begin
    if (report_a) found_a[phase_a] = (real'(code_a) + 0.5 - 512.0) * STEP;
    if (report_b) found_b[phase_b] = (real'(code_b) + (phase_b == 0 ? 4.0 : 0.5) - 512.0) * STEP;
  end

  // trial timing, in the search's own cycle count
  wire [4:0] cycle_a = dut_a.cycle;
  int su_cycles, vsw_open_at, eq_open_at, clock_at, last_clock_at;
  logic [15:0] conn_u_last, conn_l_last;
  always @(negedge clk_bit) begin
    if (active_a && phase_a == 3'd7) begin
      if (su_a) su_cycles = cycle_a + 1;
      if (!vsw_a && vsw_open_at < 0) vsw_open_at = cycle_a;
      if (!eq_a && eq_open_at < 0) eq_open_at = cycle_a;
      if (clk_en_a && clock_at < 0) clock_at = cycle_a;
      if (clk_en_a) begin last_clock_at = cycle_a; conn_u_last = conn_u_a; conn_l_last = conn_l_a; end
    end
  end

  initial begin
    vsw_open_at = -1; eq_open_at = -1; clock_at = -1; last_clock_at = -1;
    offset_a[1] = -0.77e-3;
    offset_a[2] = -0.77e-3 + 1.3e-3;
    offset_a[3] = -0.77e-3 - 0.41e-3;
    offset_a[4] = -0.77e-3 + 0.013e-3;
    offset_a[5] = -0.77e-3 - 1.9e-3;
    offset_a[6] = -0.77e-3 + 0.2e-3;
    offset_a[7] = -0.77e-3 + 1.9e-3;
    offset_b[0] = 11.3e-3;
    offset_b[1] = 3.1e-3;
    #12 rst_n = 1'b1;
    #10 start = 1'b1;
    wait (active_b);
    check(ra_trim_b == 5'd16 && cmp_trim_b == 9'd256, "phase 0 has mid-code trims");
    wait (!active_a && !active_b);
    for (int p = 1; p <= 7; p++)
      check($abs(found_a[p] + offset_a[p]) <= STEP,
            $sformatf("steps mode phase %0d: trip %g V, expected %g V", p, found_a[p], -offset_a[p]));
    check($abs(found_b[0] + offset_b[0]) <= 4.0 * STEP,
          $sformatf("phase 0: trip %g V, expected %g V", found_b[0], -offset_b[0]));
    check($abs(found_b[1] + offset_b[1]) <= STEP,
          $sformatf("phase 1: trip %g V, expected %g V", found_b[1], -offset_b[1]));
    check(ra_trim_a == 5'd7 && cmp_trim_a == 9'd301, "step phases keep the calibrated trims");
    check(su_cycles == 7 && vsw_open_at == 8 && eq_open_at == 9 && clock_at == 10,
          $sformatf("RA-trial timing (sample %0d, vsw %0d, eq %0d, clock %0d)", su_cycles, vsw_open_at,
                    eq_open_at, clock_at));
    check(last_clock_at == 15 && units(conn_u_last) == 43 && units(conn_l_last) == 21,
          $sformatf("step 6 decides at cycle 15 with NU 43, NL 21 (%0d, %0d, %0d)", last_clock_at,
                    units(conn_u_last), units(conn_l_last)));
    $display("trip_search: %0d passed, %0d failed", passed, failed);
    $finish;
  end

  // a stuck search must not hang the bench
  initial begin
    #200000;
    $display("FAIL trip search did not finish");
    $display("trip_search: %0d passed, %0d failed", passed, failed + 1);
    $finish;
  end

endmodule
