// Bench sequencer of the cal benches. Once calibration has ended it bisects the trip point
// of the fine comparator's decision in two phases, trims at mid-code and trims as
// calibrated, and with steps high in two more, as calibrated with only the step-1 or
// step-2 groups connected. Each trial samples
// the RA output (inputs at vcm +- half the trial offset) on every group, floats the array,
// connects the phase's groups and reads one decision. The trial offset is a 10-bit code.
module trip_search (
  input  logic        clk_bit,
  input  logic        rst_n,
  input  logic        start,          // calibration has ended
  input  logic        steps,          // also run the step-1 and step-2 phases
  input  logic        cmp_fine,
  input  logic [4:0]  ra_cal,
  input  logic [5:0]  cmp_cal,
  output logic        active,
  output logic        su, sl, vsw, eq,
  output logic [15:0] conn_u, conn_l,
  output logic        clk_en,         // fine comparator clocked in the second half
  output logic [4:0]  ra_trim,
  output logic [5:0]  cmp_trim,
  output logic [9:0]  offset_code,    // trial input offset: (code - 512) steps
  output logic [1:0]  phase,
  output logic        report          // offset_code holds the phase's result
);

  logic [2:0] cycle;
  logic [3:0] bit_index;
  logic [9:0] code;
  logic       finished;

  always_ff @(posedge clk_bit or negedge rst_n) begin
    if (!rst_n) begin
      active    <= 1'b0;
      finished  <= 1'b0;
      cycle     <= '0;
      bit_index <= 4'd9;
      code      <= 10'd512;
      phase     <= '0;
      report    <= 1'b0;
    end else if (!active) begin
      if (start && !finished) begin
        active    <= 1'b1;
        cycle     <= '0;
        bit_index <= 4'd9;
        code      <= 10'd512;
        phase     <= '0;
      end
    end else begin
      cycle  <= cycle + 1'b1;
      report <= 1'b0;
      if (cycle == 3'd5) begin
        cycle <= '0;
        if (bit_index == 4'd10) begin
          // report cycle done: next phase
          if (phase == 2'd3 || (phase == 2'd1 && !steps)) begin
            active   <= 1'b0;
            finished <= 1'b1;
          end else begin
            phase     <= phase + 1'b1;
            bit_index <= 4'd9;
            code      <= 10'd512;
          end
        end else begin
          // a 1 means the RA output sits low: the trial offset is below the trip point
          if (!cmp_fine) code[bit_index] <= 1'b0;
          if (bit_index == 4'd0) begin
            bit_index <= 4'd10;
            report    <= 1'b1;
          end else begin
            bit_index <= bit_index - 1'b1;
            code[bit_index - 1'b1] <= 1'b1;
          end
        end
      end
    end
  end

  wire trial = active && bit_index != 4'd10;

  assign offset_code = code;
  assign su      = trial && cycle < 3'd3;
  assign sl      = trial && cycle < 3'd3;
  assign vsw     = !(trial && cycle >= 3'd3);
  assign eq      = !(trial && cycle >= 3'd4);
  assign clk_en  = trial && cycle == 3'd5;
  assign ra_trim  = phase == 2'd0 ? 5'd16 : ra_cal;
  assign cmp_trim = phase == 2'd0 ? 6'd32 : cmp_cal;

  // step 1: one unit of each sub-array; step 2: NU = 1, NL = 3
  always_comb begin
    conn_u = '0;
    conn_l = '0;
    if (trial && cycle == 3'd5) begin
      case (phase)
        2'd2: begin conn_u = 16'h0001; conn_l = 16'h0001; end
        2'd3: begin conn_u = 16'h0001; conn_l = 16'h0003; end
        default: begin conn_u = 16'hffff; conn_l = 16'hffff; end
      endcase
    end
  end

endmodule
