// Failure count shared by the trim benches

`timescale 1ns / 1ps

package trim_checks;

    int failures = 0;

    function automatic void fail(input string name, input string what);
        failures++;
        $display("  %s: FAIL %s", name, what);
    endfunction

endpackage
