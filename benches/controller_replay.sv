// ==============================================================================
// controller_replay.sv    gate-level controller driven by recorded inputs
// ==============================================================================
`timescale 1ns / 1ps

module controller_replay;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic       cal_request = 1'b0;
    logic [4:0] pairs = 5'd1;
    logic       cmp = 1'b0;
    logic       ready = 1'b0;
    logic [2:0] word_select = 3'd0;

    sar_controller dut (
        .clk, .rst_n, .start, .cal_request, .pairs, .cmp, .ready, .word_select,
        .hold(), .track(), .reset(), .strobe(), .main(), .redundant(), .sub(), .cal(),
        .data(), .raw(), .valid(), .cal_done(), .word()
    );

    initial begin
        string  stimulus, dump;
        real    moment, from, to;
        integer file, fields;
        integer value [0:7];

        if (!$value$plusargs("stimulus=%s", stimulus)) $fatal(1, "no +stimulus");
        if (!$value$plusargs("vcd=%s", dump)) $fatal(1, "no +vcd");
        if (!$value$plusargs("from=%f", from)) $fatal(1, "no +from");
        if (!$value$plusargs("to=%f", to)) $fatal(1, "no +to");
        file = $fopen(stimulus, "r");
        if (file == 0) $fatal(1, "cannot open %s", stimulus);

        fork
            begin
                #(from) $dumpfile(dump);
                $dumpvars(0, dut);
                #(to - from) $dumpflush;
                $finish;
            end
            forever begin
                fields = $fscanf(file, "%f %d %d %d %d %d %d %d %d\n", moment,
                                 value[0], value[1], value[2], value[3], value[4], value[5], value[6], value[7]);
                if (fields != 9) $fatal(1, "stimulus ends before %f ns", to);
                if (moment > $realtime) #(moment - $realtime);
                {clk, rst_n, start, cal_request} = {value[0][0], value[1][0], value[2][0], value[3][0]};
                pairs       = 5'(value[4]);
                {cmp, ready} = {value[5][0], value[6][0]};
                word_select = 3'(value[7]);
            end
        join
    end

endmodule
