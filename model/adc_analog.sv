// Real-number model of the analog core: bootstrap sampling, coarse CDAC, residue amplifier,
// fine array and both comparators, driven by the controller's own switch signals.
// Every unit capacitor of both arrays is a separate value, and the fine array is solved for
// charge at every switch event, so parasitics and fixed charges act at each step as drawn.
// Defaults are ideal. A parameter file (+model_params=FILE) or plusargs set block-run values.
`timescale 1ns/1ps
module adc_analog #(
  parameter real RA_GAIN       = 4.0,
  parameter real RA_OFFSET_V   = 0.0,      // at the RA input
  parameter real RA_TRIM_STEP  = 0.0009,   // at the RA input
  parameter real CMP_OFFSET_V  = 0.0,      // fine comparator
  parameter real CMP_TRIM_STEP = 0.0001,
  parameter real COARSE_OFFSET_V = 0.0,
  parameter int  SEED          = 1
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

  localparam int HALVES = 66;          // 33 units a side, two MIM halves each
  localparam real BOLTZMANN = 1.380649e-23;

  // scalar parameters
  real ra_gain       = RA_GAIN;
  real ra_offset     = RA_OFFSET_V;
  real ra_trim_step  = RA_TRIM_STEP;
  real ra_tau_ns     = 0.0;
  real ra_noise      = 0.0;            // rms at the RA output, each residue sample
  real cmp_offset    = CMP_OFFSET_V;
  real cmp_trim_step = CMP_TRIM_STEP;
  real cmp_noise     = 0.0;
  real coarse_offset = COARSE_OFFSET_V;
  real coarse_noise  = 0.0;
  real temperature_k = 0.0;            // 0 turns every kT/C term off
  real vref_span     = 0.8;
  real coarse_half   = 25.0e-15;
  real coarse_sigma  = 0.0;            // relative, each half
  real coarse_top    = 0.0;            // top-plate parasitic, each side
  real boot_tau_ns   = 0.0;
  real boot_k1       = 0.0;            // tau grows by k1 u + k2 u^2, u the side's input - 0.6 V
  real boot_k2       = 0.0;
  real fine_unit     = 8.0e-15;
  real fine_sigma    = 0.0;
  real fine_top      = 30.0e-15;       // top-plate parasitic with the comparator, each side
  real fine_bottom   = 0.0;            // bottom-plate parasitic, each unit
  real fine_q_vsw    = 0.0;            // differential charge when the vcm switches open
  real fine_q_eq     = 0.0;            // differential charge when the equaliser opens
  int  seed          = SEED;

  // RA transfer table, differential volts in and out
  real ra_curve_in [$];
  real ra_curve_out [$];

  // coarse array: side, half (unit u has halves 2u and 2u+1; a half then b half)
  real coarse_c [2][HALVES];
  real coarse_error [2][HALVES];

  // fine array: side, sub-array (0 = CDAC_U), group
  int  unit_count [16] = '{1, 2, 2, 2, 2, 2, 4, 2, 2, 4, 8, 2, 2, 4, 8, 16};
  real fine_error [2][2][63];
  real fine_bottom_group [2][2][16];
  real fc [2][2][16];
  real fb [2][2][16];
  real fv [2][2][16];
  real qb [2][2][16];
  bit  fresh [2][2][16];      // sampled, its kT/C not yet drawn
  real ftop [2];
  real sys_a [2][2], sys_r [2];

  // coarse state: each side's bottom voltage at the sampling instant less 0.6 V, its kT/C,
  // each group's a and b halves summed (group 0 = AUX to 5 = G16)
  real coarse_a [2][6], coarse_b [2][6], coarse_total [2];
  real sampled [2];
  real coarse_kt [2];
  real coarse_now = 0.0;

  // vin as the bench streams it
  localparam real STREAM_NS = 1.0;

  real     vin_last = 0.0, vin_slope = 0.0;
  realtime vin_time = 0.0;

  // RA output relaxing from ra_from towards ra_target since ra_moved
  real     ra_target = 0.0, ra_from = 0.0;
  realtime ra_moved = 0.0;

  // fine switches as the solver last saw them
  logic sampling [2];
  logic linked [2][16];

  // random numbers: xorshift64*, one stream for mismatch and one for noise
  longint unsigned mismatch_state, noise_state;

  // Icarus takes no ref arguments, so the stream is chosen by an index.
  function automatic real uniform(input int stream);
    longint unsigned x;
    x = stream == 0 ? mismatch_state : noise_state;
    x = x ^ (x >> 12);
    x = x ^ (x << 25);
    x = x ^ (x >> 27);
    if (stream == 0) mismatch_state = x;
    else             noise_state = x;
    x = x * 64'h2545F4914F6CDD1D;
    return (real'(x >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  // Box-Muller gives two values a draw; the second waits for the stream's next call.
  real spare [2];
  bit  has_spare [2];

  function automatic real gaussian(input int stream);
    real u1, u2, radius;
    if (has_spare[stream]) begin
      has_spare[stream] = 1'b0;
      return spare[stream];
    end
    u1 = uniform(stream);
    u2 = uniform(stream);
    radius = $sqrt(-2.0 * $ln(u1));
    spare[stream] = radius * $sin(6.283185307179586 * u2);
    has_spare[stream] = 1'b1;
    return radius * $cos(6.283185307179586 * u2);
  endfunction

  function automatic real noise(input real sigma);
    if (sigma <= 0.0) return 0.0;
    return sigma * gaussian(1);
  endfunction

  // parameter loading
  function automatic void set_scalar(input string name, input real value);
    if      (name == "ra_gain")       ra_gain = value;
    else if (name == "ra_offset")     ra_offset = value;
    else if (name == "ra_trim_step")  ra_trim_step = value;
    else if (name == "ra_tau_ns")     ra_tau_ns = value;
    else if (name == "ra_noise")      ra_noise = value;
    else if (name == "cmp_offset")    cmp_offset = value;
    else if (name == "cmp_trim_step") cmp_trim_step = value;
    else if (name == "cmp_noise")     cmp_noise = value;
    else if (name == "coarse_offset") coarse_offset = value;
    else if (name == "coarse_noise")  coarse_noise = value;
    else if (name == "temperature_k") temperature_k = value;
    else if (name == "vref_span")     vref_span = value;
    else if (name == "coarse_half")   coarse_half = value;
    else if (name == "coarse_sigma")  coarse_sigma = value;
    else if (name == "coarse_top")    coarse_top = value;
    else if (name == "boot_tau_ns")   boot_tau_ns = value;
    else if (name == "boot_k1")       boot_k1 = value;
    else if (name == "boot_k2")       boot_k2 = value;
    else if (name == "fine_unit")     fine_unit = value;
    else if (name == "fine_sigma")    fine_sigma = value;
    else if (name == "fine_top")      fine_top = value;
    else if (name == "fine_bottom")   fine_bottom = value;
    else if (name == "fine_q_vsw")    fine_q_vsw = value;
    else if (name == "fine_q_eq")     fine_q_eq = value;
    else if (name == "seed")          seed = int'(value);
    else $fatal(1, "adc_analog: unknown parameter %s", name);
  endfunction

  // Lines are "name value", "ra_curve in out", "coarse_error side half rel",
  // "fine_error side sub unit rel" or "fine_bottom_group side sub group farad".
  task automatic load_file(input string path);
    int    fd, count, i, j, k;
    string line, name;
    real   a, b;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "adc_analog: cannot open %s", path);
    while ($fgets(line, fd)) begin
      count = $sscanf(line, "%s", name);
      if (count < 1 || name.len() == 0 || name.substr(0, 0) == "#") continue;
      if (name == "ra_curve") begin
        if ($sscanf(line, "%s %f %f", name, a, b) != 3) $fatal(1, "adc_analog: bad line %s", line);
        ra_curve_in.push_back(a);
        ra_curve_out.push_back(b);
      end else if (name == "coarse_error") begin
        if ($sscanf(line, "%s %d %d %f", name, i, j, a) != 4 || i < 0 || i > 1 || j < 0 || j >= HALVES)
          $fatal(1, "adc_analog: bad line %s", line);
        coarse_error[i][j] = a;
      end else if (name == "fine_error") begin
        if ($sscanf(line, "%s %d %d %d %f", name, i, j, k, a) != 5 || i < 0 || i > 1 || j < 0 || j > 1 || k < 0 || k > 62)
          $fatal(1, "adc_analog: bad line %s", line);
        fine_error[i][j][k] = a;
      end else if (name == "fine_bottom_group") begin
        if ($sscanf(line, "%s %d %d %d %f", name, i, j, k, a) != 5 || i < 0 || i > 1 || j < 0 || j > 1 || k < 0 || k > 15)
          $fatal(1, "adc_analog: bad line %s", line);
        fine_bottom_group[i][j][k] = a;
      end else begin
        if ($sscanf(line, "%s %f", name, a) != 2) $fatal(1, "adc_analog: bad line %s", line);
        set_scalar(name, a);
      end
    end
    $fclose(fd);
  endtask

  task automatic load_plusargs();
    string names [25] = '{"ra_gain", "ra_offset", "ra_trim_step", "ra_tau_ns", "ra_noise",
                          "cmp_offset", "cmp_trim_step", "cmp_noise", "coarse_offset", "coarse_noise",
                          "temperature_k", "vref_span", "coarse_half", "coarse_sigma", "coarse_top",
                          "boot_tau_ns", "boot_k1", "boot_k2", "fine_unit", "fine_sigma",
                          "fine_top", "fine_bottom", "fine_q_vsw", "fine_q_eq", "seed"};
    real value;
    foreach (names[n])
      if ($value$plusargs({names[n], "=%f"}, value)) set_scalar(names[n], value);
  endtask

  // coarse unit to group: 0 = AUX, 1 = TEM, 2 = G2, 3 = G4, 4 = G8, 5 = G16
  function automatic int unit_group(input int unit);
    if (unit < 16) return 5;
    if (unit < 24) return 4;
    if (unit < 28) return 3;
    if (unit < 30) return 2;
    if (unit < 32) return 1;
    return 0;
  endfunction

  // mismatch draw and group sums
  task automatic build_arrays();
    int unit;
    mismatch_state = 64'h9E3779B97F4A7C15 ^ longint'(seed);
    noise_state    = 64'hD1B54A32D192ED03 ^ (longint'(seed) << 17);
    void'(uniform(0));
    void'(uniform(1));
    has_spare[0] = 1'b0;
    has_spare[1] = 1'b0;

    for (int s = 0; s < 2; s++) begin
      coarse_total[s] = coarse_top;
      for (int g = 0; g < 6; g++) begin
        coarse_a[s][g] = 0.0;
        coarse_b[s][g] = 0.0;
      end
      for (int h = 0; h < HALVES; h++) begin
        coarse_c[s][h] = coarse_half * (1.0 + coarse_sigma * gaussian(0) + coarse_error[s][h]);
        coarse_total[s] += coarse_c[s][h];
        if (h % 2 == 0) coarse_a[s][unit_group(h / 2)] += coarse_c[s][h];
        else            coarse_b[s][unit_group(h / 2)] += coarse_c[s][h];
      end
    end

    for (int s = 0; s < 2; s++)
      for (int a = 0; a < 2; a++) begin
        unit = 0;
        for (int g = 0; g < 16; g++) begin
          fc[s][a][g] = 0.0;
          for (int n = 0; n < unit_count[g]; n++) begin
            fc[s][a][g] += fine_unit * (1.0 + fine_sigma * gaussian(0) + fine_error[s][a][unit]);
            unit++;
          end
          fb[s][a][g] = fine_bottom_group[s][a][g] >= 0.0 ? fine_bottom_group[s][a][g]
                                                          : fine_bottom * unit_count[g];
          fv[s][a][g] = 0.0;
          qb[s][a][g] = 0.0;
          fresh[s][a][g] = 1'b0;
        end
      end
    ftop[0] = 0.0;
    ftop[1] = 0.0;
  endtask

  // bootstrap sampling
  // A bench that streams vin (updates at most 1 ns apart) gets its value at the sampling edge
  // extrapolated from the last two updates. A held vin has no slope, because a step from the
  // last level would otherwise be read as a ramp.
  always @(vin) begin
    if ($realtime > vin_time && $realtime - vin_time <= STREAM_NS)
      vin_slope = (vin - vin_last) / ($realtime - vin_time);
    else
      vin_slope = 0.0;
    vin_last = vin;
    vin_time = $realtime;
  end

  function automatic real side_sample(input real v, input real slope);
    real u;
    u = v - 0.6;
    return v - boot_tau_ns * (1.0 + boot_k1 * u + boot_k2 * u * u) * slope;
  endfunction

  always @(negedge tsw) begin
    real v, slope;
    slope = $realtime - vin_time <= STREAM_NS ? vin_slope : 0.0;
    v = vin_last + slope * ($realtime - vin_time);
    sampled[0] = side_sample(0.6 + v / 2.0, slope / 2.0) - 0.6;
    sampled[1] = side_sample(0.6 - v / 2.0, -slope / 2.0) - 0.6;
    if (temperature_k > 0.0)
      for (int s = 0; s < 2; s++)
        coarse_kt[s] = noise($sqrt(BOLTZMANN * temperature_k / coarse_total[s]));
    ra_update();
  end

  // coarse top plates
  // Group g of the p side has bits up[g]/dn[g]; the n side swaps them. In mid state half a
  // sits on vrefp and half b on vrefn; up puts both on vrefp, down both on vrefn. AUX holds
  // its mid state while the others sample, and its switches do not wait for rsw.
  function automatic real coarse_top_voltage(input int s);
    real q, r, va, vb;
    logic raise, lower;
    if (tsw) return 0.0;
    r = vref_span / 2.0;
    q = 0.0;
    for (int g = 0; g < 6; g++) begin
      raise = s == 0 ? up[g] : dn[g];
      lower = s == 0 ? dn[g] : up[g];
      if (!rsw && g != 0) begin va = sampled[s]; vb = sampled[s]; end
      else if (raise && !lower) begin va = r; vb = r; end
      else if (lower && !raise) begin va = -r; vb = -r; end
      else begin va = r; vb = -r; end
      if (g == 0) q += coarse_a[s][g] * (va - r) + coarse_b[s][g] * (vb + r);
      else        q += coarse_a[s][g] * (va - sampled[s]) + coarse_b[s][g] * (vb - sampled[s]);
    end
    return q / coarse_total[s] + coarse_kt[s];
  endfunction

  function automatic real coarse_difference();
    return coarse_top_voltage(0) - coarse_top_voltage(1);
  endfunction

  always @(posedge clk_cmp_coarse)
    cmp_coarse = pwr && coarse_now + coarse_offset + noise(coarse_noise) > 0.0;

  // residue amplifier
  function automatic real ra_transfer(input real x);
    int n, lo, hi, mid;
    n = ra_curve_in.size();
    if (n < 2) return ra_gain * x;
    if (x <= ra_curve_in[0])
      return ra_curve_out[0] + (x - ra_curve_in[0]) * (ra_curve_out[1] - ra_curve_out[0]) / (ra_curve_in[1] - ra_curve_in[0]);
    if (x >= ra_curve_in[n - 1])
      return ra_curve_out[n - 1] + (x - ra_curve_in[n - 1]) * (ra_curve_out[n - 1] - ra_curve_out[n - 2]) / (ra_curve_in[n - 1] - ra_curve_in[n - 2]);
    lo = 0;
    hi = n - 1;
    while (hi - lo > 1) begin
      mid = (lo + hi) / 2;
      if (ra_curve_in[mid] <= x) lo = mid;
      else hi = mid;
    end
    return ra_curve_out[lo] + (x - ra_curve_in[lo]) * (ra_curve_out[hi] - ra_curve_out[lo]) / (ra_curve_in[hi] - ra_curve_in[lo]);
  endfunction

  // The output relaxes towards its target with one time constant from the moment the
  // target last moved, which gives each residue phase its settling error.
  function automatic real ra_output();
    if (ra_tau_ns <= 0.0) return ra_target;
    return ra_target + (ra_from - ra_target) * $exp(-($realtime - ra_moved) / ra_tau_ns);
  endfunction

  task automatic ra_update();
    real target;
    coarse_now = coarse_difference();
    if (!pwr || ra_short) target = 0.0;
    else target = ra_transfer(coarse_now + ra_offset + (real'(ra_trim) - 16.0) * ra_trim_step);
    if (target != ra_target) begin
      ra_from   = (!pwr || ra_short) ? 0.0 : ra_output();
      ra_moved  = $realtime;
      ra_target = target;
    end
  endtask

  always @(tsw or rsw or up or dn or ra_trim or ra_short or pwr) ra_update();

  // fine array
  // A floating bottom keeps its charge qb, a floating top its charge. The solver sums every
  // group into a 2 x 2 system for the two tops (sys_a, sys_r): a driven group as a source, a
  // floating one as its series capacitance, a linked pair as one merged node. A link that
  // closes while the tops float only moves its own group's terms, so a fine step costs O(1).
  function automatic real bottom_voltage(input int s, input int b, input int g);
    real d;
    if (sampling[b]) return fv[s][b][g];
    if (linked[b][g]) begin
      d = fc[0][b][g] + fc[1][b][g] + fb[0][b][g] + fb[1][b][g];
      return (qb[0][b][g] + qb[1][b][g] + fc[0][b][g] * ftop[0] + fc[1][b][g] * ftop[1]) / d;
    end
    return (qb[s][b][g] + fc[s][b][g] * ftop[s]) / (fc[s][b][g] + fb[s][b][g]);
  endfunction

  function automatic real top_charge(input int s);
    real q;
    q = fine_top * ftop[s];
    for (int b = 0; b < 2; b++)
      for (int g = 0; g < 16; g++)
        q += fc[s][b][g] * (ftop[s] - bottom_voltage(s, b, g));
    return q;
  endfunction

  // a group's terms in the tops' system, added with sign +1 or taken out with -1
  task automatic group_terms(input int b, input int g, input real sign);
    real c0, c1, d, cs;
    if (sampling[b]) begin
      for (int s = 0; s < 2; s++) begin
        sys_a[s][s] += sign * fc[s][b][g];
        sys_r[s] += sign * fc[s][b][g] * fv[s][b][g];
      end
    end else if (linked[b][g]) begin
      c0 = fc[0][b][g];
      c1 = fc[1][b][g];
      d = c0 + c1 + fb[0][b][g] + fb[1][b][g];
      sys_a[0][0] += sign * (c0 - c0 * c0 / d);
      sys_a[1][1] += sign * (c1 - c1 * c1 / d);
      sys_a[0][1] -= sign * c0 * c1 / d;
      sys_a[1][0] -= sign * c0 * c1 / d;
      sys_r[0] += sign * c0 * (qb[0][b][g] + qb[1][b][g]) / d;
      sys_r[1] += sign * c1 * (qb[0][b][g] + qb[1][b][g]) / d;
    end else begin
      for (int s = 0; s < 2; s++) begin
        cs = fc[s][b][g] + fb[s][b][g];
        sys_a[s][s] += sign * fc[s][b][g] * fb[s][b][g] / cs;
        sys_r[s] += sign * fc[s][b][g] * qb[s][b][g] / cs;
      end
    end
  endtask

  task automatic tops_from_system();
    real den, t;
    if (eq) begin
      t = (sys_r[0] + sys_r[1]) / (sys_a[0][0] + sys_a[0][1] + sys_a[1][0] + sys_a[1][1]);
      ftop[0] = t;
      ftop[1] = t;
    end else begin
      den = sys_a[0][0] * sys_a[1][1] - sys_a[0][1] * sys_a[1][0];
      ftop[0] = (sys_r[0] * sys_a[1][1] - sys_a[0][1] * sys_r[1]) / den;
      ftop[1] = (sys_a[0][0] * sys_r[1] - sys_a[1][0] * sys_r[0]) / den;
    end
  endtask

  // the tops from their charges qt, every group summed afresh
  task automatic fine_solve(input real qt0, input real qt1);
    sys_a[0][0] = fine_top;
    sys_a[0][1] = 0.0;
    sys_a[1][0] = 0.0;
    sys_a[1][1] = fine_top;
    sys_r[0] = qt0;
    sys_r[1] = qt1;
    for (int b = 0; b < 2; b++)
      for (int g = 0; g < 16; g++) group_terms(b, g, 1.0);
    tops_from_system();
  endtask

  // A top-plate event: the vcm switches or the equaliser move, with a differential charge
  // injected as the switch opens, and the equaliser's own kT/C when it opens.
  task automatic top_event(input real inject, input bit reset_noise);
    real q0, q1, t;
    if (vsw) begin
      ftop[0] = 0.0;
      ftop[1] = 0.0;
      return;
    end
    q0 = top_charge(0) + inject / 2.0;
    q1 = top_charge(1) - inject / 2.0;
    if (reset_noise && temperature_k > 0.0) begin
      fine_solve(q0, q1);
      t = noise($sqrt(BOLTZMANN * temperature_k / (1.0 / sys_a[0][0] + 1.0 / sys_a[1][1])));
      q0 += t;
      q1 -= t;
    end
    fine_solve(q0, q1);
  endtask

  // A sub-array's bottoms take the RA output when it opens. Each group's own kT/C only acts
  // once its link closes (a floating group moves no top), so it is drawn then.
  task automatic fine_sample(input int b);
    real out, q0, q1;
    q0 = vsw ? 0.0 : top_charge(0);
    q1 = vsw ? 0.0 : top_charge(1);
    out = ra_output() + noise(ra_noise);
    for (int g = 0; g < 16; g++)
      for (int s = 0; s < 2; s++) begin
        fv[s][b][g] = s == 0 ? out / 2.0 : -out / 2.0;
        qb[s][b][g] = fc[s][b][g] * (fv[s][b][g] - ftop[s]) + fb[s][b][g] * fv[s][b][g];
        fresh[s][b][g] = 1'b1;
      end
    sampling[b] = 1'b0;
    if (!vsw) fine_solve(q0, q1);
  endtask

  task automatic fine_drive(input int b);
    real q0, q1;
    q0 = vsw ? 0.0 : top_charge(0);
    q1 = vsw ? 0.0 : top_charge(1);
    sampling[b] = 1'b1;
    if (!vsw) fine_solve(q0, q1);
  endtask

  always @(negedge su) fine_sample(0);
  always @(negedge sl) fine_sample(1);
  always @(posedge su) fine_drive(0);
  always @(posedge sl) fine_drive(1);

  always @(posedge vsw or posedge eq) top_event(0.0, 1'b0);
  always @(negedge vsw) top_event(fine_q_vsw, 1'b0);
  always @(negedge eq) top_event(fine_q_eq, 1'b1);

  // A released link leaves both bottoms at the merged voltage, each with its own charge.
  always @(conn_u or conn_l) begin
    logic now_linked;
    real v, q0, q1;
    bit full;
    full = vsw || eq;
    if (full && !vsw) begin
      q0 = top_charge(0);
      q1 = top_charge(1);
    end
    for (int b = 0; b < 2; b++)
      for (int g = 0; g < 16; g++) begin
        now_linked = b == 0 ? conn_u[g] : conn_l[g];
        if (now_linked == linked[b][g] || sampling[b]) begin
          linked[b][g] = now_linked;
          continue;
        end
        if (!full) group_terms(b, g, -1.0);
        if (now_linked && temperature_k > 0.0)
          for (int s = 0; s < 2; s++)
            if (fresh[s][b][g]) begin
              qb[s][b][g] += noise($sqrt(BOLTZMANN * temperature_k * (fc[s][b][g] + fb[s][b][g])));
              fresh[s][b][g] = 1'b0;
            end
        if (!now_linked) begin
          v = bottom_voltage(0, b, g);
          for (int s = 0; s < 2; s++)
            qb[s][b][g] = fc[s][b][g] * (v - ftop[s]) + fb[s][b][g] * v;
        end
        linked[b][g] = now_linked;
        if (!full) group_terms(b, g, 1.0);
      end
    if (!full) tops_from_system();
    else if (!vsw) fine_solve(q0, q1);
  end

  always @(posedge clk_cmp_fine)
    cmp_fine = pwr && (ftop[0] - ftop[1]) + cmp_offset + (real'(cmp_trim) - 256.0) * cmp_trim_step
               + noise(cmp_noise) > 0.0;

  // start-up
  initial begin
    string path;
    for (int s = 0; s < 2; s++) begin
      for (int h = 0; h < HALVES; h++) coarse_error[s][h] = 0.0;
      for (int b = 0; b < 2; b++) begin
        for (int u = 0; u < 63; u++) fine_error[s][b][u] = 0.0;
        for (int g = 0; g < 16; g++) fine_bottom_group[s][b][g] = -1.0;
      end
    end
    coarse_kt[0] = 0.0;
    coarse_kt[1] = 0.0;
    if ($value$plusargs("model_params=%s", path)) load_file(path);
    load_plusargs();
    build_arrays();
    sampled[0] = 0.0;
    sampled[1] = 0.0;
    sampling[0] = 1'b0;
    sampling[1] = 1'b0;
    for (int g = 0; g < 16; g++) begin
      linked[0][g] = 1'b0;
      linked[1][g] = 1'b0;
    end
    cmp_coarse = 1'b0;
    cmp_fine   = 1'b0;
  end

endmodule
