// ngspice d_cosim wrapper of sar_ctrl. Vectors list their MSB first on the instance line.
// The shim tests output bits with a 32-bit mask, so the outputs are three 32-bit vectors;
// Equal-width ports keep their declared order after conversion, which the Makefile checks.
module adc_cosim (
  input  wire [4:0]  in_vec,     // clk_bit clk_s en cmp_coarse cmp_fine
  output wire [31:0] out_a,      // conn_u[15:0] conn_l[15:0]
  output wire [31:0] out_b,      // trk tsw rsw up[5:0] dn[5:0] clk_cmp_coarse clk_cmp_fine su sl vsw eq ra_trim[4:0], 6 spare zeros
  output wire [31:0] out_c       // pwr cal_valid done code[9:0] ra_short cmp_trim[8:0], 9 spare zeros
);

  wire        pwr, trk, tsw, rsw, clk_cmp_coarse, clk_cmp_fine, su, sl, vsw, eq, done, cal_valid, ra_short;
  wire [5:0]  up, dn;
  wire [8:0]  cmp_trim;
  wire [15:0] conn_u, conn_l;
  wire [4:0]  ra_trim;
  wire [9:0]  code;

  sar_ctrl ctrl (
    .clk_bit (in_vec[4]), .clk_s (in_vec[3]), .en (in_vec[2]),
    .cmp_coarse (in_vec[1]), .cmp_fine (in_vec[0]),
    .pwr (pwr), .trk (trk), .tsw (tsw), .rsw (rsw), .up (up), .dn (dn),
    .clk_cmp_coarse (clk_cmp_coarse), .clk_cmp_fine (clk_cmp_fine),
    .su (su), .sl (sl), .vsw (vsw), .eq (eq), .conn_u (conn_u), .conn_l (conn_l),
    .ra_trim (ra_trim), .cmp_trim (cmp_trim), .ra_short (ra_short), .code (code), .done (done),
    .cal_valid (cal_valid)
  );

  assign out_a = {conn_u, conn_l};
  assign out_b = {trk, tsw, rsw, up, dn, clk_cmp_coarse, clk_cmp_fine, su, sl, vsw, eq, ra_trim, 6'd0};
  assign out_c = {pwr, cal_valid, done, code, ra_short, cmp_trim, 9'd0};

endmodule
