// Ideal analog front end for the controller bench: charge-domain arrays, gain-4 RA with
// an offset and trim, comparators with offsets. Time-free except for the edges it watches.
`timescale 1ns/1ps
module ideal_frontend #(
  parameter real RA_OFFSET_V   = 0.004,    // input-referred
  parameter real CMP_OFFSET_V  = -0.003,
  parameter real RA_TRIM_STEP  = 0.0009,   // input-referred
  parameter real CMP_TRIM_STEP = 0.0001
) (
  input  real         vin,            // differential, volts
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

  localparam real GAIN = 4.0;
  localparam real UNIT = 8.0e-15;
  localparam real TOP_PARASITIC = 30.0e-15;

  real weights [6] = '{0.025, 0.05, 0.05, 0.1, 0.2, 0.4};   // AUX TEM G2 G4 G8 G16
  int  unit_count [16] = '{1, 2, 2, 2, 2, 2, 4, 2, 2, 4, 8, 2, 2, 4, 8, 16};

  real sampled, dac, ra_out, u_held, l_held, top_fine;

  function automatic int units(input logic [15:0] mask);
    int sum = 0;
    for (int g = 0; g < 16; g++) if (mask[g]) sum += unit_count[g];
    return sum;
  endfunction

  always @(negedge tsw) sampled = vin;

  always_comb begin
    dac = 0.0;
    for (int g = 0; g < 6; g++) dac += (up[g] ? weights[g] : 0.0) - (dn[g] ? weights[g] : 0.0);
  end

  // coarse top plates carry minus the residue; the RA sees them directly
  always_comb begin
    real top;
    top = tsw ? 0.0 : dac - sampled;
    ra_out = ra_short ? 0.0 : GAIN * (top + RA_OFFSET_V + (real'(ra_trim) - 16.0) * RA_TRIM_STEP);
    if (ra_out > 0.5) ra_out = 0.5;
    if (ra_out < -0.5) ra_out = -0.5;
  end

  always @(negedge su) u_held = ra_out;
  always @(negedge sl) l_held = ra_out;

  // connected groups move minus their half-difference onto each top plate
  always_comb begin
    int nu, nl;
    nu = units(conn_u);
    nl = units(conn_l);
    if (vsw || eq) top_fine = 0.0;
    else top_fine = -(nu * u_held + nl * l_held) * UNIT / ((nu + nl) * UNIT + TOP_PARASITIC);
  end

  always @(posedge clk_cmp_coarse) cmp_coarse = dac - sampled > 0.0;
  always @(posedge clk_cmp_fine)
    cmp_fine = top_fine + CMP_OFFSET_V + (real'(cmp_trim) - 256.0) * CMP_TRIM_STEP > 0.0;

  initial begin
    cmp_coarse = 1'b0;
    cmp_fine   = 1'b0;
    sampled = 0.0; u_held = 0.0; l_held = 0.0;
  end

endmodule
