// d_cosim wrapper of the cal benches: sar_ctrl calibrates, then trip_search takes the fine
// array, the trims and the bench's input offset. Vectors list their MSB first.
module cal_cosim (
  input  wire [4:0]  in_vec,     // clk_bit clk_s en cmp_fine steps
  output wire [31:0] out_a,      // conn_u[15:0] conn_l[15:0]
  output wire [31:0] out_b,      // tsw su sl vsw eq clk_cmp_fine ra_trim[4:0] cmp_trim[8:0] offset_code[9:0] report cal_valid
  output wire [31:0] out_c       // pwr phase[2:0] ra_cal[4:0] cmp_cal[8:0] active, 13 spare zeros
);

  wire        clk_bit = in_vec[4];
  wire        pwr, trk, tsw, rsw, clk_cmp_coarse, clk_cmp_fine, su, sl, vsw, eq, done, cal_valid, ra_short;
  wire [5:0]  up, dn;
  wire [8:0]  cmp_trim;
  wire [15:0] conn_u, conn_l;
  wire [4:0]  ra_trim;
  wire [9:0]  code;

  sar_ctrl ctrl (
    .clk_bit (clk_bit), .clk_s (in_vec[3]), .en (in_vec[2]),
    .cmp_coarse (1'b0), .cmp_fine (in_vec[1]),
    .pwr (pwr), .trk (trk), .tsw (tsw), .rsw (rsw), .up (up), .dn (dn),
    .clk_cmp_coarse (clk_cmp_coarse), .clk_cmp_fine (clk_cmp_fine),
    .su (su), .sl (sl), .vsw (vsw), .eq (eq), .conn_u (conn_u), .conn_l (conn_l),
    .ra_trim (ra_trim), .cmp_trim (cmp_trim), .ra_short (ra_short), .code (code), .done (done),
    .cal_valid (cal_valid)
  );

  wire        active, t_su, t_sl, t_vsw, t_eq, t_clk_en, report;
  wire [15:0] t_conn_u, t_conn_l;
  wire [4:0]  t_ra_trim;
  wire [8:0]  t_cmp_trim;
  wire [9:0]  offset_code;
  wire [2:0]  phase;

  trip_search search (
    .clk_bit (clk_bit), .rst_n (pwr), .start (cal_valid), .steps (in_vec[0]), .cmp_fine (in_vec[1]),
    .ra_cal (ra_trim), .cmp_cal (cmp_trim), .active (active),
    .su (t_su), .sl (t_sl), .vsw (t_vsw), .eq (t_eq), .conn_u (t_conn_u), .conn_l (t_conn_l),
    .clk_en (t_clk_en), .ra_trim (t_ra_trim), .cmp_trim (t_cmp_trim),
    .offset_code (offset_code), .phase (phase), .report (report)
  );

  assign out_a = active ? {t_conn_u, t_conn_l} : {conn_u, conn_l};
  assign out_b = {tsw,
                  active ? {t_su, t_sl, t_vsw, t_eq, t_clk_en && !clk_bit, t_ra_trim, t_cmp_trim}
                         : {su, sl, vsw, eq, clk_cmp_fine, ra_trim, cmp_trim},
                  offset_code, report, cal_valid};
  assign out_c = {pwr, phase, ra_trim, cmp_trim, active, 13'd0};

endmodule
