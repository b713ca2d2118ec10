// Switching rule of the interpolating SAR.
// Step k takes the connected unit counts (NU, NL) to (2NU + 1, 2NL - 1) when the last
// decision asked for more weight on the upper residue and to (2NU - 1, 2NL + 1) otherwise.
// Step 1 connects the single-unit group of both sub-arrays. Step k >= 2 adds
// a = NU + (dec ? 1 : -1) units from bank k of CDAC_U and the rest of bank k from CDAC_L,
// so the L bank always takes the groups that the U bank left open.
module fine_sar_rule (
  input  logic [2:0]  step,      // 1 to 6
  input  logic [5:0]  nu_prev,   // NU after the step before (odd, 1 to 31)
  input  logic        dec,       // decision of the step before
  output logic [5:0]  nu,        // NU after this step
  output logic [15:0] add_u,     // groups of CDAC_U connected by this step
  output logic [15:0] add_l      // groups of CDAC_L connected by this step
);

  // bank layout: first group and all groups of each bank
  logic [3:0]  first;
  logic [15:0] bank_mask;
  logic [5:0]  bank_half;

  always_comb begin
    case (step)
      3'd1:    begin first = 4'd0;  bank_mask = 16'h0001; bank_half = 6'd0;  end
      3'd2:    begin first = 4'd1;  bank_mask = 16'h0002; bank_half = 6'd1;  end
      3'd3:    begin first = 4'd2;  bank_mask = 16'h000c; bank_half = 6'd2;  end
      3'd4:    begin first = 4'd4;  bank_mask = 16'h0070; bank_half = 6'd4;  end
      3'd5:    begin first = 4'd7;  bank_mask = 16'h0780; bank_half = 6'd8;  end
      default: begin first = 4'd11; bank_mask = 16'hf800; bank_half = 6'd16; end
    endcase
  end

  // units added to CDAC_U, counted in pairs
  logic [5:0]  added;
  logic [5:0]  half;
  logic [15:0] pick;

  always_comb begin
    if (step == 3'd1) begin
      nu    = 6'd1;
      added = 6'd1;
    end else if (dec) begin
      nu    = {nu_prev[4:0], 1'b1};
      added = nu_prev + 6'd1;
    end else begin
      nu    = {nu_prev[4:0], 1'b0} - 6'd1;
      added = nu_prev - 6'd1;
    end
    half = added >> 1;

    // pair weights in a bank are 1, 1, 2, 4, 8: the second 1 serves only a full bank
    if (step == 3'd1)
      pick = 16'h0001;
    else if (half == bank_half)
      pick = bank_mask;
    else
      pick = (({15'd0, half[0]} << first) | ({11'd0, half[5:1]} << (first + 4'd2))) & bank_mask;

    add_u = pick;
    add_l = step == 3'd1 ? 16'h0001 : bank_mask & ~pick;
  end

endmodule
