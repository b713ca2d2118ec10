// Bench sequencer of the cal benches. Once calibration has ended it bisects the trip point of
// the fine comparator's decision, each trial timed exactly as a trial of the controller's RA
// trim search: sample on every group for seven cycles, open the vcm switches and then the
// equaliser, connect, decide. Phase 0 has the trims at mid-code, phase 1 as calibrated with the
// whole array connected, and phases 2 to 7 (steps high) as calibrated deciding at fine step 1
// to 6, with the earlier steps connected one a cycle along a fixed path as in a conversion.
module trip_search (
  input  logic        clk_bit,
  input  logic        rst_n,
  input  logic        start,          // calibration has ended
  input  logic        steps,          // run the step phases instead of phase 0
  input  logic        cmp_fine,
  input  logic [4:0]  ra_cal,
  input  logic [8:0]  cmp_cal,
  output logic        active,
  output logic        su, sl, vsw, eq,
  output logic [15:0] conn_u, conn_l,
  output logic        clk_en,         // fine comparator clocked in the second half
  output logic [4:0]  ra_trim,
  output logic [8:0]  cmp_trim,
  output logic [9:0]  offset_code,    // trial input offset: (code - 512) steps
  output logic [2:0]  phase,
  output logic        report          // offset_code holds the phase's result
);

  // Phase 0 searches the whole range in steps of 8 codes. Phase 1 searches 256 codes about
  // zero, which a residual after calibration must lie well inside, and the step phases 128
  // codes about phase 1's result.
  localparam logic [9:0] WINDOW_BASE = 10'd384;

  logic [4:0] cycle;
  logic [3:0] bit_index;
  logic [9:0] base, probe;
  logic       finished;
  logic       reporting;

  // the decision step of this phase: 1 for the whole array
  wire [2:0] step    = phase >= 3'd2 ? phase - 3'd1 : 3'd1;
  wire [4:0] last    = 5'd10 + {2'd0, step};
  wire [3:0] low_bit = phase == 3'd0 ? 4'd3 : 4'd0;
  wire       trial   = active && !reporting;

  always_ff @(posedge clk_bit or negedge rst_n) begin
    if (!rst_n) begin
      active    <= 1'b0;
      finished  <= 1'b0;
      reporting <= 1'b0;
      cycle     <= '0;
      bit_index <= 4'd9;
      base      <= '0;
      probe     <= 10'd512;
      phase     <= '0;
      report    <= 1'b0;
    end else if (!active) begin
      if (start && !finished) begin
        active    <= 1'b1;
        cycle     <= '0;
        phase     <= steps ? 3'd1 : 3'd0;
        bit_index <= steps ? 4'd7 : 4'd9;
        base      <= steps ? WINDOW_BASE : 10'd0;
        probe     <= steps ? 10'd128 : 10'd512;
      end
    end else if (reporting) begin
      // one cycle with the result on offset_code, then the next phase
      reporting <= 1'b0;
      report    <= 1'b0;
      cycle     <= '0;
      if (phase == 3'd7 || (phase == 3'd1 && !steps)) begin
        active   <= 1'b0;
        finished <= 1'b1;
      end else begin
        if (phase == 3'd0)      base <= WINDOW_BASE;
        else if (phase == 3'd1) base <= offset_code - 10'd64;
        phase     <= phase + 1'b1;
        bit_index <= phase == 3'd0 ? 4'd7 : 4'd6;
        probe     <= phase == 3'd0 ? 10'd128 : 10'd64;
      end
    end else begin
      cycle <= cycle + 1'b1;
      if (cycle == last - 5'd1) begin
        // a 1 means the RA output sits low: the trial offset is below the trip point
        if (!cmp_fine) probe[bit_index] <= 1'b0;
      end
      if (cycle == last) begin
        cycle <= '0;
        if (bit_index == low_bit) begin
          reporting <= 1'b1;
          report    <= 1'b1;
        end else begin
          bit_index <= bit_index - 1'b1;
          probe[bit_index - 1'b1] <= 1'b1;
        end
      end
    end
  end

  assign offset_code = base + probe;
  assign ra_trim     = phase == 3'd0 ? 5'd16 : ra_cal;
  assign cmp_trim    = phase == 3'd0 ? 9'd256 : cmp_cal;

  // trial timing of the RA trim search, the connection held one cycle a step
  assign su     = trial && cycle < 5'd7;
  assign sl     = trial && cycle < 5'd7;
  assign vsw    = !(trial && cycle >= 5'd8 && cycle < last);
  assign eq     = !(trial && cycle >= 5'd9 && cycle < last);
  assign clk_en = trial && cycle >= 5'd10 && cycle < last;

  // fixed path: decisions 1, 0, 1, 0, 1 give NU = 1, 3, 5, 11, 21, 43
  wire [5:0]  nu1, nu2, nu3, nu4, nu5, nu6;
  wire [15:0] add_u1, add_u2, add_u3, add_u4, add_u5, add_u6;
  wire [15:0] add_l1, add_l2, add_l3, add_l4, add_l5, add_l6;

  fine_sar_rule rule1 (.step(3'd1), .nu_prev(6'd1), .dec(1'b0), .nu(nu1), .add_u(add_u1), .add_l(add_l1));
  fine_sar_rule rule2 (.step(3'd2), .nu_prev(nu1), .dec(1'b1), .nu(nu2), .add_u(add_u2), .add_l(add_l2));
  fine_sar_rule rule3 (.step(3'd3), .nu_prev(nu2), .dec(1'b0), .nu(nu3), .add_u(add_u3), .add_l(add_l3));
  fine_sar_rule rule4 (.step(3'd4), .nu_prev(nu3), .dec(1'b1), .nu(nu4), .add_u(add_u4), .add_l(add_l4));
  fine_sar_rule rule5 (.step(3'd5), .nu_prev(nu4), .dec(1'b0), .nu(nu5), .add_u(add_u5), .add_l(add_l5));
  fine_sar_rule rule6 (.step(3'd6), .nu_prev(nu5), .dec(1'b1), .nu(nu6), .add_u(add_u6), .add_l(add_l6));

  // groups connected up to the current step of the trial
  always_comb begin
    conn_u = '0;
    conn_l = '0;
    if (trial && cycle >= 5'd10 && cycle < last) begin
      if (phase <= 3'd1) begin
        conn_u = 16'hffff;
        conn_l = 16'hffff;
      end else begin
        if (cycle >= 5'd10) begin conn_u = conn_u | add_u1; conn_l = conn_l | add_l1; end
        if (cycle >= 5'd11) begin conn_u = conn_u | add_u2; conn_l = conn_l | add_l2; end
        if (cycle >= 5'd12) begin conn_u = conn_u | add_u3; conn_l = conn_l | add_l3; end
        if (cycle >= 5'd13) begin conn_u = conn_u | add_u4; conn_l = conn_l | add_l4; end
        if (cycle >= 5'd14) begin conn_u = conn_u | add_u5; conn_l = conn_l | add_l5; end
        if (cycle >= 5'd15) begin conn_u = conn_u | add_u6; conn_l = conn_l | add_l6; end
      end
    end
  end

endmodule
