// Trim engine on flag sources without the model

`timescale 1ns / 1ps

module tine_trim_codes_tb;
    import trim_checks::*;

    localparam realtime PERIOD_NS = 1e9 / 107.87e3;
    localparam int COMPARATOR = 0;
    localparam int STUCK_HIGH = 1;
    localparam int STUCK_LOW = 2;
    localparam int CHATTER = 3;

    logic clk;
    logic bank_clk;
    logic bank_running;
    logic rst_n;
    logic mid_rst_n;
    logic start_high;
    logic start_pulse;
    logic repeat_start;
    logic check_bank;
    logic check;

    initial begin
        clk = 1'b0;
        forever #(PERIOD_NS / 2) clk = !clk;
    end

    // Stop the bank's clock once it is judged, to save simulation time
    assign bank_clk = clk && bank_running;

    // Every code: even targets start on a level tied high, odd ones on a pulse
    for (genvar code = 0; code < 32; code++) begin : codes
        localparam bit PULSED = code % 2;

        trim_case #(.FLAG(COMPARATOR), .TARGET(code)) target (
            .clk(bank_clk),
            .rst_n(rst_n),
            .start(PULSED ? start_pulse : start_high),
            .check(check_bank)
        );

        initial begin
            if (PULSED)
                target.name = $sformatf("target %0d, start pulse", code);
            else
                target.name = $sformatf("target %0d, start high", code);
        end
    end

    trim_case #(.NAME("AMP_HI stuck high"), .FLAG(STUCK_HIGH)) stuck_high (
        .clk(bank_clk), .rst_n(rst_n), .start(start_high), .check(check_bank));

    trim_case #(.NAME("AMP_HI stuck low"), .FLAG(STUCK_LOW)) stuck_low (
        .clk(bank_clk), .rst_n(rst_n), .start(start_high), .check(check_bank));

    // Chattering flag at the trip code
    localparam logic [19:0] CHATTER_CODES = {5'd31, 5'd16, 5'd8, 5'd1};
    for (genvar index = 0; index < 4; index++) begin : chatter
        localparam int CODE = CHATTER_CODES[5*index +: 5];

        trim_case #(.FLAG(CHATTER), .TARGET(CODE), .SEED(index + 11)) target (
            .clk(bank_clk),
            .rst_n(rst_n),
            .start(start_high),
            .check(check_bank)
        );

        initial target.name = $sformatf("chatter at code %0d", CODE);
    end

    trim_case #(.NAME("reset in mid-search, target 21"), .FLAG(COMPARATOR), .TARGET(21)) mid_reset (
        .clk(clk), .rst_n(mid_rst_n), .start(start_high), .check(check));

    trim_case #(.NAME("new start after done, target 24"), .FLAG(COMPARATOR), .TARGET(11))
        repeated (.clk(clk), .rst_n(rst_n), .start(repeat_start), .check(check));

    task automatic expect_reset_values(input string when);
        if (mid_reset.pd_en !== 1'b0 || mid_reset.done !== 1'b0 || mid_reset.trim !== 5'd16)
            fail("reset in mid-search", $sformatf("%s: PD_EN %b, done %b, trim %b", when,
                mid_reset.pd_en, mid_reset.done, mid_reset.trim));
    endtask

    // Reset, then start every case
    initial begin
        int start_cycles;
        int step_cycles;
        int search_cycles;

        rst_n = 1'b0;
        mid_rst_n = 1'b0;
        start_high = 1'b1;
        start_pulse = 1'b0;
        repeat_start = 1'b0;
        check = 1'b0;
        check_bank = 1'b0;
        bank_running = 1'b1;
        start_cycles = codes[0].target.engine.START_CYCLES;
        step_cycles = codes[0].target.engine.STEP_CYCLES;
        search_cycles = start_cycles + 4 * step_cycles;
        $display("codes bench: START_CYCLES %0d, STEP_CYCLES %0d, one search %.3f s",
            start_cycles, step_cycles, search_cycles * PERIOD_NS * 1e-9);

        #(3.3 * PERIOD_NS);
        rst_n = 1'b1;
        mid_rst_n = 1'b1;

        // Pulse start for three cycles
        #(10.4 * PERIOD_NS);
        start_pulse = 1'b1;
        repeat_start = 1'b1;
        #(3 * PERIOD_NS);
        start_pulse = 1'b0;
        repeat_start = 1'b0;

        // Judge the bank after its search, then stop its clock
        fork
            begin
                #((search_cycles + 100) * PERIOD_NS);
                check_bank = 1'b1;
                @(negedge clk);
                bank_running = 1'b0;
            end
        join_none

        // Reset the mid_reset case between two clock edges in its third step
        #((start_cycles + step_cycles + step_cycles / 2 + 0.37) * PERIOD_NS);
        if (mid_reset.pd_en !== 1'b1 || mid_reset.trim !== 5'd20)
            fail("reset in mid-search", "the case was not in its third step when reset");
        $display("  reset in mid-search: reset at %.3f s with trim %0d", $realtime * 1e-9,
            mid_reset.trim);
        mid_rst_n = 1'b0;
        #1;
        expect_reset_values("1 ns after reset, before any clock edge");
        repeat (20) begin
            @(posedge clk);
            #1;
            expect_reset_values("while held in reset with the clock running");
        end
        #(0.4 * PERIOD_NS);
        mid_rst_n = 1'b1;

        // Start the repeated case again with a new target once it is done
        wait (repeated.done === 1'b1);
        $display("  new start after done: first search picked %0d", repeated.trim);
        if (repeated.trim !== 5'd11)
            fail("new start after done", "first search did not pick 11");
        repeated.target = 24;
        repeated.low_ok = 24;
        repeated.high_ok = 24;
        #(20.2 * PERIOD_NS);
        repeat_start = 1'b1;
        #(3 * PERIOD_NS);
        repeat_start = 1'b0;

        // Judge every case after its last search
        #((search_cycles + 100) * PERIOD_NS);
        check = 1'b1;
        #1;
        if (mid_reset.searches != 2)
            fail("reset in mid-search", $sformatf("%0d searches, expected 2",
                mid_reset.searches));
        if (repeated.searches != 2)
            fail("new start after done", $sformatf("%0d searches, expected 2",
                repeated.searches));
        $display("codes bench: %0d failed checks", failures);
        $finish;
    end

endmodule
