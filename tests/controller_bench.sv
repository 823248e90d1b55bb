// ==============================================================================
// controller_bench.sv    controller around a behavioural array and comparator
// ==============================================================================
`timescale 1ns / 1ps

module controller_bench;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        start = 1'b0;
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

    sar_controller #(.BIAS_CYCLES(4)) dut (
        .clk, .rst_n, .start, .cal_request, .pairs, .cmp, .ready, .word_select,
        .hold, .track, .reset, .strobe, .main, .redundant, .sub, .cal,
        .data, .raw, .valid, .cal_done, .word
    );

    always #83 clk = ~clk;

    // --------------------------------------------------------------------------
    // Array and comparator
    // --------------------------------------------------------------------------
    real    weight [0:16];          // main6 .. cal1, LSB
    real    level  [0:65535];
    integer level_count;
    real    offset = 0.0;
    real    noise  = 0.0;
    integer seed   = 1;
    integer out;
    integer recal_at = -1;
    integer calibrations = 0;

    always @(posedge cal_done) calibrations++;

    wire [16:0] plates = {main, redundant, sub, cal};
    wire [16:0] plates_late;
    wire        track_late;
    wire        hold_late;
    logic [16:0] sampled = '0;
    real         input_held = 0.0;
    integer      next_level = 0;
    integer      queue [$];

    // Plates and sampler move a little after the precharge switch opens;
    // the inertial delays also drop zero-width pulses of the logic
    assign #1   plates_late = plates;
    assign #1   track_late  = track;
    assign #0.5 hold_late   = hold;

    always @(negedge hold_late) begin
        sampled = plates_late;
        input_held = 0.0;
        if (track_late) begin
            input_held = level[next_level];
            queue.push_back(next_level);
            next_level = next_level + 1;
        end
    end

    function automatic real top_deviation();
        real total = 0.0;
        for (int k = 0; k <= 16; k++)
            total += weight[k] * (real'(plates_late[16 - k]) - real'(sampled[16 - k]));
        return total - input_held + offset;
    endfunction

    always @(posedge strobe) begin
        real draw;
        draw = (noise > 0.0) ? noise * $dist_normal(seed, 0, 1000000) / 1.0e6 : 0.0;
        cmp   <= #2 (top_deviation() + draw > 0.0);
        ready <= #3 1'b1;
    end

    always @(negedge strobe) ready <= #1 1'b0;

    // --------------------------------------------------------------------------
    // Records
    // --------------------------------------------------------------------------
    always @(negedge clk)
        if (dut.mode == dut.MEASURE && dut.cycle == 4'd7)
            $fdisplay(out, "count %0d %0d %0d", dut.capacitor, dut.second, dut.kept);

    always @(posedge clk)
        if (valid && queue.size() > 0)
            $fdisplay(out, "code %0d %0d %0d", queue.pop_front(), raw, data);

    // --------------------------------------------------------------------------
    // Stimulus
    // --------------------------------------------------------------------------
    initial begin
        string path;
        integer file, status, value;

        if (!$value$plusargs("out=%s", path)) $fatal(1, "no +out");
        out = $fopen(path, "w");

        if (!$value$plusargs("weights=%s", path)) $fatal(1, "no +weights");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "cannot open %s", path);
        for (int k = 0; k <= 16; k++) begin
            status = $fscanf(file, "%f", weight[k]);
            if (status != 1) $fatal(1, "weights: %0d values, 17 are needed", k);
        end
        $fclose(file);

        level_count = 0;
        if ($value$plusargs("levels=%s", path)) begin
            file = $fopen(path, "r");
            if (file == 0) $fatal(1, "cannot open %s", path);
            while ($fscanf(file, "%f", level[level_count]) == 1) level_count++;
            $fclose(file);
        end

        if ($value$plusargs("pairs=%d", value)) pairs = 5'(value);
        if ($value$plusargs("offset=%f", offset)) ;
        if ($value$plusargs("noise=%f", noise)) ;
        if ($value$plusargs("seed=%d", seed)) ;
        if ($value$plusargs("recal=%d", recal_at))
            fork
                begin
                    // a calibration request in the middle of a conversion
                    wait (next_level == recal_at);
                    #300 cal_request = 1'b1;
                    @(negedge clk) #1 cal_request = 1'b0;
                end
            join_none

        repeat (3) @(negedge clk);
        rst_n = 1'b1;

        wait (cal_done);
        for (int k = 0; k <= 7; k++) begin
            @(negedge clk) word_select = 3'(k);
            #1 $fdisplay(out, "word %0d %0d", k, $signed(word));
        end
        for (int k = 0; k <= 6; k++)
            $fdisplay(out, "correction %0d %0d", k, dut.correction[k]);

        if (level_count > 0) begin
            @(negedge clk) start = 1'b1;
            wait (next_level == level_count);
            start = 1'b0;
            while (queue.size() > 0) @(negedge clk);
        end
        repeat (20) @(negedge clk);
        $fdisplay(out, "calibrations %0d", calibrations);
        $fdisplay(out, "done");
        $fclose(out);
        $finish;
    end

    initial begin
        #1e9 $fatal(1, "time-out");
    end

endmodule
