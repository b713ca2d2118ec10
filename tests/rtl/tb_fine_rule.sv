// Every fine path of the switching rule against an ideal array: all 64 codes in order.
`timescale 1ns/1ps
module tb_fine_rule;

  logic [2:0]  step;
  logic [5:0]  nu_prev, nu;
  logic        dec;
  logic [15:0] add_u, add_l;
  int          passed = 0, failed = 0;

  fine_sar_rule dut (.*);

  // units of each group, bank by bank
  int unit_count [16] = '{1, 2, 2, 2, 2, 2, 4, 2, 2, 4, 8, 2, 2, 4, 8, 16};

  function automatic int units(input logic [15:0] mask);
    int sum = 0;
    for (int g = 0; g < 16; g++) if (mask[g]) sum += unit_count[g];
    return sum;
  endfunction

  // upper and lower residues for weight t on the upper one: zero lies at t
  task automatic convert(input real t, output int code, output int bad_steps);
    logic [15:0] conn_u, conn_l;
    real vu, vl, sum;
    logic [5:0] nu_q;
    logic d;
    vu = -(1.0 - t);
    vl = t;
    conn_u = '0; conn_l = '0; nu_q = 6'd1; d = 1'b0; bad_steps = 0;
    for (int k = 1; k <= 6; k++) begin
      step = 3'(k); nu_prev = nu_q; dec = d;
      #1;
      if ((conn_u & add_u) != 0 || (conn_l & add_l) != 0) bad_steps++;
      conn_u |= add_u; conn_l |= add_l;
      nu_q = nu;
      if (units(conn_u) != int'(nu) || units(conn_u) + units(conn_l) != (1 << k)) bad_steps++;
      sum = units(conn_u) * vu + units(conn_l) * vl;
      d = sum > 0.0;
    end
    code = int'(nu_q) - 1 + int'(d);
  endtask

  initial begin
    int code, previous, bad, seen;
    previous = -1; seen = 0;
    for (int i = 0; i < 64 * 8; i++) begin
      real t;
      t = (i + 0.5) / (64.0 * 8.0);
      convert(t, code, bad);
      if (bad != 0 || code != $floor(t * 64.0) || code < previous) begin
        failed++;
        $display("FAIL fine rule: t=%f code=%0d expected=%0d bad steps=%0d", t, code, $floor(t * 64.0), bad);
      end else passed++;
      if (code != previous) seen++;
      previous = code;
    end
    if (seen == 64) passed++;
    else begin
      failed++;
      $display("FAIL fine rule: %0d distinct codes, expected 64", seen);
    end
    $display("fine_rule: %0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
