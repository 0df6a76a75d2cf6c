// Model benches: balance, trim step and start-up

`timescale 1ns / 1ps

module tine_bench;

  logic power_good = 1'b0;
  logic pd_en = 1'b0;
  logic [4:0] trim = 5'd16;
  logic clk, amp_hi;
  real amplitude, frequency, supply_current;

  tine_osc dut (.*);

  string mode;
  int code, step_code;
  real final_amp, extreme, previous, target, settle_s, record_s;
  int record_fd;
  string record_path;

  // Steady amplitude and envelope time constant at one code
  task automatic balance();
    real amp;
    amp = dut.balance_amplitude(code);
    if (amp <= 0.0) $fatal(1, "model: no balance at code %0d", code);
    $display("amp_mv = %.4f", amp * 1e3);
    $display("tau_env_ms = %.3f", dut.envelope_tau(code) * 1e3);
    $display("current_ua = %.4f", dut.regulator_current(amp, code) * 1e6);
    $display("slope_per_s = %.4f", dut.settled_slope(amp, code));
  endtask

  // Steady amplitude at every code
  task automatic every_code();
    for (int c = 0; c < 32; c++) $display("code_%0d = %.4f", c, dut.balance_amplitude(c) * 1e3);
  endtask

  // Amplitude after a trim step at the regulated point
  task automatic trim_step();
    real start_amp, end_amp, peak, overshoot;
    start_amp = dut.balance_amplitude(code);
    end_amp = dut.balance_amplitude(step_code);
    if (start_amp <= 0.0 || end_amp <= 0.0) $fatal(1, "model: no balance at code %0d or %0d", code, step_code);
    trim = code;
    power_good = 1'b1;
    #1ms;
    $display("model: settled at %.3f mV, code %0d", amplitude * 1e3, code);
    trim = step_code;
    peak = amplitude;
    repeat (int'(settle_s / 1e-3)) begin
      #1ms;
      if (end_amp < start_amp && amplitude < peak) peak = amplitude;
      if (end_amp > start_amp && amplitude > peak) peak = amplitude;
      if (record_fd) $fdisplay(record_fd, "%.6f,%.5f", $realtime * 1e-9, amplitude * 1e3);
    end
    if ($abs(amplitude / end_amp - 1.0) > 0.005)
      $fatal(1, "model: %.3f mV after the step, not settled at %.3f mV", amplitude * 1e3, end_amp * 1e3);
    overshoot = (end_amp - peak) / (end_amp - start_amp) * -100.0;
    if (overshoot < 0.0) overshoot = 0.0;
    $display("start_mv = %.4f", start_amp * 1e3);
    $display("final_mv = %.4f", end_amp * 1e3);
    $display("overshoot_pct = %.4f", overshoot);
  endtask

  // Start from the noise floor after the supply step
  task automatic startup();
    real steady, t90;
    steady = dut.balance_amplitude(code);
    if (steady <= 0.0) $fatal(1, "model: no balance at code %0d", code);
    trim = code;
    t90 = -1.0;
    power_good = 1'b1;
    repeat (int'(record_s / 1e-3)) begin
      #1ms;
      if (t90 < 0.0 && amplitude >= 0.9 * steady) t90 = $realtime * 1e-9;
      if (record_fd) $fdisplay(record_fd, "%.6f,%.5f", $realtime * 1e-9, amplitude * 1e3);
    end
    if (t90 < 0.0) $fatal(1, "model: %.3f mV after %.1f s, below 90 %% of %.3f mV", amplitude * 1e3, record_s, steady * 1e3);
    $display("steady_mv = %.4f", steady * 1e3);
    $display("t90_s = %.5f", t90);
  endtask

  initial begin
    if (!$value$plusargs("mode=%s", mode)) $fatal(1, "model: no +mode=balance|codes|step|startup");
    if (!$value$plusargs("code=%d", code)) code = 16;
    if (!$value$plusargs("step_code=%d", step_code)) step_code = code + 4;
    if (!$value$plusargs("settle_s=%f", settle_s)) settle_s = 1.0;
    if (!$value$plusargs("record_s=%f", record_s)) record_s = 4.0;
    record_fd = 0;
    if ($value$plusargs("record=%s", record_path)) begin
      record_fd = $fopen(record_path, "w");
      if (record_fd == 0) $fatal(1, "model: cannot write %s", record_path);
      $fdisplay(record_fd, "time_s,amp_mv");
    end
    #1;
    if (mode == "balance") balance();
    else if (mode == "step") trim_step();
    else if (mode == "startup") startup();
    else if (mode == "codes") every_code();
    else $fatal(1, "model: unknown mode %s", mode);
    if (record_fd) $fclose(record_fd);
    $finish;
  end

endmodule
