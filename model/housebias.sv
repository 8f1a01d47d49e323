module housebias_model (
  input  logic clk,
  input  logic spd1,
  input  logic spd0,
  input  real  vin,
  output real  vheld,
  output real  vfinal,
  output real  itail,
  output real  tsettle
);
  timeunit 1ns;
  timeprecision 1fs;

  localparam real PI = 3.14159265358979323846;
  localparam real BAND = 1e-3;
  localparam real READ_BEFORE_END_S = 1e-9;
  localparam int TABLE_SIZE = 4096;
  localparam int PARAMETER_COUNT = 12;

  // The step limit covers a 50 us held phase; the state reaches its fixed point long before.
  localparam int MAX_STEPS = 1 << 20;

  // A step of 50 ps keeps a 4096-sample record to seconds in vvp. The update is exact for the
  // linear part and for the pole while slewing; only Vid is held over a step, and t_settle moves
  // by under 1 ps from 1 ps steps.
  real step_s = 50e-12;

  // parameters
  string corner;
  real fclk_fit_hz, itail_fit_a, ugf_hz, pm_deg, beta, gain, cl_eff_f;
  real tau_fast_s, tau_mid_s, tau_slow_s, gap_s;
  real table_vout [0:TABLE_SIZE-1];
  real table_vid [0:TABLE_SIZE-1];
  real table_intercept [0:TABLE_SIZE-1];
  real table_slope [0:TABLE_SIZE-1];
  int table_rows;
  int cursor;

  // phase state
  real sample;
  real last_fall, last_rise;
  bit have_fall;
  real trace [];

  function automatic real number_of(input string text);
    real value;
    string extra;
    if ($sscanf(text, "%g %s", value, extra) != 1)
      $fatal(1, "housebias_model: not a number: '%s'", text);
    return value;
  endfunction

  function string parameter_name(input int index);
    case (index)
      0:  return "corner";
      1:  return "fclk_fit_hz";
      2:  return "itail_fit_a";
      3:  return "ugf_hz";
      4:  return "pm_deg";
      5:  return "beta";
      6:  return "gain";
      7:  return "cl_eff_f";
      8:  return "tau_fast_s";
      9:  return "tau_mid_s";
      10: return "tau_slow_s";
      default: return "gap_s";
    endcase
  endfunction

  task automatic read_parameters;
    string file, line, name, first, second, extra;
    int fd, i, fields, index;
    bit [PARAMETER_COUNT-1:0] seen;

    if (!$value$plusargs("params=%s", file)) $fatal(1, "housebias_model: no +params=FILE");
    fd = $fopen(file, "r");
    if (fd == 0) $fatal(1, "housebias_model: cannot read %s", file);

    seen = 0;
    table_rows = 0;
    while ($fgets(line, fd)) begin
      i = 0;
      while (i < line.len() && line[i] != "#") i++;
      line = line.substr(0, i - 1);
      fields = $sscanf(line, "%s %s %s %s", name, first, second, extra);

      if (fields > 0 && name == "transfer") begin
        if (fields != 3) $fatal(1, "housebias_model: transfer row needs VOUT VID: '%s'", line);
        if (table_rows == TABLE_SIZE) $fatal(1, "housebias_model: over %0d transfer rows", TABLE_SIZE);
        table_vout[table_rows] = number_of(first);
        table_vid[table_rows] = number_of(second);
        if (table_rows > 0 && table_vout[table_rows] <= table_vout[table_rows - 1])
          $fatal(1, "housebias_model: transfer VOUT not increasing at '%s'", line);
        table_rows++;
      end else if (fields > 0) begin
        if (fields != 2) $fatal(1, "housebias_model: expected 'name value': '%s'", line);
        index = -1;
        for (i = 0; i < PARAMETER_COUNT; i++) if (parameter_name(i) == name) index = i;
        if (index < 0) $fatal(1, "housebias_model: unknown parameter %s", name);
        if (seen[index]) $fatal(1, "housebias_model: %s given twice", name);
        seen[index] = 1'b1;
        case (index)
          0:  corner = first;
          1:  fclk_fit_hz = number_of(first);
          2:  itail_fit_a = number_of(first);
          3:  ugf_hz = number_of(first);
          4:  pm_deg = number_of(first);
          5:  beta = number_of(first);
          6:  gain = number_of(first);
          7:  cl_eff_f = number_of(first);
          8:  tau_fast_s = number_of(first);
          9:  tau_mid_s = number_of(first);
          10: tau_slow_s = number_of(first);
          11: gap_s = number_of(first);
        endcase
      end
    end
    $fclose(fd);

    for (i = 0; i < PARAMETER_COUNT; i++) if (!seen[i])
      $fatal(1, "housebias_model: %s missing from %s", parameter_name(i), file);
    if (table_rows < 2) $fatal(1, "housebias_model: fewer than two transfer rows in %s", file);
    if (fclk_fit_hz <= 0 || itail_fit_a <= 0 || ugf_hz <= 0 || beta <= 0 || cl_eff_f <= 0 ||
        tau_fast_s <= 0 || tau_mid_s <= 0 || tau_slow_s <= 0 || gap_s < 0 || pm_deg <= 0 || pm_deg >= 90)
      $fatal(1, "housebias_model: a parameter in %s is out of its physical range", file);

    for (i = 0; i < table_rows - 1; i++) begin
      table_slope[i] = (table_vid[i + 1] - table_vid[i]) / (table_vout[i + 1] - table_vout[i]) / beta;
      table_intercept[i] = table_vid[i] / beta - table_slope[i] * table_vout[i];
    end
  endtask

  // transfer Vid(Vout)/beta
  // Linear between rows and along the end rows beyond them. The cursor starts at the last row
  // used, since the output moves little between calls; the integration loop repeats this inline.
  function real referred_vid(input real v);
    while (cursor < table_rows - 2 && v > table_vout[cursor + 1]) cursor++;
    while (cursor > 0 && v < table_vout[cursor]) cursor--;
    return table_intercept[cursor] + table_slope[cursor] * v;
  endfunction

  function real error_at(input real v, input real vs);
    return gain * vs - v - referred_vid(v);
  endfunction

  // static output: secant on e = 0
  function real static_output(input real vs);
    real a, b, fa, fb, c;
    int iteration;
    a = 0.0;
    b = gain * vs;
    fa = error_at(a, vs);
    fb = error_at(b, vs);
    iteration = 0;
    while (iteration < 100 && fb != fa && (iteration == 0 || (b > a ? b - a : a - b) >= 1e-15)) begin
      c = b - fb * (b - a) / (fb - fa);
      a = b;
      fa = fb;
      b = c;
      fb = error_at(b, vs);
      iteration++;
    end
    return b;
  endfunction

  // linear step: d[x, v]/dt = [[0, -wk], [p2, -p2]] [x - u, v - u]
  // exp(A h) by Taylor series on A h / 2^s, then s squarings
  task automatic linear_step_matrix(input real wk, input real p2, input real h,
                                    output real f11, output real f12, output real f21, output real f22);
    real m11, m12, m21, m22, t11, t12, t21, t22, n11, n12, n21, n22;
    real norm;
    int squarings, term;

    norm = (wk + 2.0 * p2) * h;
    squarings = 0;
    while (norm > 0.25) begin
      norm = norm / 2.0;
      squarings++;
    end
    m11 = 0.0;
    m12 = -wk * h;
    m21 = p2 * h;
    m22 = -p2 * h;
    repeat (squarings) begin
      m11 = m11 / 2.0; m12 = m12 / 2.0; m21 = m21 / 2.0; m22 = m22 / 2.0;
    end

    f11 = 1.0; f12 = 0.0; f21 = 0.0; f22 = 1.0;
    t11 = 1.0; t12 = 0.0; t21 = 0.0; t22 = 1.0;
    for (term = 1; term <= 12; term++) begin
      n11 = (t11 * m11 + t12 * m21) / term;
      n12 = (t11 * m12 + t12 * m22) / term;
      n21 = (t21 * m11 + t22 * m21) / term;
      n22 = (t21 * m12 + t22 * m22) / term;
      t11 = n11; t12 = n12; t21 = n21; t22 = n22;
      f11 += t11; f12 += t12; f21 += t21; f22 += t22;
    end

    repeat (squarings) begin
      n11 = f11 * f11 + f12 * f21;
      n12 = f11 * f12 + f12 * f22;
      n21 = f21 * f11 + f22 * f21;
      n22 = f21 * f12 + f22 * f22;
      f11 = n11; f12 = n12; f21 = n21; f22 = n22;
    end
  endtask

  // amplify phase
  // Integrated in zero time at clk's rise, when the phase's length is known; the output starts
  // at 0 from phase 1's reset.
  task amplify(input real length);
    real read_time;

    vfinal = static_output(sample);
    read_time = length - gap_s - READ_BEFORE_END_S;
    if (read_time > 0.0) begin
      integrate(read_time);
    end else begin
      vheld = 0.0;
      tsettle = 0.0;
    end
  endtask

  task integrate(input real read_time);
    real wc, p2, wk, slew_rate, last_step;
    real f11, f12, f21, f22, e11, e12, e21, e22, pole, last_pole;
    real x, v, u, x_next, target, drive, ramp_lag, h, c11, c12, c21, c22, decay, level, tolerance;
    int steps, total, count, k;
    bit converged, capped;

    wc = 2.0 * PI * ugf_hz * itail / itail_fit_a;
    p2 = wc / $tan((90.0 - pm_deg) * PI / 180.0);
    wk = wc * $sqrt(1.0 + (wc / p2) ** 2);
    slew_rate = itail / cl_eff_f;

    capped = read_time / step_s > MAX_STEPS;
    if (capped) begin
      steps = MAX_STEPS;
      last_step = 0.0;
    end else begin
      steps = $floor(read_time / step_s);
      last_step = read_time - steps * step_s;
    end
    linear_step_matrix(wk, p2, step_s, f11, f12, f21, f22);
    linear_step_matrix(wk, p2, last_step, e11, e12, e21, e22);
    pole = $exp(-p2 * step_s);
    last_pole = $exp(-p2 * last_step);
    if (trace.size() < steps + 2) trace = new[steps + 2];

    x = 0.0;
    v = 0.0;
    trace[0] = 0.0;
    target = gain * sample;
    ramp_lag = slew_rate / p2;
    h = step_s; c11 = f11; c12 = f12; c21 = f21; c22 = f22; decay = pole;
    total = last_step > 0.0 ? steps + 1 : steps;
    count = total;
    converged = 0;
    for (k = 1; k <= total && !converged; k++) begin
      if (k > steps) begin
        h = last_step; c11 = e11; c12 = e12; c21 = e21; c22 = e22; decay = last_pole;
      end

      while (cursor < table_rows - 2 && v > table_vout[cursor + 1]) cursor++;
      while (cursor > 0 && v < table_vout[cursor]) cursor--;
      u = target - table_intercept[cursor] - table_slope[cursor] * v;
      drive = wk * (u - v);
      if (drive > slew_rate) begin
        x_next = x + slew_rate * h;
        v = x_next - ramp_lag + (v - x + ramp_lag) * decay;
      end else if (drive < -slew_rate) begin
        x_next = x - slew_rate * h;
        v = x_next + ramp_lag + (v - x - ramp_lag) * decay;
      end else begin
        x_next = u + c11 * (x - u) + c12 * (v - u);
        v = u + c21 * (x - u) + c22 * (v - u);
      end
      x = x_next;
      trace[k] = v;

      // Once the state sits on its fixed point to 1e-15 V the rest of the phase is flat.
      if ((x - v) * (x - v) < 1e-30 && (drive * h) * (drive * h) < 1e-30) begin
        converged = 1;
        count = k;
      end
    end
    if (capped && !converged)
      $fatal(1, "housebias_model: phase of %g s not settled within %0d steps", read_time, MAX_STEPS);
    vheld = v;

    // last exit from the band about vheld
    tolerance = BAND * (vheld < 0.0 ? -vheld : vheld);
    tsettle = 0.0;
    k = count - 1;
    while (k >= 0 && trace[k] <= vheld + tolerance && trace[k] >= vheld - tolerance) k--;
    if (k >= 0) begin
      level = trace[k] > vheld ? vheld + tolerance : vheld - tolerance;
      h = (k + 1 == count && !converged && last_step > 0.0) ? last_step : step_s;
      tsettle = k * step_s + h * (level - trace[k]) / (trace[k + 1] - trace[k]);
    end
  endtask

  // tail current
  // The target follows the clock's last period; it lags by the reference's filter, once a
  // period. The first phase takes its target from clk's high time at once.
  function real target_current(input real period);
    return itail_fit_a * (1.0 / period) / fclk_fit_hz;
  endfunction

  // reference's lag by speed code
  // Code 1 1 is taken as 20 MS/s, as in the reference; an unknown pin counts as low.
  function real reference_lag();
    if (spd1 === 1'b1) return tau_fast_s;
    if (spd0 === 1'b1) return tau_mid_s;
    return tau_slow_s;
  endfunction

  initial begin
    real step_ps;
    read_parameters();
    if ($value$plusargs("step_ps=%g", step_ps)) step_s = step_ps * 1e-12;
    cursor = 0;
    have_fall = 0;
    last_rise = 0.0;
    itail = itail_fit_a;
    vheld = 0.0;
    vfinal = 0.0;
    tsettle = 0.0;
  end

  always @(negedge clk) begin
    real now, period, target;
    now = $realtime * 1e-9;
    sample = vin;
    if (have_fall) begin
      period = now - last_fall;
      target = target_current(period);
      itail = target + (itail - target) * $exp(-period / reference_lag());
    end else if (now > last_rise) begin
      itail = target_current(2.0 * (now - last_rise));
    end
    last_fall = now;
    have_fall = 1;
  end

  always @(posedge clk) begin
    last_rise = $realtime * 1e-9;
    if (have_fall) amplify(last_rise - last_fall);
  end
endmodule
