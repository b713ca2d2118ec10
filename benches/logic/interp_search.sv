// Bench sequencer of the interp bench. It finds every fine threshold t (1 to 63) by bisection
// over whole conversions: each conversion's input sits at a probe position, and the fine code
// it returns says whether the probe lies above t. A code arrives after the next conversion
// has sampled, so two chains take turns, one for thresholds 1 to 32 and one for 33 to 63, and
// each result steers its chain's probe two conversions later. Each chain first finds one
// threshold (17 or 49) from a bracket of +-2 LSB, which takes in the offset common to all
// thresholds, and then brackets each of its thresholds by +-0.5 LSB about that offset.
// Positions are in 1/16 LSB; a bracket closes at 1/8 LSB.
module interp_search #(
  parameter logic [9:0] CODE_BASE = 10'd464   // output code of fine code 0 under the forced coarse code
) (
  input  logic        clk_bit,
  input  logic        rst_n,
  input  logic        cal_valid,
  input  logic        tsw,            // low from the sampling instant to the end of the residues
  input  logic        done,
  input  logic [9:0]  code,
  output logic [10:0] stim,           // input position while the conversion holds its sample
  output logic [5:0]  fine,           // fine code of the conversion whose code is out
  output logic [5:0]  rec_t,          // its threshold (0: none)
  output logic [6:0]  rec_dx,         // its probe offset from t, signed 1/16 LSB
  output logic        finished
);

  localparam logic [10:0] IDLE = 11'd256;   // 16 LSB: no input step

  // per chain: threshold, bracket about t, the first (wide) search, the offset it found
  logic [5:0]        t [2];
  logic signed [6:0] lo [2], hi [2], centre [2];
  logic              wide [2];
  logic              chain_done [2];

  // conversions in flight, the newest in slot 0
  logic [1:0]        fly_valid;
  logic              fly_chain [2];
  logic [5:0]        fly_t [2];
  logic signed [6:0] fly_dx [2];

  logic        tsw_q, done_q, next_chain, apply;
  logic [10:0] held;

  wire sampled  = tsw_q && !tsw && cal_valid;
  wire reported = done && !done_q && fly_valid[1];
  wire [5:0] code_fine = code < CODE_BASE ? 6'd0 : 6'(code - CODE_BASE);

  wire               c       = fly_chain[1];
  wire signed [6:0]  probe_n = 7'((lo[next_chain] + hi[next_chain]) >>> 1);
  wire               above   = code_fine >= fly_t[1];
  wire signed [6:0]  new_lo  = above ? lo[c] : fly_dx[1];
  wire signed [6:0]  new_hi  = above ? fly_dx[1] : hi[c];
  wire signed [6:0]  found   = 7'((new_lo + new_hi) >>> 1);

  always_ff @(posedge clk_bit or negedge rst_n) begin
    if (!rst_n) begin
      t[0] <= 6'd17;  t[1] <= 6'd49;
      lo[0] <= -7'sd32; lo[1] <= -7'sd32;
      hi[0] <= 7'sd32;  hi[1] <= 7'sd32;
      centre[0] <= '0; centre[1] <= '0;
      wide[0] <= 1'b1; wide[1] <= 1'b1;
      chain_done[0] <= 1'b0; chain_done[1] <= 1'b0;
      fly_valid <= '0;
      fly_chain[0] <= 1'b0; fly_chain[1] <= 1'b0;
      fly_t[0] <= '0; fly_t[1] <= '0;
      fly_dx[0] <= '0; fly_dx[1] <= '0;
      tsw_q <= 1'b1;
      done_q <= 1'b0;
      next_chain <= 1'b0;
      apply <= 1'b0;
      held <= IDLE;
      fine <= '0;
      rec_t <= '0;
      rec_dx <= '0;
    end else begin
      tsw_q  <= tsw;
      done_q <= done;
      apply  <= !tsw && cal_valid;

      // a conversion samples: it takes its chain's probe
      if (sampled) begin
        fly_valid    <= {fly_valid[0], 1'b1};
        fly_chain[1] <= fly_chain[0];
        fly_t[1]     <= fly_t[0];
        fly_dx[1]    <= fly_dx[0];
        fly_chain[0] <= next_chain;
        next_chain   <= !next_chain;
        if (chain_done[next_chain]) begin
          fly_t[0]  <= '0;
          fly_dx[0] <= '0;
          held      <= IDLE;
        end else begin
          fly_t[0]  <= t[next_chain];
          fly_dx[0] <= probe_n;
          held      <= {t[next_chain], 4'd0} + 11'(probe_n);
        end
      end

      // the conversion sampled two edges ago reports: narrow its chain's bracket
      if (reported) begin
        fine   <= code_fine;
        rec_t  <= fly_t[1];
        rec_dx <= fly_dx[1];
        if (fly_t[1] != 0) begin
          lo[c] <= new_lo;
          hi[c] <= new_hi;
          if (new_hi - new_lo <= 7'sd2) begin
            if (wide[c]) begin
              // the offset common to the chain: every bracket is centred on it
              wide[c]   <= 1'b0;
              centre[c] <= found;
              t[c]      <= c ? 6'd33 : 6'd1;
              lo[c]     <= found - 7'sd8;
              hi[c]     <= found + 7'sd8;
            end else if (t[c] == (c ? 6'd63 : 6'd32)) begin
              chain_done[c] <= 1'b1;
            end else begin
              t[c]  <= t[c] + 1'b1;
              lo[c] <= centre[c] - 7'sd8;
              hi[c] <= centre[c] + 7'sd8;
            end
          end
        end
      end
    end
  end

  assign stim     = apply ? held : IDLE;
  assign finished = chain_done[0] && chain_done[1];

endmodule
