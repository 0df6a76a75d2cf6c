// Trim engine of tine_osc

`timescale 1ns / 1ps

module tine_trim (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       amp_hi,
    output logic       pd_en,
    output logic [4:0] trim,
    output logic       done
);

    // Waits in cycles of CLK (9.27 us), 1.215 s each. START_CYCLES covers the model's slowest
    // start-up from 3 mV to within 1 % of the balance (0.60 s) and the detector's wake time,
    // STEP_CYCLES five closed-loop envelope time constants of the slowest code (0.76 s) and the
    // wake time.
    localparam int START_CYCLES = 2 ** 17;
    localparam int STEP_CYCLES = 2 ** 17;
    localparam int SAMPLE_GAP = 2 ** 6;
    localparam int LONGEST_WAIT = START_CYCLES > STEP_CYCLES ? START_CYCLES : STEP_CYCLES;
    localparam int COUNT_BITS = $clog2(LONGEST_WAIT);
    localparam logic [4:0] RESET_CODE = 5'd16;

    typedef enum logic [1:0] {
        IDLE,
        SEARCH,
        DONE
    } state_t;

    state_t                state;
    logic [COUNT_BITS-1:0] count;
    logic [4:0]            trial;
    logic [1:0]            amp_sync;
    logic [1:0]            start_sync;
    logic                  start_last;
    logic                  first_sample;
    logic                  second_sample;
    logic                  start_edge;
    logic                  keep;

    // Synchronise the asynchronous inputs
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            amp_sync <= 2'b00;
            start_sync <= 2'b00;
            start_last <= 1'b0;
        end else begin
            amp_sync <= {amp_sync[0], amp_hi};
            start_sync <= {start_sync[0], start};
            start_last <= start_sync[1];
        end
    end

    // A start tied high reads as an edge after reset, because start_last resets to 0
    assign start_edge = start_sync[1] && !start_last;
    assign keep = (first_sample && second_sample) || (first_sample && amp_sync[1])
        || (second_sample && amp_sync[1]);

    // Search from the MSB
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            count <= '0;
            trial <= 5'b00000;
            first_sample <= 1'b0;
            second_sample <= 1'b0;
            trim <= RESET_CODE;
            pd_en <= 1'b0;
            done <= 1'b0;
        end else begin
            case (state)
                IDLE, DONE: begin
                    if (start_edge) begin
                        state <= SEARCH;
                        count <= COUNT_BITS'(START_CYCLES - 1);
                        trial <= 5'b10000;
                        trim <= 5'b10000;
                        pd_en <= 1'b1;
                        done <= 1'b0;
                    end
                end

                SEARCH: begin
                    count <= count - 1'b1;

                    // Take three samples SAMPLE_GAP apart at the end of each wait
                    if (count == COUNT_BITS'(2 * SAMPLE_GAP))
                        first_sample <= amp_sync[1];
                    if (count == COUNT_BITS'(SAMPLE_GAP))
                        second_sample <= amp_sync[1];

                    // Decide the trial bit on the majority and set the next one. AMP_HI high
                    // keeps the bit, because a higher code gives a lower amplitude.
                    if (count == '0) begin
                        trim <= (keep ? trim : trim & ~trial) | (trial >> 1);
                        trial <= trial >> 1;
                        count <= COUNT_BITS'(STEP_CYCLES - 1);
                        if (trial[0]) begin
                            state <= DONE;
                            pd_en <= 1'b0;
                            done <= 1'b1;
                        end
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
