// Trim search on the model from power-up

`timescale 1ns / 1ps

module tine_search;

  logic power_good = 1'b0;
  logic rst_n;
  logic start = 1'b0;
  logic clk, amp_hi, pd_en, done;
  logic [4:0] trim;
  real amplitude, frequency, supply_current;
  real limit_s;

  tine_osc model (.*);
  tine_trim engine (.clk, .rst_n, .start, .amp_hi, .pd_en, .trim, .done);

  // Supply step, then the reset released and start tied high, as at power-up
  initial begin
    if (!$value$plusargs("limit_s=%f", limit_s)) limit_s = 20.0;
    rst_n = 1'b0;
    #1;
    power_good = 1'b1;
    #1us;
    rst_n = 1'b1;
    start = 1'b1;
    fork
      wait (done);
      #(limit_s * 1e9);
    join_any
    if (!done) $fatal(1, "search: done did not rise within %.1f s (amplitude %.3f mV)", limit_s, amplitude * 1e3);
    $display("search: done at %.3f s, code %0d, amplitude %.3f mV", $realtime * 1e-9, trim, amplitude * 1e3);
    $display("code = %0d", trim);
    $display("search_s = %.4f", $realtime * 1e-9);
    $display("predicted_mv = %.4f", model.balance_amplitude(trim) * 1e3);
    $display("untrimmed_mv = %.4f", model.balance_amplitude(16) * 1e3);
    $finish;
  end

endmodule
