// Cc trim search. With TRIM asserted the loop is open and the TIA integrates on Cf, PAT drives the
// seven DAC units with a square wave of 2*HALF_PERIOD clocks, and TRIM_RESET empties Cf before each
// bit, released at a fixed PAT phase while E floats. The sequencer reads the quantizer code at the end
// of each high half and of the low half after it, sums the differences over PERIODS_PER_BIT periods,
// and keeps the bit under test unless the sum is negative, from the MSB down. It then backs off one
// LSB, saturating at zero, so that Cc stays below Cp.
`timescale 1ns / 1ps

module gouvel_trim_sequencer #(
    parameter int BITS = 6,
    parameter int HALF_PERIOD = 4,
    parameter int PERIODS_PER_BIT = 2,
    parameter int PREROLL_PERIODS = 14,
    // PAT phase, in clocks from its rising edge, at which Cf is released
    parameter int RELEASE_PHASE = 6,
    // clocks from the comparators' decision to its capture here
    parameter int LATENCY = 1
) (
    input  logic            clock,
    input  logic            reset_n,
    input  logic            start,
    input  logic [6:0]      thermometer,
    output logic            trim,
    output logic            trim_reset,
    output logic            pattern,
    output logic [BITS-1:0] code,
    output logic            done
);

    localparam int PERIOD = 2 * HALF_PERIOD;
    localparam int PHASE_BITS = $clog2(PERIOD);
    localparam int HIGH_READ = (HALF_PERIOD + LATENCY - 1) % PERIOD;
    localparam int LOW_READ = (LATENCY - 1 + PERIOD) % PERIOD;
    // a read is added to the sum one clock later, from the level register
    localparam int HIGH_ADD = (HIGH_READ + 1) % PERIOD;
    localparam int LOW_ADD = (LOW_READ + 1) % PERIOD;
    localparam int COUNT_BITS = $clog2(PREROLL_PERIODS + PERIODS_PER_BIT + 1) + 1;
    localparam int SUM_BITS = $clog2(7 * PERIODS_PER_BIT + 1) + 2;

    typedef enum logic [1:0] {IDLE, EMPTY, MEASURE} state_t;

    state_t                       state;
    logic                         start_last;
    logic [PHASE_BITS-1:0]        phase;
    logic [COUNT_BITS-1:0]        periods;
    logic [$clog2(BITS)-1:0]      bit_index;
    logic [BITS-1:0]              kept;
    logic [3:0]                   level;
    logic [3:0]                   level_last;
    logic                         high_seen;
    logic                         low_pending;
    logic signed [SUM_BITS-1:0]   sum;
    logic                         first_bit;
    logic [7:0]                   allowed;
    logic                         positive;
    logic [BITS-1:0]              trial_next;
    logic [BITS-1:0]              kept_next;
    logic [BITS-1:0]              dropped_next;
    logic [BITS-1:0]              kept_final;
    logic [BITS-1:0]              dropped_final;
    logic                         starting;
    logic                         deciding;
    logic [BITS-1:0]              code_if_kept;
    logic [BITS-1:0]              code_if_dropped;

    // quantizer level: ones in the thermometer code
    always_comb begin
        level = 4'd0;
        for (int k = 0; k < 7; k++)
            level = level + {3'd0, thermometer[k]};
    end

    assign pattern = (state != IDLE) && (phase < PHASE_BITS'(HALF_PERIOD));
    assign trim = (state != IDLE);
    assign trim_reset = (state == EMPTY);
    assign first_bit = (bit_index == $clog2(BITS)'(BITS - 1));

    // The sum holds the earlier periods and this period's high read, so the decision at the low read
    // is one comparison with the level, and the next codes come from registers alone. The path from
    // the thermometer through the decision sets the clock rate at the slow corner. A zero difference
    // keeps the bit.
    always_comb
        for (int k = 0; k < 8; k++)
            allowed[k] = (sum >= $signed(SUM_BITS'(k)));
    assign positive = allowed[level[2:0]];
    assign trial_next = BITS'(1) << (bit_index - 1'b1);
    assign kept_next = code | trial_next;
    assign dropped_next = kept | trial_next;
    // back off one LSB, saturating at zero, so that Cc stays below Cp
    assign kept_final = (code == '0) ? '0 : code - 1'b1;
    assign dropped_final = (kept == '0) ? '0 : kept - 1'b1;

    // next code for either decision
    assign starting = (state == IDLE) && start && !start_last;
    assign deciding = (state == MEASURE) && (phase == PHASE_BITS'(LOW_READ)) && high_seen
                      && (periods == COUNT_BITS'(PERIODS_PER_BIT - 1));
    always_comb begin
        code_if_kept = code;
        code_if_dropped = code;
        if (starting) begin
            code_if_kept = BITS'(1) << (BITS - 1);
            code_if_dropped = BITS'(1) << (BITS - 1);
        end else if (deciding) begin
            code_if_kept = (bit_index == '0) ? kept_final : kept_next;
            code_if_dropped = (bit_index == '0) ? dropped_final : dropped_next;
        end
    end

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            state <= IDLE;
            start_last <= 1'b0;
            phase <= '0;
            periods <= '0;
            bit_index <= '0;
            kept <= '0;
            code <= '0;
            level_last <= '0;
            high_seen <= 1'b0;
            low_pending <= 1'b0;
            sum <= '0;
            done <= 1'b0;
        end else begin
            start_last <= start;
            level_last <= level;
            code <= positive ? code_if_kept : code_if_dropped;
            if (starting)
                kept <= '0;
            else if (deciding && positive)
                kept <= code;
            phase <= (state == IDLE || phase == PHASE_BITS'(PERIOD - 1)) ? '0 : phase + 1'b1;

            case (state)
                IDLE: begin
                    if (start && !start_last) begin
                        state <= EMPTY;
                        periods <= '0;
                        bit_index <= $clog2(BITS)'(BITS - 1);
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
                        sum <= '0;
                        high_seen <= 1'b0;
                        low_pending <= 1'b0;
                    end
                end

                // end of a high half, then end of the low half after it
                MEASURE: begin
                    if (phase == PHASE_BITS'(HIGH_READ))
                        high_seen <= 1'b1;
                    if (phase == PHASE_BITS'(HIGH_ADD) && high_seen)
                        sum <= sum + $signed(SUM_BITS'(level_last));
                    if (phase == PHASE_BITS'(LOW_ADD) && low_pending) begin
                        sum <= sum - $signed(SUM_BITS'(level_last));
                        low_pending <= 1'b0;
                    end
                    if (phase == PHASE_BITS'(LOW_READ) && high_seen) begin
                        high_seen <= 1'b0;
                        if (periods == COUNT_BITS'(PERIODS_PER_BIT - 1)) begin
                            if (bit_index == '0) begin
                                state <= IDLE;
                                done <= 1'b1;
                            end else begin
                                state <= EMPTY;
                                periods <= '0;
                                bit_index <= bit_index - 1'b1;
                            end
                        end else begin
                            periods <= periods + 1'b1;
                            low_pending <= 1'b1;
                        end
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
