// Bench sequencer of the interp bench. It finds one threshold of every fine step, and both of
// step 2, by bisection over whole conversions (32, 16, 48, 8, 4, 2 and 33 decide at steps 1 to
// 6): each conversion's input sits at a probe position and the fine code it returns says
// whether the probe lies above the threshold. A code arrives after the next conversion has
// sampled, so two chains take turns and each result steers its chain's probe two conversions
// later. Each bisection starts from +-2 LSB and closes at 1/8 LSB. The odd positions 1, 3, ...
// 63 and 31.5 are swept once each, in the slots that no bisection needs. Positions are in
// 1/16 LSB.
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
  output logic [5:0]  rec_t,          // its bisected threshold (0: a sweep conversion)
  output logic [6:0]  rec_dx,         // its offset from rec_t, signed 1/16 LSB
  output logic        finished
);

  localparam logic [10:0] IDLE = 11'd256;   // 16 LSB: no input step
  localparam int SWEEP = 33;

  // the thresholds each chain bisects, in turn
  function automatic logic [5:0] target(input logic chain, input logic [1:0] index);
    case ({chain, index})
      3'b000:  return 6'd32;
      3'b001:  return 6'd8;
      3'b010:  return 6'd2;
      3'b011:  return 6'd48;
      3'b100:  return 6'd16;
      3'b101:  return 6'd4;
      default: return 6'd33;
    endcase
  endfunction

  // chain 0 bisects four thresholds, chain 1 three
  function automatic logic [1:0] last(input logic chain);
    return chain ? 2'd2 : 2'd3;
  endfunction

  // per chain: which target, its bracket about it
  logic [1:0]        index [2];
  logic signed [6:0] lo [2], hi [2];
  logic              chain_done [2];
  logic [5:0]        swept;

  // conversions in flight, the newest in slot 0
  logic [1:0]        fly_valid;
  logic              fly_chain [2];
  logic [5:0]        fly_t [2];
  logic signed [6:0] fly_dx [2];

  logic        tsw_q, done_q, next_chain, apply;
  logic [10:0] held;

  wire sampled   = tsw_q && !tsw && cal_valid;
  wire reported  = done && !done_q && fly_valid[1];
  wire bisecting = !(chain_done[0] && chain_done[1]);
  wire [5:0] code_fine = code < CODE_BASE ? 6'd0 : 6'(code - CODE_BASE);

  wire               c       = fly_chain[1];
  wire signed [6:0]  probe_n = 7'((lo[next_chain] + hi[next_chain]) >>> 1);
  wire [5:0]         t_n     = target(next_chain, index[next_chain]);
  wire               above   = code_fine >= fly_t[1];
  wire signed [6:0]  new_lo  = above ? lo[c] : fly_dx[1];
  wire signed [6:0]  new_hi  = above ? fly_dx[1] : hi[c];

  // sweep position j: 2j + 1 LSB, the last one 31.5 LSB
  wire [10:0] sweep_x = swept == 6'(SWEEP - 1) ? 11'd504 : {1'b0, swept[4:0], 5'd16};

  always_ff @(posedge clk_bit or negedge rst_n) begin
    if (!rst_n) begin
      index[0] <= '0; index[1] <= '0;
      lo[0] <= -7'sd32; lo[1] <= -7'sd32;
      hi[0] <= 7'sd32;  hi[1] <= 7'sd32;
      chain_done[0] <= 1'b0; chain_done[1] <= 1'b0;
      swept <= '0;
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

      // a conversion samples: it takes its chain's probe, or the next sweep position
      if (sampled) begin
        fly_valid    <= {fly_valid[0], 1'b1};
        fly_chain[1] <= fly_chain[0];
        fly_t[1]     <= fly_t[0];
        fly_dx[1]    <= fly_dx[0];
        fly_chain[0] <= next_chain;
        next_chain   <= !next_chain;
        if (bisecting && !chain_done[next_chain]) begin
          fly_t[0]  <= t_n;
          fly_dx[0] <= probe_n;
          held      <= {t_n, 4'd0} + 11'(probe_n);
        end else begin
          fly_t[0]  <= '0;
          fly_dx[0] <= '0;
          if (swept == 6'(SWEEP)) begin
            held <= IDLE;
          end else begin
            held  <= sweep_x;
            swept <= swept + 1'b1;
          end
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
            lo[c] <= -7'sd32;
            hi[c] <= 7'sd32;
            if (index[c] == last(c)) chain_done[c] <= 1'b1;
            else                  index[c] <= index[c] + 1'b1;
          end
        end
      end
    end
  end

  assign stim     = apply ? held : IDLE;
  assign finished = !bisecting && swept == 6'(SWEEP);

endmodule
