// The controller RTL around the real-number model, as the C++ bench drives it.
`timescale 1ns/1ps
module adc_model_top (
  input  logic       clk_bit, clk_s, en,
  input  real        vin,
  output logic [9:0] code,
  output logic       done, cal_valid,
  output logic [4:0] ra_trim,
  output logic [8:0] cmp_trim
);

  logic        pwr, trk, tsw, rsw, clk_cmp_coarse, clk_cmp_fine, su, sl, vsw, eq, ra_short;
  logic [5:0]  up, dn;
  logic [15:0] conn_u, conn_l;
  logic        cmp_coarse, cmp_fine;

  sar_ctrl ctrl (.*);
  adc_analog analog (.*);

endmodule
