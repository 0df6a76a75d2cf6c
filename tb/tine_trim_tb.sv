// Trim engine around the model of tine_osc

`timescale 1ns / 1ps

module tine_trim_tb;
    import trim_checks::*;

    localparam int CODES = 32;
    localparam int RESET_CODE = 16;
    localparam real SETTLED = 0.01;

    // power_good is 0 from the start, because the model's loop spins in zero time on an X
    logic       power_good = 1'b0;
    logic       rst_n;
    logic       start;
    logic       clk;
    logic       amp_hi;
    logic       pd_en;
    logic [4:0] trim;
    logic       done;
    real        amplitude;
    real        frequency;
    real        supply_current;

    tine_osc osc (
        .power_good(power_good),
        .trim(trim),
        .pd_en(pd_en),
        .clk(clk),
        .amp_hi(amp_hi),
        .amplitude(amplitude),
        .frequency(frequency),
        .supply_current(supply_current)
    );

    tine_trim engine (
        .clk(clk),
        .rst_n(rst_n),
        .start(start),
        .amp_hi(amp_hi),
        .pd_en(pd_en),
        .trim(trim),
        .done(done)
    );

    string name;
    real   balance[CODES];
    real   reset_balance;
    real   powered_at;
    real   enabled_at;
    real   outside_at;
    real   decided_at;
    logic  in_start_wait;
    real   slowest_frequency;

    // Follow the start-up at the reset code until the first decision
    always @(amplitude) begin
        if (in_start_wait && (amplitude > reset_balance * (1 + SETTLED)
                || amplitude < reset_balance * (1 - SETTLED)))
            outside_at = $realtime;
    end

    always @(posedge pd_en) begin
        if (enabled_at == 0)
            enabled_at = $realtime;
    end

    // Note the slowest clock at each decision
    always @(engine.trial) begin
        if (frequency > 0 && frequency < slowest_frequency)
            slowest_frequency = frequency;
    end

    initial begin
        real trip;
        real band;
        real wake;
        real slowest_tau;
        real tau;
        real settle;
        real start_wait;
        real step_wait;
        real timeout;
        int  slowest_code;
        int  low_ok;
        int  high_ok;
        int  expected;

        if (!$value$plusargs("tine_case=%s", name))
            name = "model";
        rst_n = 1'b0;
        start = 1'b1;
        in_start_wait = 1'b0;
        outside_at = 0;
        enabled_at = 0;
        decided_at = 0;
        slowest_frequency = 1e9;

        // Codes that the search may pick: the largest code above the trip amplitude, or its
        // neighbour where both lie within the detector's chatter band. Wait 1 ns for the model
        // to read its parameters.
        #1;
        trip = osc.trip_v;
        band = osc.chatter_v;
        wake = osc.wake_s;
        for (int code = 0; code < CODES; code++)
            balance[code] = osc.balance_amplitude(code);
        reset_balance = balance[RESET_CODE];
        expected = 0;
        for (int code = 0; code < CODES; code++)
            if (balance[code] > trip)
                expected = code;
        low_ok = expected;
        high_ok = expected;
        for (int code = 0; code < CODES; code++) begin
            if (balance[code] > trip - band
                    && (code == CODES - 1 || balance[code + 1] < trip + band)) begin
                if (code < low_ok)
                    low_ok = code;
                if (code > high_ok)
                    high_ok = code;
            end
        end
        $display("%s: trip %.2f mV, chatter band %.2f mV, wake %.3f ms", name, trip * 1e3,
            band * 1e3, wake * 1e3);
        $display("%s: balance %.2f mV at code %0d, %.2f mV at code %0d", name,
            balance[expected] * 1e3, expected,
            expected < CODES - 1 ? balance[expected + 1] * 1e3 : 0.0, expected + 1);

        // Slowest envelope over the codes
        slowest_tau = 0;
        slowest_code = 0;
        for (int code = 0; code < CODES; code++) begin
            tau = osc.envelope_tau(code);
            if (tau > slowest_tau) begin
                slowest_tau = tau;
                slowest_code = code;
            end
        end

        // Power up with start tied high; the engine counts from the first edge of CLK
        #1000;
        rst_n = 1'b1;
        #1000;
        power_good = 1'b1;
        powered_at = $realtime;
        in_start_wait = 1'b1;
        $display("%s: power good at %.3f ms, start tied high", name, powered_at * 1e-6);

        timeout = (engine.START_CYCLES + 5 * engine.STEP_CYCLES) * 1e9 / 100e3 + 2e9;
        fork
            begin
                @(engine.trial);
                @(engine.trial);
                decided_at = $realtime;
                in_start_wait = 1'b0;
            end
            #(timeout);
        join_any
        if (decided_at == 0)
            fail(name, "no first decision");

        fork
            wait (done === 1'b1);
            #(timeout);
        join_any
        disable fork;
        #(100e3);

        // Settling of the start-up and of each step against the engine's waits. The start wait
        // counts from the first edges of CLK, when PD_EN rises.
        settle = (outside_at - enabled_at) * 1e-9;
        start_wait = engine.START_CYCLES / slowest_frequency;
        step_wait = (engine.STEP_CYCLES - 2 * engine.SAMPLE_GAP - 2) / slowest_frequency;
        $display("%s: PD_EN at %.3f ms, start-up to 1 %% at code %0d %.3f s later", name,
            (enabled_at - powered_at) * 1e-6, RESET_CODE, settle);
        $display("%s: start wait %.3f s at %.0f Hz", name, start_wait, slowest_frequency);
        $display("%s: slowest envelope %.1f ms at code %0d, first sample %.3f s after each step",
            name, slowest_tau * 1e3, slowest_code, step_wait);
        if (settle + wake > start_wait)
            fail(name, $sformatf("start-up %.3f s and wake %.3f ms exceed the start wait",
                settle, wake * 1e3));
        if (5 * slowest_tau + wake > step_wait)
            fail(name, $sformatf("five envelope time constants %.3f s and wake exceed the step",
                5 * slowest_tau));

        // Search result
        if (done !== 1'b1)
            fail(name, "done is not asserted");
        if (pd_en !== 1'b0)
            fail(name, "PD_EN is still on after done");
        if (^trim === 1'bx || trim < low_ok || trim > high_ok)
            fail(name, $sformatf("picked code %0d, expected %0d to %0d", trim, low_ok, high_ok));
        if (low_ok == high_ok)
            $display("%s: picked %0d, expected %0d", name, trim, expected);
        else
            $display("%s: picked %0d, %0d to %0d are right (chatter band)", name, trim, low_ok,
                high_ok);
        $display("%s: %0d failed checks", name, failures);
        $finish;
    end

endmodule
