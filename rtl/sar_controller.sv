// ==============================================================================
// sar_controller.sv    conversion and start-up estimation sequencer
// ==============================================================================

module sar_controller #(
    parameter int BIAS_CYCLES = 64
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        cal_request,
    input  logic [4:0]  pairs,
    input  logic        cmp,
    input  logic [2:0]  word_select,
    output logic        track,
    output logic        clamp,
    output logic        precharge_n,
    output logic        reset,
    output logic        reset_n,
    output logic        autozero,
    output logic        strobe,
    output logic [6:1]  main,
    output logic        redundant,
    output logic [4:1]  sub,
    output logic [6:1]  cal,
    output logic [9:0]  data,
    output logic [10:0] raw,
    output logic        valid,
    output logic        cal_done,
    output logic [7:0]  word
);

    // ==========================================================================
    // State
    // ==========================================================================

    typedef enum logic [2:0] {
        IDLE, BIAS, MEASURE, DIVIDE, CONVERT
    } mode_t;

    mode_t       mode;
    logic [3:0]  step;            // last falling edge taken, cycle index in the sequence
    logic [6:0]  bias_count;
    logic [2:0]  capacitor;       // 0 = C6 .. 5 = C1, 6 = CR
    logic [4:0]  pair;
    logic        second;          // measurement B of the pair
    logic [4:0]  pairs_used;
    logic        cal_pending;

    logic [10:0] code;            // {main6..1, CR, S4..S1}
    logic [6:1]  cal_code;
    logic signed [11:0] accumulator;

    logic [7:0]  error_word [0:6];
    logic [55:0] errors;
    logic [83:0] corrections;
    logic [9:0]  corrected;

    logic        hold_negative;   // precharge window opened on a falling edge
    logic        hold_positive;   // closed on the rising edge after the sampling instant
    logic        strobe_enable;
    logic        reset_enable;

    // Divider
    logic [11:0] dividend;
    logic [11:0] quotient;
    logic [6:0]  remainder;
    logic [3:0]  divide_count;
    logic        negative;

    // ==========================================================================
    // Plate masks of the capacitor under measurement
    // ==========================================================================

    logic [10:0] mask_c;
    logic [10:0] mask_r;
    logic [5:0]  kept_count;

    assign mask_c     = 11'b1 << (4'd10 - capacitor);
    assign mask_r     = (mask_c - 11'd1) & ~11'b00000010000;
    assign kept_count = {cal_code[6:2], ~cmp};

    // ==========================================================================
    // Outputs
    // ==========================================================================

    assign {main, redundant, sub} = code;
    assign cal         = cal_code;
    assign precharge_n = ~(hold_negative & hold_positive);
    assign autozero    = hold_negative & hold_positive;
    assign strobe      = clk & strobe_enable;
    assign reset       = clk & reset_enable;
    assign reset_n     = ~reset;

    always_comb
        for (int k = 0; k <= 6; k++) errors[8*k +: 8] = error_word[k];

    sar_correction correction (
        .errors      (errors),
        .raw         ({code[10:1], ~cmp}),
        .corrections (corrections),
        .data        (corrected)
    );

    // Error word read port
    always_comb
        case (word_select)
            3'd0:    word = error_word[6];
            3'd7:    word = {cal_done, 2'b0, pairs_used};
            default: word = error_word[3'd6 - word_select];
        endcase

    // ==========================================================================
    // Precharge window, closed on the rising edge that samples
    // ==========================================================================

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) hold_positive <= 1'b1;
        else        hold_positive <= !((mode == CONVERT || mode == MEASURE) && step == 4'd0);

    // ==========================================================================
    // Sequencer, every change on the falling edge
    // ==========================================================================

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            mode          <= BIAS;
            step          <= '0;
            bias_count    <= '0;
            capacitor     <= '0;
            pair          <= '0;
            second        <= 1'b0;
            pairs_used    <= 5'd1;
            cal_pending   <= 1'b0;
            code          <= '0;
            cal_code      <= '0;
            accumulator   <= '0;
            track         <= 1'b0;
            clamp         <= 1'b1;
            hold_negative <= 1'b0;
            strobe_enable <= 1'b0;
            reset_enable  <= 1'b0;
            data          <= '0;
            raw           <= '0;
            valid         <= 1'b0;
            cal_done      <= 1'b0;
            dividend      <= '0;
            quotient      <= '0;
            remainder     <= '0;
            divide_count  <= '0;
            negative      <= 1'b0;
            for (int k = 0; k <= 6; k++) error_word[k] <= '0;
        end else begin
            valid <= 1'b0;
            if (cal_request) cal_pending <= 1'b1;

            case (mode)

                // ------------------------------------------------------------
                IDLE: begin
                    if (cal_request || cal_pending) begin
                        mode          <= BIAS;
                        bias_count    <= 7'(BIAS_CYCLES);
                        cal_pending   <= 1'b0;
                        cal_done      <= 1'b0;
                    end else if (start) begin
                        mode          <= CONVERT;
                        step          <= 4'd0;
                        track         <= 1'b1;
                        clamp         <= 1'b0;
                        code          <= 11'b00000010000;
                        hold_negative <= 1'b1;
                        reset_enable  <= 1'b1;
                    end
                end

                // ------------------------------------------------------------
                BIAS: begin
                    cal_pending <= 1'b0;
                    cal_done    <= 1'b0;
                    if (bias_count < 7'(BIAS_CYCLES - 1)) begin
                        bias_count <= bias_count + 7'd1;
                    end else begin
                        // Enter as if a write cycle had just ended
                        mode          <= MEASURE;
                        step          <= 4'd8;
                        capacitor     <= '0;
                        pair          <= '0;
                        second        <= 1'b0;
                        accumulator   <= '0;
                        pairs_used    <= (pairs == 5'd0) ? 5'd1 : (pairs > 5'd16) ? 5'd16 : pairs;
                        code          <= '0;
                        cal_code      <= '0;
                        hold_negative <= 1'b1;
                        reset_enable  <= 1'b1;
                    end
                end

                // ------------------------------------------------------------
                MEASURE: begin
                    step <= (step == 4'd8) ? 4'd0 : step + 4'd1;
                    case (step)
                        4'd8: begin
                            // Resets open, precharged plates rise
                            reset_enable <= 1'b0;
                            code         <= second ? mask_r : mask_c;
                            cal_code     <= 6'b100000;
                        end
                        4'd0: begin
                            // Redistribution with the 8 LSB pedestal
                            hold_negative <= 1'b0;
                            code          <= second ? mask_c : mask_r;
                            cal_code      <= '0;
                        end
                        4'd1: begin
                            cal_code      <= 6'b100000;
                            strobe_enable <= 1'b1;
                        end
                        4'd2, 4'd3, 4'd4, 4'd5, 4'd6: begin
                            cal_code[4'd8 - step]  <= ~cmp;
                            cal_code[4'd7 - step]  <= 1'b1;
                        end
                        default: begin
                            // Write cycle
                            strobe_enable <= 1'b0;
                            code          <= '0;
                            cal_code      <= '0;
                            hold_negative <= 1'b1;
                            reset_enable  <= 1'b1;
                            if (second) accumulator <= accumulator - 12'(kept_count);
                            else        accumulator <= accumulator + 12'(kept_count);
                            second <= !second;
                            if (second) begin
                                if (pair == pairs_used - 5'd1) begin
                                    mode <= DIVIDE;
                                    divide_count <= '0;
                                end else begin
                                    pair <= pair + 5'd1;
                                end
                            end
                        end
                    endcase
                end

                // ------------------------------------------------------------
                // e = round((sum - 8P) / 2P), ties toward zero, as |x| rounded
                // by a restoring divide of 2|x| + 2P - 1 by 4P
                DIVIDE: begin
                    if (divide_count == 4'd0) begin
                        logic signed [12:0] offset;
                        logic [12:0]        magnitude;
                        offset    = 13'(accumulator) - 13'({pairs_used, 3'b0});
                        magnitude = offset[12] ? 13'(-offset) : 13'(offset);
                        negative  <= offset[12];
                        dividend  <= 12'((magnitude << 1) + 13'({pairs_used, 1'b0}) - 13'd1);
                        quotient  <= '0;
                        remainder <= '0;
                        divide_count <= 4'd1;
                    end else if (divide_count <= 4'd12) begin
                        logic [7:0] trial;
                        trial = {remainder, dividend[11]} - {1'b0, pairs_used, 2'b0};
                        if (!trial[7]) begin
                            remainder <= trial[6:0];
                            quotient  <= {quotient[10:0], 1'b1};
                        end else begin
                            remainder <= {remainder[5:0], dividend[11]};
                            quotient  <= {quotient[10:0], 1'b0};
                        end
                        dividend     <= dividend << 1;
                        divide_count <= divide_count + 4'd1;
                    end else begin
                        // Store saturated, then go on to the next capacitor
                        if (negative)
                            error_word[capacitor] <= (quotient > 12'd128) ? 8'h80 : 8'(-quotient);
                        else
                            error_word[capacitor] <= (quotient > 12'd127) ? 8'h7f : quotient[7:0];
                        accumulator <= '0;
                        pair        <= '0;
                        if (capacitor == 3'd6) begin
                            mode          <= IDLE;
                            cal_done      <= 1'b1;
                            hold_negative <= 1'b0;
                            reset_enable  <= 1'b0;
                        end else begin
                            mode      <= MEASURE;
                            step      <= 4'd8;
                            capacitor <= capacitor + 3'd1;
                        end
                    end
                end

                // ------------------------------------------------------------
                CONVERT: begin
                    step <= (step == 4'd11) ? 4'd0 : step + 4'd1;
                    case (step)
                        4'd0: begin
                            // Sampler opens, then the clamp; C6 trial
                            track         <= 1'b0;
                            clamp         <= 1'b1;
                            hold_negative <= 1'b0;
                            reset_enable  <= 1'b0;
                            strobe_enable <= 1'b1;
                            code          <= 11'b10000000000;
                        end
                        4'd11: begin
                            // Last decision, then track again or stop
                            raw           <= {code[10:1], ~cmp};
                            data          <= corrected;
                            valid         <= 1'b1;
                            strobe_enable <= 1'b0;
                            if (start && !cal_pending && !cal_request) begin
                                track         <= 1'b1;
                                clamp         <= 1'b0;
                                code          <= 11'b00000010000;
                                hold_negative <= 1'b1;
                                reset_enable  <= 1'b1;
                            end else begin
                                mode <= IDLE;
                                code <= '0;
                            end
                        end
                        default: begin
                            code[4'd11 - step] <= ~cmp;
                            code[4'd10 - step] <= 1'b1;
                        end
                    endcase
                end

                default: mode <= IDLE;
            endcase
        end
    end

endmodule
