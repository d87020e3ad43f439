// Amalock real-number model

`timescale 1ps/1fs
module amalock_model (input logic en, output logic [7:0] ph, output logic locked);

  localparam real PI = 3.14159265358979;
  localparam int EDGES = 64;

  // Parameters, defaults from the model bench run at tt in doc/model.rst
  real fin_hz = 1e+09;
  real band_code = 2.0;
  real free_hz = 9.92034e+08;
  real free_code = 2.0;
  real band_step_ratio = 0.0794;
  real ppf_pole1_hz = 7.01973e+08;
  real ppf_pole2_hz = 1.00255e+09;
  real ppf_pole3_hz = 1.4567e+09;
  real ppf_ac_hz = 1e+09;
  real ppf_lag_deg [4] = '{33.8257, 123.8234, 213.8263, 303.8231};
  real ppf_gain [4] = '{0.207241, 0.207242, 0.207244, 0.207245};
  real driver_delay_s = 3.9755e-10;
  real driver_duty_pct = 50.7097;
  real core_hz = 1e+09;
  real core_lag_deg = -54.0947;
  real core_deviation_deg [8] = '{1.3914, -1.4841, 1.4023, -1.6896, 1.7385, -1.4551, 1.6223, -1.5257};
  real core_duty_pct = 50.7097;
  real odd_delay_s = 1.16452e-10;
  real lock_hz = 6.96498e+07;
  real cross_ratio = 0.1667;
  real start_delay_s = 8.66899e-10;
  real inj_delay_s = 1.87201e-08;
  real start_deg = 0.0;
  real step_s = 10e-12;
  string source = "built-in defaults";

  // Derived state
  real free_now_hz;
  real odd_now_s;
  real injection_weight;
  real ideal_lag [4];
  real ideal_gain [4];
  real filter_lag [4];
  real filter_gain [4];
  real inject_deg [8];
  real strength [8];
  real pattern_deg [8];
  real filter_common;
  real coherence;
  real lock_now_hz;
  real target_deg [8];
  real lead_ss;
  real lead;
  real weight;
  real phase_prev [8];
  real rises [8][EDGES];
  int rise_count [8];
  real enable_time;
  real lock_time;
  bit running;
  int generation;

  // Input clock, rising zero crossings at n / fin
  logic clock_in;

  // Read parameters

  task automatic set_parameter(input reg [8*64-1:0] name, input real value);
    case (name)
      "fin_hz": fin_hz = value;
      "band_code": band_code = value;
      "free_hz": free_hz = value;
      "free_code": free_code = value;
      "band_step_ratio": band_step_ratio = value;
      "ppf_pole1_hz": ppf_pole1_hz = value;
      "ppf_pole2_hz": ppf_pole2_hz = value;
      "ppf_pole3_hz": ppf_pole3_hz = value;
      "ppf_ac_hz": ppf_ac_hz = value;
      "ppf_lag0_deg": ppf_lag_deg[0] = value;
      "ppf_lag90_deg": ppf_lag_deg[1] = value;
      "ppf_lag180_deg": ppf_lag_deg[2] = value;
      "ppf_lag270_deg": ppf_lag_deg[3] = value;
      "ppf_gain0": ppf_gain[0] = value;
      "ppf_gain90": ppf_gain[1] = value;
      "ppf_gain180": ppf_gain[2] = value;
      "ppf_gain270": ppf_gain[3] = value;
      "driver_delay_s": driver_delay_s = value;
      "driver_duty_pct": driver_duty_pct = value;
      "core_hz": core_hz = value;
      "core_lag_deg": core_lag_deg = value;
      "core_deviation0_deg": core_deviation_deg[0] = value;
      "core_deviation1_deg": core_deviation_deg[1] = value;
      "core_deviation2_deg": core_deviation_deg[2] = value;
      "core_deviation3_deg": core_deviation_deg[3] = value;
      "core_deviation4_deg": core_deviation_deg[4] = value;
      "core_deviation5_deg": core_deviation_deg[5] = value;
      "core_deviation6_deg": core_deviation_deg[6] = value;
      "core_deviation7_deg": core_deviation_deg[7] = value;
      "core_duty_pct": core_duty_pct = value;
      "odd_delay_s": odd_delay_s = value;
      "lock_hz": lock_hz = value;
      "cross_ratio": cross_ratio = value;
      "start_delay_s": start_delay_s = value;
      "inj_delay_s": inj_delay_s = value;
      "start_deg": start_deg = value;
      "step_s": step_s = value;
      default: $fatal(1, "amalock_model: unknown parameter '%0s'", name);
    endcase
    if (value != value || value > 1e30 || value < -1e30)
      $fatal(1, "amalock_model: parameter %0s is not a finite number", name);
  endtask

  task automatic read_parameters(input string path);
    int file;
    int fields;
    int line_number;
    string line;
    string name;
    reg [8*64-1:0] word;
    reg [8*64-1:0] extra;
    real value;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "amalock_model: cannot read %s", path);
    line_number = 0;
    while (!$feof(file)) begin
      line = "";
      if ($fgets(line, file) == 0) break;
      line_number++;
      word = 0;
      fields = $sscanf(line, "%s %f %s", word, value, extra);
      name = $sformatf("%0s", word);
      if (fields <= 0 || name.len() == 0 || name[0] == "#") continue;
      if (fields != 2)
        $fatal(1, "amalock_model: %s line %0d is not 'name value': %s", path, line_number, line);
      set_parameter(word, value);
    end
    $fclose(file);
    source = path;
  endtask

  task automatic read_plusargs();
    string path;
    real value;
    if ($value$plusargs("amalock_params=%s", path)) read_parameters(path);
    if ($value$plusargs("fin_hz=%f", value)) fin_hz = value;
    if ($value$plusargs("band_code=%f", value)) band_code = value;
    if ($value$plusargs("start_deg=%f", value)) start_deg = value;
    if (band_code < 0 || band_code > 7 || band_code != $floor(band_code))
      $fatal(1, "amalock_model: band code %0g is not 0 to 7", band_code);
    if (fin_hz <= 0 || free_hz <= 0 || lock_hz <= 0 || odd_delay_s <= 0 || step_s <= 0)
      $fatal(1, "amalock_model: fin, free_hz, lock_hz, odd_delay_s and step_s must be positive");
  endtask

  // Angles

  function automatic real wrap180(input real angle);
    return angle - 360.0 * $floor((angle + 180.0) / 360.0);
  endfunction

  function automatic real wrap360(input real angle);
    return angle - 360.0 * $floor(angle / 360.0);
  endfunction

  // Filter from its poles: an ideal stage passes the positive sequence with
  // (1 + f/fp) / (1 + j f/fp) and the negative one with (1 - f/fp) / (1 + j f/fp)

  task automatic ideal_filter(input real f);
    real poles [3];
    real positive_re, positive_im, negative_re, negative_im;
    real x, denominator, re, im, a, b, out_re, out_im;
    poles = '{ppf_pole1_hz, ppf_pole2_hz, ppf_pole3_hz};

    // Start from BP on I+ and Q+: positive (1+j)/2, negative (1-j)/2
    positive_re = 0.5; positive_im = 0.5;
    negative_re = 0.5; negative_im = -0.5;
    foreach (poles[s]) begin
      x = f / poles[s];
      denominator = 1.0 + x * x;
      re = (1.0 + x) / denominator;
      im = -(1.0 + x) * x / denominator;
      a = positive_re * re - positive_im * im;
      b = positive_re * im + positive_im * re;
      positive_re = a; positive_im = b;
      re = (1.0 - x) / denominator;
      im = -(1.0 - x) * x / denominator;
      a = negative_re * re - negative_im * im;
      b = negative_re * im + negative_im * re;
      negative_re = a; negative_im = b;
    end

    // Output k: positive sequence lags by 90k, negative leads by 90k
    for (int k = 0; k < 4; k++) begin
      out_re = positive_re * $cos(k * PI / 2) + positive_im * $sin(k * PI / 2)
             + negative_re * $cos(k * PI / 2) - negative_im * $sin(k * PI / 2);
      out_im = positive_im * $cos(k * PI / 2) - positive_re * $sin(k * PI / 2)
             + negative_im * $cos(k * PI / 2) + negative_re * $sin(k * PI / 2);
      ideal_lag[k] = wrap360(-$atan2(out_im, out_re) * 180.0 / PI);
      ideal_gain[k] = $sqrt(out_re * out_re + out_im * out_im);
    end
  endtask

  // Filter at fin: ideal poles plus the residual of the .ac run at ppf_ac_hz
  task automatic filter_at(input real f);
    real ac_lag [4], ac_gain [4];
    ideal_filter(ppf_ac_hz);
    for (int k = 0; k < 4; k++) begin
      ac_lag[k] = ideal_lag[k];
      ac_gain[k] = ideal_gain[k];
    end
    ideal_filter(f);
    for (int k = 0; k < 4; k++) begin
      filter_lag[k] = ideal_lag[k] + wrap180(ppf_lag_deg[k] - ac_lag[k]);
      filter_gain[k] = ideal_gain[k] * ppf_gain[k] / ac_gain[k];
    end
  endtask

  // Node pattern in lock. Every node takes the weighted mean of its ring driver's
  // phase plus that stage's lag beyond 45 degrees, its cross partner's, and on
  // the even nodes the injection's, and the eight equations are solved at once.

  task automatic solve_pattern(input real odd_excess);
    real matrix [8][9];
    real factor, swap;
    int pivot;
    for (int k = 0; k < 8; k++) begin
      for (int j = 0; j < 9; j++) matrix[k][j] = 0.0;
      matrix[k][k] = 1.0 + cross_ratio + strength[k];
      matrix[k][(k + 3) % 8] -= 1.0;
      matrix[k][(k + 4) % 8] -= cross_ratio;
      matrix[k][8] = ((k % 2) ? odd_excess : -odd_excess) + strength[k] * inject_deg[k];
    end

    // Gaussian elimination with partial pivoting
    for (int c = 0; c < 8; c++) begin
      pivot = c;
      for (int r = c + 1; r < 8; r++)
        if ($abs(matrix[r][c]) > $abs(matrix[pivot][c])) pivot = r;
      for (int j = 0; j < 9; j++) begin
        swap = matrix[c][j]; matrix[c][j] = matrix[pivot][j]; matrix[pivot][j] = swap;
      end
      if ($abs(matrix[c][c]) < 1e-12) $fatal(1, "amalock_model: ring pattern is singular (no injection)");
      for (int r = 0; r < 8; r++) begin
        if (r == c) continue;
        factor = matrix[r][c] / matrix[c][c];
        for (int j = c; j < 9; j++) matrix[r][j] -= factor * matrix[c][j];
      end
    end
    for (int k = 0; k < 8; k++) pattern_deg[k] = matrix[k][8] / matrix[k][k];
  endtask

  // Steady state at fin and the band code

  // Node pattern and filter lag at a frequency and code

  task automatic ring_pattern(input real f, input real code);
    real common_sin, common_cos, mean_gain, excess, capacitance_ratio;
    real pull_sin, pull_cos, pull_sum;
    int source_of [4];

    // Ring speed at this code: node capacitance C0 (1 + code r), delay in proportion
    capacitance_ratio = (1.0 + band_step_ratio * code) / (1.0 + band_step_ratio * free_code);
    free_now_hz = free_hz / capacitance_ratio;
    odd_now_s = odd_delay_s * capacitance_ratio;

    // Filter phases and their common part
    filter_at(f);
    common_sin = 0.0; common_cos = 0.0; mean_gain = 0.0;
    for (int k = 0; k < 4; k++) begin
      common_sin += $sin((filter_lag[k] - 90.0 * k) * PI / 180.0);
      common_cos += $cos((filter_lag[k] - 90.0 * k) * PI / 180.0);
      mean_gain += filter_gain[k] / 4.0;
    end
    filter_common = $atan2(common_sin, common_cos) * 180.0 / PI;

    // Injection strength of one node from the lock range, scaled by its drive
    injection_weight = PI / 2.0 * lock_hz / free_now_hz;

    // R0, R2, R4, R6 take Q180, Q270, Q0, Q90
    source_of = '{2, 3, 0, 1};
    for (int k = 0; k < 8; k++) begin
      if (k % 2 == 0) begin
        inject_deg[k] = wrap180(filter_lag[source_of[k / 2]] - 90.0 * source_of[k / 2] - filter_common);
        strength[k] = injection_weight * filter_gain[source_of[k / 2]] / mean_gain;
      end else begin
        inject_deg[k] = 0.0;
        strength[k] = 0.0;
      end
    end

    // Pull on the ring's running mode: injections that sit off the 45-degree
    // pattern cancel in part, and in full for two nodes turned by 180 degrees
    pull_sin = 0.0; pull_cos = 0.0; pull_sum = 0.0;
    for (int k = 0; k < 8; k += 2) begin
      pull_sin += strength[k] * $sin(inject_deg[k] * PI / 180.0);
      pull_cos += strength[k] * $cos(inject_deg[k] * PI / 180.0);
      pull_sum += strength[k];
    end
    coherence = $sqrt(pull_sin * pull_sin + pull_cos * pull_cos) / pull_sum;

    // Odd stages lag by their locked delay, the even ones take up the rest of the turn
    excess = 360.0 * f * odd_now_s - 45.0;
    solve_pattern(excess);
  endtask

  // Steady state at fin and the band code: the core run's deviations, moved by
  // the change of the node pattern from the core run's frequency and code

  task automatic steady_state();
    real run_pattern [8];
    real run_common, run_coherence, lead_core, duty_shift;

    ring_pattern(core_hz, free_code);
    for (int k = 0; k < 8; k++) run_pattern[k] = pattern_deg[k];
    run_common = filter_common;
    run_coherence = coherence;
    // Refuse a filter whose injections cancel in part: the core run could not have locked
    if (run_coherence < 0.5)
      $fatal(1, "amalock_model: the four injections cancel, coherence %.3f at %.4f GHz", run_coherence, core_hz * 1e-9);
    ring_pattern(fin_hz, band_code);
    lock_now_hz = lock_hz * coherence / run_coherence;
    for (int k = 0; k < 8; k++) pattern_deg[k] = core_deviation_deg[k] + pattern_deg[k] - run_pattern[k];

    // INJ duty above the core run's delays the injected rising edges, which follow
    // INJ's fall, and advances the odd ones, which follow INJ's rise
    duty_shift = (driver_duty_pct - core_duty_pct) / 100.0 * 180.0
               * injection_weight / (1.0 + cross_ratio + injection_weight);
    for (int k = 0; k < 8; k++) pattern_deg[k] += (k % 2) ? -duty_shift : duty_shift;

    // Adler: the ring leads its injection by asin(detuning / lock range)
    if ($abs(free_now_hz - fin_hz) < lock_now_hz) lead_ss = $asin((free_now_hz - fin_hz) / lock_now_hz);
    else lead_ss = 0.0;
    lead_core = $asin((free_hz - core_hz) / lock_hz);

    // Phase of each output behind the input with the ring leading by zero
    for (int k = 0; k < 8; k++)
      target_deg[k] = core_lag_deg + 45.0 * k + filter_common - run_common
                    + 360.0 * (fin_hz - core_hz) * driver_delay_s + lead_core * 180.0 / PI;
  endtask

  // Lock transient

  function automatic real lead_rate(input real lead_now, input bit injected);
    real rate;
    rate = 2.0 * PI * (free_now_hz - fin_hz);
    if (injected) rate -= 2.0 * PI * lock_now_hz * $sin(lead_now);
    return rate;
  endfunction

  function automatic real advance(input real lead_now, input bit injected, input real dt);
    real half;
    half = lead_now + 0.5 * dt * lead_rate(lead_now, injected);
    return lead_now + dt * lead_rate(half, injected);
  endfunction

  function automatic real pattern_weight(input real t);
    if (t <= enable_time + inj_delay_s) return 0.0;
    return 1.0 - $exp(-(t - enable_time - inj_delay_s) * 2.0 * PI * lock_now_hz);
  endfunction

  function automatic real output_lag(input int k, input real lead_now, input real w);
    return target_deg[k] + w * pattern_deg[k] - lead_now * 180.0 / PI;
  endfunction

  // Run the same equations ahead to find the last instant any output is more
  // than 5 degrees from its final phase
  function automatic real predict_lock(input real t_start, input real lead_start);
    real t, lead_now, last_off, limit, off;
    if ($abs(free_now_hz - fin_hz) >= lock_now_hz) return -1.0;
    t = t_start;
    lead_now = lead_start;
    last_off = t_start;
    limit = t_start + 4e-6;
    while (t < limit) begin
      for (int k = 0; k < 8; k++) begin
        off = wrap180(output_lag(k, lead_now, pattern_weight(t)) - output_lag(k, lead_ss, 1.0));
        if ($abs(off) > 5.0) last_off = t;
      end
      if (t > enable_time + inj_delay_s && t - last_off > 20.0 / lock_now_hz) return last_off;
      lead_now = advance(lead_now, t >= enable_time + inj_delay_s, step_s);
      t += step_s;
    end
    return -1.0;
  endfunction

  // Output edges

  function automatic real output_phase(input int k, input real t, input real lead_now);
    return fin_hz * t - output_lag(k, lead_now, pattern_weight(t)) / 360.0;
  endfunction

  task automatic record_rise(input int k, input real t);
    rises[k][rise_count[k] % EDGES] = t;
    rise_count[k]++;
  endtask

  initial begin
    read_plusargs();
    steady_state();
    ph = 8'hf0;
    locked = 1'b0;
    running = 0;
    generation = 0;
    foreach (rise_count[k]) rise_count[k] = 0;
    $display("amalock_model: parameters from %s", source);
    $display("amalock_model: fin %.6f GHz, code %0d, free-running %.4f GHz, lock range %.1f MHz, odd stage %.2f ps, injection coherence %.3f",
             fin_hz * 1e-9, int'(band_code), free_now_hz * 1e-9, lock_now_hz * 1e-6, odd_now_s * 1e12, coherence);
    if ($abs(free_now_hz - fin_hz) >= lock_now_hz)
      $display("amalock_model: detuning %.1f MHz exceeds the lock range, the ring will not lock",
               (free_now_hz - fin_hz) * 1e-6);
  end

  initial begin
    clock_in = 1'b0;
    forever #(0.5e12 / fin_hz) clock_in = ~clock_in;
  end

  // Enable: start the ring after the bias delay, drop everything when EN falls
  always @(en) begin
    generation++;
    if (en === 1'b1) begin
      enable_time = $realtime * 1e-12;
      fork
        start_ring(generation);
      join_none
    end else begin
      running = 0;
      locked = 1'b0;
      ph = 8'hf0;
    end
  end

  task automatic start_ring(input int ticket);
    real t, t_next, lead_next, phase_next, crossing, fraction, start;
    #(start_delay_s * 1e12);
    if (ticket != generation) return;
    running = 1;
    t = $realtime * 1e-12;

    // The ring leaves reset with PH0 rising, at start_deg of its cycle
    lead = (target_deg[0] - 360.0 * fin_hz * t + start_deg) * PI / 180.0;
    lead = wrap180(lead * 180.0 / PI) * PI / 180.0;
    for (int k = 0; k < 8; k++) phase_prev[k] = output_phase(k, t, lead);

    lock_time = predict_lock(t, lead);
    if (lock_time >= 0) begin
      fork
        raise_locked(ticket, lock_time);
      join_none
    end

    // Step the ring's phase lead and place each edge where its phase crosses a half cycle
    while (ticket == generation) begin
      t_next = t + step_s;
      lead_next = advance(lead, t >= enable_time + inj_delay_s, step_s);
      for (int k = 0; k < 8; k++) begin
        phase_next = output_phase(k, t_next, lead_next);
        if ($floor(2.0 * phase_next) > $floor(2.0 * phase_prev[k])) begin
          crossing = $floor(2.0 * phase_next) / 2.0;
          fraction = (crossing - phase_prev[k]) / (phase_next - phase_prev[k]);
          start = t + fraction * step_s;
          schedule_edge(k, crossing == $floor(crossing), (start - t) * 1e12, ticket);
          if (crossing == $floor(crossing)) record_rise(k, start);
        end
        phase_prev[k] = phase_next;
      end
      #(step_s * 1e12);
      t = t_next;
      lead = lead_next;
    end
  endtask

  task automatic schedule_edge(input int k, input bit level, input real delay_ps, input int ticket);
    fork
      begin
        #(delay_ps);
        if (ticket == generation) ph[k] = level;
      end
    join_none
  endtask

  task automatic raise_locked(input int ticket, input real at);
    #((at - $realtime * 1e-12) * 1e12);
    if (ticket == generation) locked = 1'b1;
  endtask

  // Report phases as the transistor phase bench does

  final begin
    real period, start, edge_time, cycle_phase, sum_sin, sum_cos, offset;
    real phases [8], deviations [8];
    real error, even, odd;
    int last, found, first;
    bit ok;
    period = 1.0 / fin_hz;
    last = int'($floor($realtime * 1e-12 * fin_hz)) - 1;
    ok = running;
    if (!ok) $display("amalock_model: ERROR the ring is not running at the end of the run");
    for (int k = 0; k < 8 && ok; k++) begin
      sum_sin = 0.0; sum_cos = 0.0;
      for (int n = last - 16; n < last; n++) begin
        start = n * period;
        found = 0;
        first = rise_count[k] > EDGES ? rise_count[k] - EDGES : 0;
        for (int i = first; i < rise_count[k]; i++) begin
          edge_time = rises[k][i % EDGES];
          if (edge_time >= start && !found) begin
            cycle_phase = 360.0 * (edge_time - start) / period;
            found = 1;
          end
        end
        if (!found || first > 0 && rises[k][first % EDGES] > start) begin
          $display("amalock_model: ERROR ph%0d has no rising edge after the input crossing at %.4f ns", k, start * 1e9);
          ok = 0;
          break;
        end
        sum_sin += $sin(cycle_phase * PI / 180.0);
        sum_cos += $cos(cycle_phase * PI / 180.0);
      end
      if (ok) phases[k] = wrap360($rtoi(wrap360($atan2(sum_sin, sum_cos) * 180.0 / PI) * 1000.0 + 0.5) / 1000.0);
    end
    if (ok) begin
      sum_sin = 0.0; sum_cos = 0.0;
      for (int k = 0; k < 8; k++) begin
        sum_sin += $sin((phases[k] - 45.0 * k) * PI / 180.0);
        sum_cos += $cos((phases[k] - 45.0 * k) * PI / 180.0);
      end
      offset = $atan2(sum_sin, sum_cos) * 180.0 / PI;
      error = 0.0; even = 0.0; odd = 0.0;
      for (int k = 0; k < 8; k++) begin
        deviations[k] = wrap180(phases[k] - 45.0 * k - offset);
        if ($abs(deviations[k]) > error) error = $abs(deviations[k]);
        if (k % 2 == 0) even += deviations[k] / 4.0;
        else odd += deviations[k] / 4.0;
      end
      for (int k = 0; k < 8; k++) $display("phase%0d_deg = %.4f", k, phases[k]);
      for (int k = 0; k < 8; k++) $display("deviation%0d_deg = %.4f", k, deviations[k]);
      $display("error_deg = %.4f", error);
      $display("split_deg = %.4f", even - odd);
      if (lock_time >= 0) $display("wake_ns = %.4f", (lock_time - enable_time) * 1e9);
      else $display("amalock_model: the ring did not lock");
      $display("locked = %0d", locked);
    end
  end

endmodule
