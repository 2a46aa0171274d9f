// Control logic of the receive macro. It decodes the 2-bit TGC step into the VGA's one-hot gain
// selects G0 to G3 and runs the Cc trim search on request. While the search runs, the VGA is held at
// the trim step, and afterwards the found code drives the Cc array until the next search.
`timescale 1ns / 1ps

module gouvel_control #(
    parameter int PERIODS_PER_BIT = 2,
    parameter int PREROLL_PERIODS = 4,
    parameter logic [1:0] TRIM_STEP = 2'd1
) (
    input  logic       clock,
    input  logic       reset_n,
    input  logic [1:0] tgc_step,
    input  logic       trim_start,
    input  logic [6:0] thermometer,
    output logic [3:0] gain,
    output logic       trim,
    output logic       trim_reset,
    output logic       trim_zero,
    output logic       pattern,
    output logic [5:0] cc_code,
    output logic       trim_done
);

    logic [3:0] decoded;

    gouvel_trim_sequencer #(
        .PERIODS_PER_BIT(PERIODS_PER_BIT),
        .PREROLL_PERIODS(PREROLL_PERIODS)
    ) sequencer (
        .clock(clock),
        .reset_n(reset_n),
        .start(trim_start),
        .thermometer(thermometer),
        .trim(trim),
        .trim_reset(trim_reset),
        .trim_zero(trim_zero),
        .pattern(pattern),
        .code(cc_code),
        .done(trim_done)
    );

    gouvel_tgc_decode decode (
        .step(trim ? TRIM_STEP : tgc_step),
        .gain(decoded)
    );

    // registered selects
    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n)
            gain <= 4'b0001;
        else
            gain <= decoded;
    end

endmodule
