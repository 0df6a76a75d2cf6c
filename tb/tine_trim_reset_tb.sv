// Trim engine reset with CLK stopped

`timescale 1ns / 1ps

module tine_trim_reset_tb;

    localparam int OUTPUT_BITS = 7;

    logic       clk;
    logic       rst_n;
    logic       start;
    logic       amp_hi;
    logic       pd_en;
    logic [4:0] trim;
    logic       done;
    int         clock_edges;

    tine_trim engine (
        .clk(clk),
        .rst_n(rst_n),
        .start(start),
        .amp_hi(amp_hi),
        .pd_en(pd_en),
        .trim(trim),
        .done(done)
    );

    always @(posedge clk) clock_edges++;

    // Mark each output bit that is X or Z
    function automatic logic [OUTPUT_BITS-1:0] unknown_bits();
        logic [OUTPUT_BITS-1:0] outputs;
        logic [OUTPUT_BITS-1:0] unknown;

        outputs = {pd_en, done, trim};
        for (int index = 0; index < OUTPUT_BITS; index++)
            unknown[index] = outputs[index] === 1'bx || outputs[index] === 1'bz;
        return unknown;
    endfunction

    initial begin
        logic [OUTPUT_BITS-1:0] before_reset;
        logic [OUTPUT_BITS-1:0] unknown;

        clock_edges = 0;
        clk = 1'b0;
        rst_n = 1'b1;
        start = 1'b1;
        amp_hi = 1'b1;

        // Count unknowns before reset. None would mean that the test cannot see them.
        #100;
        before_reset = unknown_bits();
        $display("reset test: %0d of %0d output bits unknown before reset",
            $countones(before_reset), OUTPUT_BITS);

        // Assert reset with the clock held low
        rst_n = 1'b0;
        #100;
        unknown = unknown_bits();
        $display("reset test: in reset PD_EN %b, done %b, trim %b", pd_en, done, trim);

        // Release reset, still with no clock edge
        rst_n = 1'b1;
        #100;
        unknown |= unknown_bits();
        $display("reset test: after release PD_EN %b, done %b, trim %b, %0d clock edges", pd_en,
            done, trim, clock_edges);

        if (before_reset == '0 || clock_edges != 0) begin
            $display("reset test: the bench cannot see an unknown output or a clock edge came");
            $fatal(1);
        end
        $display("reset test: %0d unknown output bits", $countones(unknown));
        $finish;
    end

endmodule
