// TGC step to the VGA's one-hot gain selects
`timescale 1ns / 1ps

module gouvel_tgc_decode (
    input  logic [1:0] step,
    output logic [3:0] gain
);

    always_comb begin
        gain = 4'b0000;
        gain[step] = 1'b1;
    end

endmodule
