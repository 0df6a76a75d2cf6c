// tine_osc real-number model

`timescale 1ns / 1ps

module tine_osc (
    input  logic       power_good,
    input  logic [4:0] trim,
    input  logic       pd_en,
    output logic       clk,
    output logic       amp_hi,
    output real        amplitude,
    output real        frequency,
    output real        supply_current
);

  localparam real PI = 3.141592653589793;
  localparam real KEFF_BASE = 67.0;
  localparam real KEFF_UNITS = 30.0;
  localparam int CYCLES_PER_STEP = 16;

  // Parameters from the block simulations
  real lm_h, cm_f, rm_ohm;
  real c1_f, c2_f, c3_f, n_core, ut_v;
  real i_max_a, m_exp, keff_gain, tau_reg_s;
  real stair1_v, stair2_v, stair3_v, kappa1_per_v, kappa2_per_v, kappa3_per_v;
  real detector_known, trip_v, chatter_v, wake_s, det_supply_a;
  real clk_offset_v, clk_min_v, static_a, clk_load_f, vdd_v, noise_v;

  // State
  real core_current;
  real enabled_at;
  real start_v;
  bit  settled_start;
  logic [15:0] dither;

  // Read parameters
  function automatic bit set_parameter(input string name, input real value);
    if (name == "lm_h") lm_h = value;
    else if (name == "cm_f") cm_f = value;
    else if (name == "rm_ohm") rm_ohm = value;
    else if (name == "c1_f") c1_f = value;
    else if (name == "c2_f") c2_f = value;
    else if (name == "c3_f") c3_f = value;
    else if (name == "n_core") n_core = value;
    else if (name == "ut_v") ut_v = value;
    else if (name == "i_max_a") i_max_a = value;
    else if (name == "m_exp") m_exp = value;
    else if (name == "keff_gain") keff_gain = value;
    else if (name == "tau_reg_s") tau_reg_s = value;
    else if (name == "stair1_v") stair1_v = value;
    else if (name == "stair2_v") stair2_v = value;
    else if (name == "stair3_v") stair3_v = value;
    else if (name == "kappa1_per_v") kappa1_per_v = value;
    else if (name == "kappa2_per_v") kappa2_per_v = value;
    else if (name == "kappa3_per_v") kappa3_per_v = value;
    else if (name == "detector_known") detector_known = value;
    else if (name == "trip_v") trip_v = value;
    else if (name == "chatter_v") chatter_v = value;
    else if (name == "wake_s") wake_s = value;
    else if (name == "det_supply_a") det_supply_a = value;
    else if (name == "clk_offset_v") clk_offset_v = value;
    else if (name == "clk_min_v") clk_min_v = value;
    else if (name == "static_a") static_a = value;
    else if (name == "clk_load_f") clk_load_f = value;
    else if (name == "vdd_v") vdd_v = value;
    else if (name == "noise_v") noise_v = value;
    else return 1'b0;
    return 1'b1;
  endfunction

  function automatic void load_parameters();
    string path, line, name;
    int fd, count, found;
    real value;
    if (!$value$plusargs("tine_params=%s", path)) $fatal(1, "tine_osc: no +tine_params=FILE");
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "tine_osc: cannot open %s", path);
    found = 0;
    while ($fgets(line, fd)) begin
      if (line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
      count = $sscanf(line, "%s %f", name, value);
      if (count != 2) $fatal(1, "tine_osc: unreadable line in %s: %s", path, line);
      found++;
      if (!set_parameter(name, value)) $fatal(1, "tine_osc: unknown parameter %s in %s", name, path);
    end
    $fclose(fd);
    if (found != 29) $fatal(1, "tine_osc: %s holds %0d parameters, not 29", path, found);
  endfunction

  // Modified Bessel functions of orders 0 and 1
  function automatic real bessel_i0(input real x);
    real term, total;
    term = 1.0;
    total = 0.0;
    for (int k = 1; k <= 16; k++) begin
      total += term;
      term *= (x / 2.0) * (x / 2.0) / (k * k);
    end
    return total;
  endfunction

  function automatic real bessel_i1(input real x);
    real term, total;
    term = x / 2.0;
    total = 0.0;
    for (int k = 1; k <= 16; k++) begin
      total += term;
      term *= (x / 2.0) * (x / 2.0) / (k * (k + 1));
    end
    return total;
  endfunction

  // Trim DAC ratio
  function automatic real keff(input int code);
    return keff_gain * (KEFF_BASE - code) / KEFF_UNITS;
  endfunction

  // Sensor gain, interpolated between the measured stairs
  function automatic real sensor_gain(input real amp);
    if (amp <= stair1_v) return kappa1_per_v;
    if (amp <= stair2_v) return kappa1_per_v + (kappa2_per_v - kappa1_per_v) * (amp - stair1_v) / (stair2_v - stair1_v);
    if (amp <= stair3_v) return kappa2_per_v + (kappa3_per_v - kappa2_per_v) * (amp - stair2_v) / (stair3_v - stair2_v);
    return kappa3_per_v;
  endfunction

  // Regulator law: I = Imax*(1 - (I0(kappa*A)/Keff)^(1/m))
  function automatic real regulator_current(input real amp, input int code);
    real ratio;
    ratio = bessel_i0(sensor_gain(amp) * amp) / keff(code);
    if (ratio >= 1.0) return 0.0;
    return i_max_a * (1.0 - ratio ** (1.0 / m_exp));
  endfunction

  // Fundamental transconductance of the core in weak inversion
  function automatic real core_gm(input real amp, input real current);
    real x;
    x = amp / (n_core * ut_v);
    if (x < 1e-6) return current / (n_core * ut_v);
    return current / (n_core * ut_v) * 2.0 * bessel_i1(x) / (x * bessel_i0(x));
  endfunction

  // Pierce network: Rn = gm*C1*C2/(w^2*S^2 + C3^2*gm^2)
  function automatic real series_frequency();
    return 1.0 / (2.0 * PI * $sqrt(lm_h * cm_f));
  endfunction

  function automatic real pierce_rn(input real gm);
    real omega, s;
    omega = 2.0 * PI * series_frequency();
    s = c1_f * c2_f + c3_f * (c1_f + c2_f);
    return gm * c1_f * c2_f / (omega * omega * s * s + c3_f * c3_f * gm * gm);
  endfunction

  function automatic real pierce_reactance(input real gm);
    real omega, s;
    omega = 2.0 * PI * series_frequency();
    s = c1_f * c2_f + c3_f * (c1_f + c2_f);
    return -omega * ((c1_f + c2_f) * omega * omega * s + c3_f * gm * gm)
           / (omega ** 4 * s * s + omega * omega * c3_f * c3_f * gm * gm);
  endfunction

  // Envelope growth rate: dA/dt = (A/2Lm)*(Rn - Rm)
  function automatic real growth_rate(input real amp, input real current);
    return (pierce_rn(core_gm(amp, current)) - rm_ohm) / (2.0 * lm_h);
  endfunction

  // Steady amplitude: the first zero of the growth above the noise, where it turns negative
  function automatic real balance_amplitude(input int code);
    real low, high, middle;
    low = 0.0;
    for (int step = 1; step <= 600; step++) begin
      high = step * 0.5e-3;
      if (growth_rate(high, regulator_current(high, code)) < 0.0) break;
      low = high;
    end
    if (low == high || growth_rate(high, regulator_current(high, code)) >= 0.0) return 0.0;
    for (int k = 0; k < 40; k++) begin
      middle = (low + high) / 2.0;
      if (growth_rate(middle, regulator_current(middle, code)) > 0.0) low = middle;
      else high = middle;
    end
    return (low + high) / 2.0;
  endfunction

  // Closed-loop envelope time constant at the balance: the slower root of the linearised
  // envelope and regulator-pole equations
  function automatic real envelope_tau(input int code);
    real amp, current, da, di, a11, a12, a21, a22, trace, determinant, discriminant, slow;
    amp = balance_amplitude(code);
    if (amp <= 0.0) return 0.0;
    current = regulator_current(amp, code);
    da = amp * 1e-4;
    di = current * 1e-4;
    a11 = amp * (growth_rate(amp + da, current) - growth_rate(amp - da, current)) / (2.0 * da);
    a12 = amp * (growth_rate(amp, current + di) - growth_rate(amp, current - di)) / (2.0 * di);
    a21 = (regulator_current(amp + da, code) - regulator_current(amp - da, code)) / (2.0 * da) / tau_reg_s;
    a22 = -1.0 / tau_reg_s;
    trace = a11 + a22;
    determinant = a11 * a22 - a12 * a21;
    discriminant = trace * trace / 4.0 - determinant;
    if (discriminant < 0.0) slow = trace / 2.0;
    else slow = trace / 2.0 + $sqrt(discriminant);
    if (slow >= 0.0) return 0.0;
    return -1.0 / slow;
  endfunction

  // Growth against ln A with the regulator settled at each amplitude
  function automatic real settled_slope(input real amp, input int code);
    real da;
    da = amp * 1e-3;
    return amp * (growth_rate(amp + da, regulator_current(amp + da, code))
                  - growth_rate(amp - da, regulator_current(amp - da, code))) / (2.0 * da);
  endfunction

  // Clock duty at an amplitude, from the comparator's offset
  function automatic real clock_duty(input real amp);
    real ratio;
    ratio = clk_offset_v / amp;
    if (ratio > 1.0) ratio = 1.0;
    if (ratio < -1.0) ratio = -1.0;
    return 0.5 + $asin(ratio) / PI;
  endfunction

  function automatic real oscillation_frequency(input real amp, input real current);
    real fs;
    fs = series_frequency();
    return fs * (1.0 - pierce_reactance(core_gm(amp, current)) / (2.0 * 2.0 * PI * fs * lm_h));
  endfunction

  initial begin
    load_parameters();
    if (!$value$plusargs("tine_start=%f", start_v)) start_v = 0.0;
    settled_start = $test$plusargs("tine_settled");
    clk = 1'b0;
    amp_hi = 1'b0;
    amplitude = 0.0;
    core_current = 0.0;
    frequency = 0.0;
    supply_current = 0.0;
    enabled_at = 0.0;
    dither = 16'hace1;
  end

  always @(posedge pd_en) begin
    if (detector_known == 0.0) $fatal(1, "tine_osc: PD_EN rose, but the detector's parameters were not simulated");
    enabled_at = $realtime;
  end

  // Detector flag: wrong for the wake time after the enable, and flickering within the hold's
  // ripple of the trip amplitude
  function automatic logic detector_flag();
    logic above;
    if (!pd_en) return 1'b0;
    above = amplitude > trip_v;
    if (amplitude > trip_v - chatter_v && amplitude < trip_v + chatter_v) above = dither[0];
    if (($realtime - enabled_at) * 1e-9 < wake_s) return !above;
    return above;
  endfunction

  // Envelope, regulator pole and clock, one step every few cycles
  always begin
    real period, step_s, duty, target;
    int code;
    if (!power_good) begin
      clk = 1'b0;
      amp_hi = 1'b0;
      amplitude = 0.0;
      core_current = 0.0;
      frequency = 0.0;
      supply_current = 0.0;
      @(posedge power_good);
      code = trim;
      if (settled_start) begin
        amplitude = balance_amplitude(code);
        core_current = regulator_current(amplitude, code);
      end else begin
        amplitude = start_v > 0.0 ? start_v : noise_v;
        core_current = 0.0;
      end
    end

    code = trim;
    frequency = oscillation_frequency(amplitude, core_current);
    period = 1.0 / frequency;
    step_s = CYCLES_PER_STEP * period;
    target = regulator_current(amplitude, code);
    amplitude = amplitude * $exp(growth_rate(amplitude, core_current) * step_s);
    core_current = target + (core_current - target) * $exp(-step_s / tau_reg_s);
    duty = clock_duty(amplitude);
    supply_current = static_a + core_current + (pd_en ? det_supply_a : 0.0)
                     + (amplitude >= clk_min_v ? clk_load_f * vdd_v * vdd_v * frequency : 0.0);

    // Clock edges, or none while the gate is below the comparator's reach
    for (int cycle = 0; cycle < CYCLES_PER_STEP && power_good; cycle++) begin
      dither = {dither[14:0], dither[15] ^ dither[13] ^ dither[12] ^ dither[10]};
      amp_hi = detector_flag();
      if (amplitude >= clk_min_v) begin
        clk = 1'b1;
        #(duty * period * 1e9);
        clk = 1'b0;
        #((1.0 - duty) * period * 1e9);
      end else begin
        clk = 1'b0;
        #(period * 1e9);
      end
    end
  end

endmodule
