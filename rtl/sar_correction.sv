// ==============================================================================
// sar_correction.sv    correction words and final adder
// ==============================================================================

module sar_correction (
    input  logic [55:0] errors,       // {CR, C1, C2, C3, C4, C5, C6} quarter-LSB words
    input  logic [10:0] raw,          // {b6..b1, r, s4..s1}
    output logic [83:0] corrections,  // {CR, C1, C2, C3, C4, C5, C6} 12-bit LSB words
    output logic [9:0]  data
);

    // Whole-LSB rounding, ties toward zero
    function automatic logic signed [11:0] round_word(input logic signed [7:0] word);
        logic [7:0] magnitude;
        logic [7:0] rounded;
        magnitude = word[7] ? 8'(-word) : word;
        rounded   = (magnitude + 8'd1) >> 2;
        return word[7] ? -$signed({4'b0, rounded}) : $signed({4'b0, rounded});
    endfunction

    logic signed [11:0] correction [0:6];
    logic signed [11:0] running_sum [0:6];

    // Correction words from C1 upward
    always_comb begin
        running_sum[6] = '0;
        for (int k = 5; k >= 0; k--) begin
            correction[k] = round_word(errors[8*k +: 8]) + running_sum[k + 1];
            running_sum[k] = running_sum[k + 1] + correction[k];
        end
        correction[6] = round_word(errors[55:48]);
    end

    always_comb
        for (int k = 0; k <= 6; k++)
            corrections[12*k +: 12] = correction[k];

    // Final adder
    logic signed [14:0] total;

    always_comb begin
        total = $signed({5'b0, raw[10:5], 4'b0}) + $signed({10'b0, raw[4], 4'b0})
              + $signed({11'b0, raw[3:0]}) - 15'sd8;
        for (int k = 0; k <= 5; k++)
            if (raw[10 - k]) total = total + 15'(correction[k]);
        if (raw[4]) total = total + 15'(correction[6]);
        if (total < 0)            data = 10'd0;
        else if (total > 15'sd1023) data = 10'd1023;
        else                      data = total[9:0];
    end

endmodule
