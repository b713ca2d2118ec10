// d_cosim wrapper of the interp bench: sar_ctrl with its coarse decisions forced to one code,
// so the fine stage spans the whole 2L range, and interp_search choosing each conversion's
// input. Vectors list their MSB first; cmp_coarse is unused.
module interp_cosim (
  input  wire [4:0]  in_vec,     // clk_bit clk_s en cmp_coarse cmp_fine
  output wire [31:0] out_a,      // conn_u[15:0] conn_l[15:0]
  output wire [31:0] out_b,      // tsw up1 dn1 up0 dn0 su sl vsw eq clk_cmp_fine ra_trim[4:0] cmp_trim[8:0] ra_short pwr cal_valid done finished, 3 spare zeros
  output wire [31:0] out_c       // fine[5:0] stim[10:0] rec_t[5:0] rec_dx[6:0], 2 spare zeros
);

  wire        pwr, trk, tsw, rsw, clk_cmp_coarse, clk_cmp_fine, su, sl, vsw, eq, done, cal_valid, ra_short;
  wire [5:0]  up, dn;
  wire [8:0]  cmp_trim;
  wire [15:0] conn_u, conn_l;
  wire [4:0]  ra_trim;
  wire [9:0]  code;
  wire        forced, finished;
  wire [10:0] stim;
  wire [5:0]  fine, rec_t;
  wire [6:0]  rec_dx;

  coarse_force #(.CODE(5'd15)) force_code (.clk_cmp(clk_cmp_coarse), .tsw(tsw), .cmp_coarse(forced));

  sar_ctrl ctrl (
    .clk_bit (in_vec[4]), .clk_s (in_vec[3]), .en (in_vec[2]),
    .cmp_coarse (forced), .cmp_fine (in_vec[0]),
    .pwr (pwr), .trk (trk), .tsw (tsw), .rsw (rsw), .up (up), .dn (dn),
    .clk_cmp_coarse (clk_cmp_coarse), .clk_cmp_fine (clk_cmp_fine),
    .su (su), .sl (sl), .vsw (vsw), .eq (eq), .conn_u (conn_u), .conn_l (conn_l),
    .ra_trim (ra_trim), .cmp_trim (cmp_trim), .ra_short (ra_short), .code (code), .done (done),
    .cal_valid (cal_valid)
  );

  interp_search #(.CODE_BASE(10'd464)) search (
    .clk_bit (in_vec[4]), .rst_n (pwr), .cal_valid (cal_valid), .tsw (tsw), .done (done),
    .code (code), .stim (stim), .fine (fine), .rec_t (rec_t), .rec_dx (rec_dx), .finished (finished)
  );

  assign out_a = {conn_u, conn_l};
  assign out_b = {tsw, up[1], dn[1], up[0], dn[0], su, sl, vsw, eq, clk_cmp_fine, ra_trim, cmp_trim,
                  ra_short, pwr, cal_valid, done, finished, 3'd0};
  assign out_c = {fine, stim, rec_t, rec_dx, 2'd0};

endmodule
