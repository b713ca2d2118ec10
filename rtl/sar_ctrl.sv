// Controller of the dual-residue pipelined SAR.
// A conversion runs 27 bit cycles from the first clk_bit edge that sees a new clk_s high:
// the front end (cycles 0 to 19) tracks, samples, takes five coarse decisions and has the
// residue amplifier give the upper and then the lower residue to the fine array, and the
// back end (cycles 20 to 26) runs the six interpolating steps and registers the code, so
// the next conversion's front end overlaps it. Every rising en starts a calibration of the
// fine comparator trim and then the RA trim; a low en resets everything asynchronously.
module sar_ctrl (
  input  logic        clk_bit,
  input  logic        clk_s,
  input  logic        en,
  input  logic        cmp_coarse,    // 1: coarse top p above top n
  input  logic        cmp_fine,      // 1: fine top p above top n

  output logic        pwr,           // analog bias enable
  output logic        trk,           // bootstraps tracking
  output logic        tsw,           // coarse top plates at vcm
  output logic        rsw,           // coarse bottoms on the references
  output logic [5:0]  up,            // p side raises: G16 G8 G4 G2 TEM AUX (bit 5 = G16)
  output logic [5:0]  dn,            // p side lowers
  output logic        clk_cmp_coarse,
  output logic        clk_cmp_fine,
  output logic        su,            // CDAC_U follows the RA
  output logic        sl,            // CDAC_L follows the RA
  output logic        vsw,           // fine top plates at vcm
  output logic        eq,            // fine top plates shorted
  output logic [15:0] conn_u,        // CDAC_U groups connected
  output logic [15:0] conn_l,        // CDAC_L groups connected
  output logic [4:0]  ra_trim,
  output logic [8:0]  cmp_trim,
  output logic        ra_short,      // RA outputs held together while the fine stage decides
  output logic [9:0]  code,
  output logic        done,
  output logic        cal_valid
);

  localparam logic [6:0] BIAS_WAIT = 7'd20;
  localparam logic [6:0] CMP_TRIAL = 7'd5;
  localparam logic [6:0] RA_TRIAL  = 7'd12;
  localparam logic [6:0] ROUND_LEN = 7'd19;

  // reset synchroniser
  logic [1:0] en_sync;
  logic       rst_n;

  always_ff @(posedge clk_bit or negedge en)
    if (!en) en_sync <= '0;
    else     en_sync <= {en_sync[0], 1'b1};

  assign rst_n = en_sync[1];
  assign pwr   = rst_n;

  // calibration sequencer
  typedef enum logic [2:0] {S_BIAS, S_CMP, S_RA, S_ROUND, S_RUN} cal_state_t;

  cal_state_t cal_state;
  logic [6:0] cal_count;
  logic [3:0] trial;
  logic [1:0] votes;
  logic [4:0] ra_code;

  wire cmp_last_cycle   = cal_state == S_CMP   && cal_count == CMP_TRIAL - 1;
  wire ra_decide_cycle  = cal_state == S_RA    && cal_count == RA_TRIAL - 2;
  wire rnd_decide_cycle = cal_state == S_ROUND && cal_count == ROUND_LEN - 2;
  wire [1:0] vote_sum   = votes + {1'b0, cmp_fine};

  always_ff @(posedge clk_bit or negedge rst_n) begin
    if (!rst_n) begin
      cal_state <= S_BIAS;
      cal_count <= '0;
      trial     <= '0;
      votes     <= '0;
      cmp_trim  <= 9'd256;
      ra_code   <= 5'd16;
      cal_valid <= 1'b0;
    end else begin
      case (cal_state)
        S_BIAS: begin
          cal_count <= cal_count + 1'b1;
          if (cal_count == BIAS_WAIT - 1) begin
            cal_state <= S_CMP;
            cal_count <= '0;
            trial     <= 4'd8;
            cmp_trim  <= 9'd256;
          end
        end

        // comparator trim on floating top plates, as step 1 decides: three votes a trial
        S_CMP: begin
          cal_count <= cal_count + 1'b1;
          if (cal_count < 2)
            votes <= '0;
          else if (cal_count < CMP_TRIAL - 1)
            votes <= vote_sum;
          if (cmp_last_cycle) begin
            cal_count <= '0;
            // a majority for 1 means the trial code reads high: drop its bit
            if (vote_sum >= 2)
              cmp_trim[trial] <= 1'b0;
            if (trial == 0) begin
              cal_state <= S_RA;
              trial     <= 4'd4;
              ra_code   <= 5'd16;
            end else begin
              trial <= trial - 1'b1;
              cmp_trim[trial - 1'b1] <= 1'b1;
            end
          end
        end

        // RA trim: inputs shorted by the coarse top switches, whole array decides
        S_RA: begin
          cal_count <= cal_count + 1'b1;
          if (ra_decide_cycle) begin
            // the array inverts, so a 1 means the RA output sits low: keep the bit
            if (!cmp_fine)
              ra_code[trial[2:0]] <= 1'b0;
          end
          if (cal_count == RA_TRIAL - 1) begin
            cal_count <= '0;
            if (trial == 0) begin
              cal_state <= S_ROUND;
            end else begin
              trial <= trial - 1'b1;
              ra_code[3'(trial - 1'b1)] <= 1'b1;
            end
          end
        end

        // rounding: CDAC_U at the code, CDAC_L one step up, so the whole array decides
        // at half a step above the code
        S_ROUND: begin
          cal_count <= cal_count + 1'b1;
          if (rnd_decide_cycle && cmp_fine && ra_code != 5'd31)
            ra_code <= ra_code + 1'b1;
          if (cal_count == ROUND_LEN - 1) begin
            cal_state <= S_RUN;
            cal_valid <= 1'b1;
          end
        end

        default: ;
      endcase
    end
  end

  always_comb begin
    ra_trim = ra_code;
    if (cal_state == S_ROUND && cal_count >= 7 && cal_count < 17 && ra_code != 5'd31)
      ra_trim = ra_code + 1'b1;
  end

  // front end: cycles 0 to 19 of a conversion
  logic       clk_s_q;
  logic       front_busy;
  logic [4:0] front;
  logic [4:0] coarse;        // decisions, MSB first
  logic [5:0] up_q, dn_q;

  wire clk_s_rise = clk_s && !clk_s_q;
  wire front_free = !front_busy || front == 5'd19;
  wire start      = cal_state == S_RUN && clk_s_rise && front_free;

  always_ff @(posedge clk_bit or negedge rst_n) begin
    if (!rst_n) begin
      clk_s_q    <= 1'b0;
      front_busy <= 1'b0;
      front      <= '0;
      coarse     <= '0;
      up_q       <= '0;
      dn_q       <= '0;
    end else begin
      clk_s_q <= clk_s;

      if (start) begin
        front_busy <= 1'b1;
        front      <= '0;
      end else if (front_busy) begin
        if (front == 5'd19) front_busy <= 1'b0;
        else                front <= front + 1'b1;
      end

      // coarse decisions read at the edge that ends cycles 3 to 7
      if (front_busy && front >= 5'd3 && front <= 5'd7) begin
        coarse[7 - front] <= !cmp_coarse;
        case (front)
          5'd3: begin up_q[5] <= !cmp_coarse; dn_q[5] <= cmp_coarse; end
          5'd4: begin up_q[4] <= !cmp_coarse; dn_q[4] <= cmp_coarse; end
          5'd5: begin up_q[3] <= !cmp_coarse; dn_q[3] <= cmp_coarse; end
          5'd6: begin up_q[2] <= !cmp_coarse; dn_q[2] <= cmp_coarse; end
          default: begin up_q[0] <= !cmp_coarse; dn_q[0] <= cmp_coarse; end
        endcase
      end

      // every group back to mid state when the coarse array returns to tracking
      if (front_busy && front == 5'd18) begin
        up_q <= '0;
        dn_q <= '0;
      end
    end
  end

  // posedge-launched front-end phases (value for the cycle that starts at this edge)
  logic hold_p;       // cycles 3 to 18: sampled, coarse array busy
  logic tem_p;        // cycles 8 to 18: TEM out of mid state
  logic cen_c;        // cycles 3 to 7: coarse comparator clocked
  logic su_p;         // cycles 8 to 12
  logic ltail_p;      // cycles 18 and 19: CDAC_L open again

  wire [4:0] front_next = start ? 5'd0 : front + 1'b1;
  wire       busy_next  = start || (front_busy && front != 5'd19);

  always_ff @(posedge clk_bit or negedge rst_n) begin
    if (!rst_n) begin
      hold_p  <= 1'b0;
      tem_p   <= 1'b0;
      cen_c   <= 1'b0;
      su_p    <= 1'b0;
      ltail_p <= 1'b0;
    end else begin
      hold_p  <= busy_next && front_next >= 5'd3 && front_next <= 5'd18;
      tem_p   <= busy_next && front_next >= 5'd8 && front_next <= 5'd18;
      cen_c   <= busy_next && front_next >= 5'd3 && front_next <= 5'd7;
      su_p    <= busy_next && front_next >= 5'd8 && front_next <= 5'd12;
      ltail_p <= busy_next && front_next >= 5'd18;
    end
  end

  // negedge-launched front-end phases (half a cycle after the rising edge)
  logic tem_n;        // from 13.5: TEM on its second rail, CDAC_L follows the RA
  logic rsw_off_n;    // from 18.5: references released

  always_ff @(negedge clk_bit or negedge rst_n) begin
    if (!rst_n) begin
      tem_n     <= 1'b0;
      rsw_off_n <= 1'b0;
    end else begin
      tem_n     <= front_busy && front >= 5'd13 && front <= 5'd18;
      rsw_off_n <= front_busy && front == 5'd18;
    end
  end

  // back end: cycles 20 to 26, six fine steps and the code
  logic       back_busy;
  logic [2:0] back;          // 0..5 are steps 1..6; the edge that ends step 6 registers the code
  logic [4:0] back_coarse;
  logic [5:0] nu_q;
  logic [15:0] conn_u_q, conn_l_q;
  logic [3:0] done_count;
  logic       cen_f_run;

  logic [5:0]  rule_nu;
  logic [15:0] rule_add_u, rule_add_l;

  wire       back_start = front_busy && front == 5'd19;
  wire [2:0] rule_step  = back_start ? 3'd1 : back + 3'd2;

  fine_sar_rule rule (
    .step    (rule_step),
    .nu_prev (nu_q),
    .dec     (cmp_fine),
    .nu      (rule_nu),
    .add_u   (rule_add_u),
    .add_l   (rule_add_l)
  );

  wire [5:0]  fine_code = nu_q - 6'd1 + {5'd0, cmp_fine};
  wire [11:0] raw_code  = {2'b00, back_coarse, 5'd0} + {6'd0, fine_code};

  always_ff @(posedge clk_bit or negedge rst_n) begin
    if (!rst_n) begin
      back_busy   <= 1'b0;
      back        <= '0;
      back_coarse <= '0;
      nu_q        <= 6'd1;
      conn_u_q    <= '0;
      conn_l_q    <= '0;
      cen_f_run   <= 1'b0;
      code        <= 10'd512;
      done        <= 1'b0;
      done_count  <= '0;
    end else begin
      if (back_start) begin
        back_busy   <= 1'b1;
        back        <= '0;
        back_coarse <= coarse;
        nu_q        <= rule_nu;
        conn_u_q    <= rule_add_u;
        conn_l_q    <= rule_add_l;
        cen_f_run   <= 1'b1;
      end else if (back_busy) begin
        back <= back + 1'b1;
        if (back < 3'd5) begin
          nu_q     <= rule_nu;
          conn_u_q <= conn_u_q | rule_add_u;
          conn_l_q <= conn_l_q | rule_add_l;
        end else begin
          // step 6 decided: code, release the array, reset the top plates
          back_busy <= 1'b0;
          cen_f_run <= 1'b0;
          conn_u_q  <= '0;
          conn_l_q  <= '0;
          if (raw_code < 12'd16)        code <= 10'd0;
          else if (raw_code > 12'd1039) code <= 10'd1023;
          else                          code <= 10'(raw_code - 12'd16);
          done       <= 1'b1;
          done_count <= 4'd9;
        end
      end

      if (done && !(back_busy && back == 3'd5)) begin
        if (done_count == 0) done <= 1'b0;
        else                 done_count <= done_count - 1'b1;
      end
    end
  end

  // the fine top plates float from 18.5 of the front end until the back end's code
  logic vsw_off_q;

  always_ff @(negedge clk_bit or negedge rst_n) begin
    if (!rst_n)
      vsw_off_q <= 1'b0;
    else if (front_busy && front == 5'd18)
      vsw_off_q <= 1'b1;
    else if (!back_busy && !(front_busy && front == 5'd19))
      vsw_off_q <= 1'b0;
  end

  logic eq_off_q;

  always_ff @(posedge clk_bit or negedge rst_n) begin
    if (!rst_n)
      eq_off_q <= 1'b0;
    else if (busy_next && front_next == 5'd19)
      eq_off_q <= 1'b1;
    else if (back_busy && back == 3'd5)
      eq_off_q <= 1'b0;
  end

  // calibration drive of the fine array
  logic cal_su, cal_sl, cal_open_v, cal_open_e, cal_conn, cal_cen;

  // In a comparator trial the vcm switches open half a cycle before the equaliser and the
  // first vote comes 1.5 cycles after it, the spacing of fine step 1 in a conversion.
  logic cmp_vsw_off_n;

  always_ff @(negedge clk_bit or negedge rst_n)
    if (!rst_n) cmp_vsw_off_n <= 1'b0;
    else        cmp_vsw_off_n <= cal_state == S_CMP && cal_count == 0;

  always_comb begin
    cal_su     = 1'b0;
    cal_sl     = 1'b0;
    cal_open_v = 1'b0;
    cal_open_e = 1'b0;
    cal_conn   = 1'b0;
    cal_cen    = 1'b0;
    case (cal_state)
      S_CMP: begin
        cal_open_v = cal_count >= 1 || cmp_vsw_off_n;
        cal_open_e = cal_count >= 1;
        cal_cen    = cal_count >= 2;
      end
      S_RA: begin
        cal_su     = cal_count < 7;
        cal_sl     = cal_count < 7;
        cal_open_v = cal_count >= 8 && cal_count <= 10;
        cal_open_e = cal_count >= 9 && cal_count <= 10;
        cal_conn   = cal_count == 10;
        cal_cen    = cal_count == 10;
      end
      S_ROUND: begin
        cal_su     = cal_count < 6;
        cal_sl     = cal_count >= 7 && cal_count < 14;
        cal_open_v = cal_count >= 15 && cal_count <= 17;
        cal_open_e = cal_count >= 16 && cal_count <= 17;
        cal_conn   = cal_count == 17;
        cal_cen    = cal_count == 17;
      end
      default: ;
    endcase
  end

  // outputs
  wire running = cal_state == S_RUN;

  // The bootstraps track only once calibration has ended: until then their boost capacitors
  // charge, and a bootstrap held in tracking from power-up never boosts its gate.
  assign trk = running && !hold_p;

  // The coarse top plates go back to vcm at 18.5, as the references are released, not at 19.
  // The released bottoms take up the reference switches' charge, which depends on the code,
  // and on floating top plates it would reach the RA and step its output as the equaliser opens.
  assign tsw = !hold_p || rsw_off_n;
  assign rsw = hold_p && !rsw_off_n;

  always_comb begin
    up = up_q;
    dn = dn_q;
    up[1] = tem_p && !tem_n;
    dn[1] = tem_p && tem_n;
  end

  assign clk_cmp_coarse = cen_c && !clk_bit;
  assign clk_cmp_fine   = (running ? cen_f_run : cal_cen) && !clk_bit;

  assign su  = running ? su_p : cal_su;
  assign sl  = running ? (tem_n && !ltail_p) : cal_sl;
  assign vsw = running ? !vsw_off_q : !cal_open_v;
  assign eq  = running ? !eq_off_q  : !cal_open_e;

  assign ra_short = running && vsw_off_q;

  assign conn_u = running ? conn_u_q : {16{cal_conn}};
  assign conn_l = running ? conn_l_q : {16{cal_conn}};

endmodule
