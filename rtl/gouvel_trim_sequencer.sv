// Cc trim search. With TRIM asserted the loop is open and the TIA integrates on Cf, PAT drives the
// seven DAC units with a square wave of 2*HALF_PERIOD clocks whose first half is half as long, so that
// a DAC left at its mid code starts the element's motional current at its own phase, and TRIM_RESET
// empties Cf before each bit, released at a fixed PAT phase while E floats. After SETTLE_PERIODS
// periods the sequencer reads the quantizer code at the end of each high half and of the low half
// after it, sums each over PERIODS_PER_BIT periods, and keeps the bit under test unless the low sum
// exceeds the high sum or every read sat at code 0, from the MSB down. It then backs off one LSB,
// saturating at zero, so that Cc stays below Cp.
`timescale 1ns / 1ps

module gouvel_trim_sequencer #(
    parameter int BITS = 6,
    parameter int HALF_PERIOD = 4,
    parameter int PERIODS_PER_BIT = 2,
    parameter int PREROLL_PERIODS = 4,
    // PAT phase, in clocks from its rising edge, at which Cf is released: the end of the low half,
    // so that N has settled through the short before the TIA integrates on Cf
    parameter int RELEASE_PHASE = 7,
    // periods after the release that are not read: the TIA, in a loop of about 1/50 feedback,
    // settles from the release over several clocks, and the VGA takes its level meanwhile
    parameter int SETTLE_PERIODS = 1,
    // clocks from the comparators' decision to a valid thermometer code at the input, 1 or more
    parameter int LATENCY = 1
) (
    input  logic            clock,
    input  logic            reset_n,
    input  logic            start,
    input  logic [6:0]      thermometer,
    output logic            trim,
    output logic            trim_reset,
    // the VGA's offset correction: through each short and the settle periods after it
    output logic            trim_zero,
    output logic            pattern,
    output logic [BITS-1:0] code,
    output logic            done
);

    localparam int PERIOD = 2 * HALF_PERIOD;
    localparam int PHASE_BITS = $clog2(PERIOD);
    // the level register at the input adds one clock to LATENCY
    localparam int HIGH_READ = (HALF_PERIOD + LATENCY) % PERIOD;
    localparam int LOW_READ = LATENCY % PERIOD;
    localparam int COUNT_BITS = $clog2(PREROLL_PERIODS + SETTLE_PERIODS + PERIODS_PER_BIT + 1) + 1;
    localparam int SUM_BITS = $clog2(7 * PERIODS_PER_BIT + 1);
    localparam int INDEX_BITS = $clog2(BITS);

    typedef enum logic [1:0] {IDLE, EMPTY, MEASURE, DECIDE} state_t;

    state_t                state;
    logic                  start_last;
    logic [PHASE_BITS-1:0] phase;
    logic [COUNT_BITS-1:0] periods;
    logic [INDEX_BITS-1:0] bit_index;
    logic [BITS-1:0]       kept;
    logic [3:0]            count;
    logic [3:0]            level;
    logic                  high_seen;
    logic [SUM_BITS-1:0]   high_sum;
    logic [SUM_BITS-1:0]   low_sum;
    logic                  first_bit;
    logic                  keep;
    logic [COUNT_BITS-1:0] settled;
    logic [BITS-1:0]       decided;
    logic [BITS-1:0]       trial;
    logic [BITS-1:0]       code_less;
    logic [BITS-1:0]       kept_less;

    // quantizer level: ones in the thermometer code
    always_comb begin
        count = 4'd0;
        for (int k = 0; k < 7; k++)
            count = count + {3'd0, thermometer[k]};
    end

    assign pattern = (state != IDLE) && (phase < PHASE_BITS'(HALF_PERIOD));
    assign trim = (state != IDLE);
    assign trim_reset = (state == EMPTY);
    assign trim_zero = (state == EMPTY) || (state == MEASURE && settled < COUNT_BITS'(SETTLE_PERIODS));
    assign first_bit = (bit_index == INDEX_BITS'(BITS - 1));

    // A zero difference keeps the bit, except when every read of the bit sat at code 0: far above
    // the crossing the TIA output leaves the quantizer's range downwards in both halves.
    assign keep = (high_sum >= low_sum) && (high_sum != '0);
    assign decided = keep ? code : kept;

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            state <= IDLE;
            start_last <= 1'b0;
            phase <= '0;
            periods <= '0;
            settled <= '0;
            bit_index <= '0;
            kept <= '0;
            code <= '0;
            level <= '0;
            trial <= '0;
            code_less <= '0;
            kept_less <= '0;
            high_seen <= 1'b0;
            high_sum <= '0;
            low_sum <= '0;
            done <= 1'b0;
        end else begin
            start_last <= start;
            level <= count;

            // Candidates for the next code, ready long before a decision: code and kept hold still
            // through the reads. The back-off saturates at zero.
            trial <= BITS'(1) << (bit_index - 1'b1);
            code_less <= (code == '0) ? '0 : code - 1'b1;
            kept_less <= (kept == '0) ? '0 : kept - 1'b1;

            phase <= (state == IDLE || phase == PHASE_BITS'(PERIOD - 1)) ? '0 : phase + 1'b1;
            // the first high half is half as long
            if (state == IDLE && start && !start_last)
                phase <= PHASE_BITS'(HALF_PERIOD / 2);

            case (state)
                IDLE: begin
                    if (start && !start_last) begin
                        state <= EMPTY;
                        periods <= '0;
                        bit_index <= INDEX_BITS'(BITS - 1);
                        kept <= '0;
                        code <= BITS'(1) << (BITS - 1);
                        done <= 1'b0;
                    end
                end

                // Cf shorted; the first bit waits out the pre-roll
                EMPTY: begin
                    if (phase == PHASE_BITS'(PERIOD - 1))
                        periods <= periods + 1'b1;
                    if (phase == PHASE_BITS'(RELEASE_PHASE - 1) && (!first_bit || periods >= COUNT_BITS'(PREROLL_PERIODS))) begin
                        state <= MEASURE;
                        periods <= '0;
                        settled <= '0;
                        high_seen <= 1'b0;
                        high_sum <= '0;
                        low_sum <= '0;
                    end
                end

                // end of a high half, then end of the low half after it, once settled
                MEASURE: begin
                    if (phase == PHASE_BITS'(RELEASE_PHASE - 1) && settled < COUNT_BITS'(SETTLE_PERIODS))
                        settled <= settled + 1'b1;
                    if (phase == PHASE_BITS'(HIGH_READ)) begin
                        if (periods >= COUNT_BITS'(SETTLE_PERIODS))
                            high_sum <= high_sum + SUM_BITS'(level);
                        high_seen <= 1'b1;
                    end
                    if (phase == PHASE_BITS'(LOW_READ) && high_seen) begin
                        if (periods >= COUNT_BITS'(SETTLE_PERIODS))
                            low_sum <= low_sum + SUM_BITS'(level);
                        high_seen <= 1'b0;
                        if (periods == COUNT_BITS'(SETTLE_PERIODS + PERIODS_PER_BIT - 1))
                            state <= DECIDE;
                        else
                            periods <= periods + 1'b1;
                    end
                end

                // one clock after the last read, so that the comparison starts from registers
                DECIDE: begin
                    kept <= decided;
                    periods <= '0;
                    if (bit_index == '0) begin
                        // back off one LSB so that Cc stays below Cp
                        state <= IDLE;
                        done <= 1'b1;
                        code <= keep ? code_less : kept_less;
                    end else begin
                        state <= EMPTY;
                        bit_index <= bit_index - 1'b1;
                        code <= decided | trial;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
