// ==============================================================================
// sar_correction.sv    final adder of the raw decisions and correction words
// ==============================================================================
`timescale 1ns / 1ps

module sar_correction (
    input  logic [11:0] raw,          // b6..b1, r, s4..s1, h
    input  logic [69:0] correction,   // CR, C1..C6 words in half LSB, C6 lowest
    output logic [9:0]  data
);

    logic signed [14:0] total;
    logic signed [14:0] rounded;

    // Raw code in half LSB, then the words of the set bits
    always_comb begin
        total = 15'({raw[11:6], 5'b0}) + 15'({raw[5], 5'b0}) + 15'({raw[4:1], 1'b0}) + 15'(raw[0]);
        for (int k = 0; k <= 5; k++)
            if (raw[11 - k]) total = total + 15'($signed(correction[10*k +: 10]));
        if (raw[5]) total = total + 15'($signed(correction[69:60]));
    end

    // Halved and rounded once, less the pedestal
    assign rounded = ((total + 15'sd1) >>> 1) - 15'sd8;
    assign data    = (rounded < 0) ? 10'd0 : (rounded > 15'sd1023) ? 10'd1023 : rounded[9:0];

endmodule
