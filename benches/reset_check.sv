// ==============================================================================
// reset_check.sv    controller outputs after reset, with no unknown bit
// ==============================================================================
`timescale 1ns / 1ps

module reset_check;

    logic        clk = 1'b0;
    logic        rst_n = 1'bx;
    logic        start = 1'b1;
    logic        cal_request = 1'b0;
    logic [4:0]  pairs = 5'd1;
    logic        cmp = 1'b0;
    logic        ready = 1'b0;
    logic [2:0]  word_select = 3'd0;

    wire         hold, track, reset, strobe, redundant, valid, cal_done;
    wire  [6:1]  main, cal;
    wire  [4:1]  sub;
    wire  [9:0]  data;
    wire  [11:0] raw;
    wire  [7:0]  word;

    sar_controller dut (
        .clk, .rst_n, .start, .cal_request, .pairs, .cmp, .ready, .word_select,
        .hold, .track, .reset, .strobe, .main, .redundant, .sub, .cal,
        .data, .raw, .valid, .cal_done, .word
    );

    wire [55:0] outputs = {hold, track, reset, strobe, main, redundant, sub, cal, data, raw, valid, cal_done, word};

    integer unknowns = 0;
    integer checks   = 0;

    task automatic check(input string when);
        for (int k = 0; k < 56; k++)
            if (outputs[k] !== 1'b0 && outputs[k] !== 1'b1) begin
                unknowns++;
                $display("note: output bit %0d unknown %s", k, when);
            end
        checks++;
    endtask

    always #83.333 clk = ~clk;

    initial begin
        // reset falls from unknown before the first clock edge
        #0.5 rst_n = 1'b0;
        #0.5 check("in reset before any clock");
        repeat (2) @(negedge clk);
        check("in reset after two clocks");
        for (int k = 0; k < 8; k++) begin
            word_select = 3'(k);
            #1 check("in reset, word select");
        end
        rst_n = 1'b1;
        repeat (20) begin
            @(negedge clk) #1 check("after reset");
            @(posedge clk) #1 check("after reset");
        end
        $display("checks = %0d", checks);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
