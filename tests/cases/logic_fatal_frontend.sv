// A front end with the controller's ports that stops the simulation at once.
module fatal_frontend #(
  parameter real RA_OFFSET_V   = 0.0,
  parameter real CMP_OFFSET_V  = 0.0,
  parameter real RA_TRIM_STEP  = 0.0009,
  parameter real CMP_TRIM_STEP = 0.0001
) (
  input  real         vin,
  input  logic        pwr, trk, tsw, rsw,
  input  logic [5:0]  up, dn,
  input  logic        clk_cmp_coarse, clk_cmp_fine,
  input  logic        su, sl, vsw, eq,
  input  logic [15:0] conn_u, conn_l,
  input  logic [4:0]  ra_trim,
  input  logic [8:0]  cmp_trim,
  input  logic        ra_short,
  output logic        cmp_coarse, cmp_fine
);

  initial $fatal(1, "front end stopped");

endmodule
