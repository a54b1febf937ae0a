// Thermometer-to-binary encoder of the fifteen slices, with single-bubble correction and an output register.
`timescale 1ns / 1ps
module saarl_encoder (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic [15:1] T,
    output logic [3:0]  D
);

    // BUBBLE CORRECTION
    // Every tap is replaced by the majority of itself and its two neighbours. The ends see a 1
    // below tap 1 and a 0 above tap 15, so a bubble at either end is corrected as well. A bubble
    // next to the step (1 0 1 0) is ambiguous and reads as the code between its two readings.
    logic [16:0] taps;
    logic [16:0] fixed;

    assign taps      = {1'b0, T, 1'b1};
    assign fixed[0]  = 1'b1;
    assign fixed[16] = 1'b0;

    for (genvar k = 1; k <= 15; k++) begin : g_majority
        assign fixed[k] = (taps[k-1] & taps[k]) | (taps[k-1] & taps[k+1]) | (taps[k] & taps[k+1]);
    end

    // BINARY CODE
    // With 2^b the lowest set bit of k, fixed[k] & ~fixed[k + 2^b] marks a step of the corrected code
    // between taps k and k + 2^b. Those are exactly the steps that set bit b, so each bit is a flat
    // OR of two-input terms.
    logic [3:0] code;

    always_comb begin
        code = 4'd0;
        for (int b = 0; b < 4; b++) begin
            for (int k = 1; k < 16; k++) begin
                if ((k & -k) == (1 << b)) code[b] = code[b] | (fixed[k] & ~fixed[k + (k & -k)]);
            end
        end
    end

    // OUTPUT REGISTER
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) D <= 4'd0;
        else        D <= code;
    end

endmodule
