// Trim engine against a flag source

`timescale 1ns / 1ps

module trim_case
    import trim_checks::*;
#(
    parameter string NAME = "case",
    parameter int FLAG = 0,
    parameter int TARGET = 0,
    parameter int SEED = 1
) (
    input logic clk,
    input logic rst_n,
    input logic start,
    input logic check
);

    localparam int COMPARATOR = 0;
    localparam int STUCK_HIGH = 1;
    localparam int STUCK_LOW = 2;
    localparam int CHATTER = 3;

    // The flag follows the code after 50 us and reads inverted for 1 ms after PD_EN rises,
    // as the detector does while it wakes
    localparam realtime RESPONSE_NS = 50e3;
    localparam realtime WAKE_NS = 1e6;
    localparam realtime CHATTER_NS = 150e3;
    localparam realtime PERIOD_NS = 1e9 / 107.87e3;

    logic       amp_hi;
    logic       pd_en;
    logic [4:0] trim;
    logic       done;
    logic       above;
    logic       awake;
    logic       noise;
    int         seed;
    string      name;
    int         target;
    int         low_ok;
    int         high_ok;

    tine_trim engine (
        .clk(clk),
        .rst_n(rst_n),
        .start(start),
        .amp_hi(amp_hi),
        .pd_en(pd_en),
        .trim(trim),
        .done(done)
    );

    // Flag source
    initial begin
        above = 1'b0;
        awake = 1'b0;
        noise = 1'b0;
        seed = SEED;
        name = NAME;
        target = TARGET;
        low_ok = FLAG == STUCK_LOW ? 0 : FLAG == STUCK_HIGH ? 31
            : FLAG == CHATTER && TARGET > 0 ? TARGET - 1 : TARGET;
        high_ok = FLAG == STUCK_LOW ? 0 : FLAG == STUCK_HIGH ? 31 : TARGET;
    end

    always @(trim) begin
        if (FLAG == CHATTER)
            above <= #(RESPONSE_NS) (trim < target) || (trim == target && noise);
        else
            above <= #(RESPONSE_NS) (trim <= target);
    end

    // Draw a new chatter level now and then; at the trip code the flag follows it
    if (FLAG == CHATTER) begin : chatter_source
        always #(CHATTER_NS) begin
            noise = $random(seed) & 1;
            if (trim == target)
                above <= #(RESPONSE_NS) noise;
        end
    end

    always @(posedge pd_en) begin
        awake = 1'b0;
        #(WAKE_NS);
        awake = pd_en;
    end

    always @(negedge pd_en) awake = 1'b0;

    assign amp_hi = FLAG == STUCK_HIGH ? 1'b1
        : FLAG == STUCK_LOW ? 1'b0
        : pd_en && (awake ? above : !above);

    // Record each search
    realtime started_at;
    realtime done_at;
    int      searches;
    logic [4:0] code_at_done;
    logic    code_moved;

    initial begin
        started_at = 0;
        done_at = 0;
        searches = 0;
        code_moved = 1'b0;
        code_at_done = 5'd0;
    end

    always @(posedge pd_en) begin
        started_at = $realtime;
        searches = searches + 1;
    end

    always @(posedge done) begin
        done_at = $realtime;
        code_at_done = trim;
        code_moved = 1'b0;
    end

    always @(trim) if (done) code_moved = 1'b1;

    // Judge the last search
    always @(posedge check) begin
        real cycles;
        int expected_cycles;
        int failures_before;
        string verdict;

        failures_before = failures;

        expected_cycles = engine.START_CYCLES + 4 * engine.STEP_CYCLES;
        cycles = (done_at - started_at) / PERIOD_NS;
        if (done !== 1'b1)
            fail(name, "done is not asserted");
        if (pd_en !== 1'b0)
            fail(name, "PD_EN is still on");
        if (^trim === 1'bx || trim < low_ok || trim > high_ok)
            fail(name, $sformatf("picked code %0d, expected %0d to %0d", trim, low_ok, high_ok));
        if (code_moved)
            fail(name, $sformatf("code moved after done (%0d at done)", code_at_done));
        if (done === 1'b1 && (cycles < expected_cycles - 0.5 || cycles > expected_cycles + 0.5))
            fail(name, $sformatf("search took %.1f cycles, expected %0d", cycles, expected_cycles));
        verdict = ", ok";
        if (failures > failures_before)
            verdict = ", failed";
        if (low_ok == high_ok)
            $display("  %s: picked %0d, expected %0d, %.3f s, %0d searches%s", name, trim,
                low_ok, (done_at - started_at) * 1e-9, searches, verdict);
        else
            $display("  %s: picked %0d, %0d or %0d is right (chatter band), %.3f s, %0d searches%s",
                name, trim, low_ok, high_ok, (done_at - started_at) * 1e-9, searches, verdict);
    end

endmodule
