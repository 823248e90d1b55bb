// ==============================================================================
// logic_bench.sv    self-checking controller bench around the model
// ==============================================================================
`timescale 1ns / 1ps

module logic_bench;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        start = 1'b0;
    logic        cal_request = 1'b0;
    logic [4:0]  pairs = 5'd16;
    logic [2:0]  word_select = 3'd0;
    logic        noisy = 1'b0;
    real         vin = 0.0;

    wire  [9:0]  data;
    wire  [11:0] raw;
    wire  [7:0]  word;
    wire         valid, cal_done, track;

    numeral_sar_model model (
        .clk, .rst_n, .start, .cal_request, .pairs, .word_select, .vin, .noisy,
        .data, .raw, .valid, .cal_done, .word, .track
    );

    // 6 MHz
    always #83.333 clk = ~clk;

    localparam int    RAMP_STEPS     = 4;          // ramp steps per LSB
    localparam int    SPOT_LEVELS    = 24;
    localparam int    REQUEST_AFTER  = 6;          // samples before the calibration request
    localparam real   ESTIMATION_NS  = 1.0e6;      // one estimation at P = 16 takes about 0.4 ms
    localparam real   WATCHDOG_NS    = 40.0e6;
    localparam int    MOST           = 8192;
    localparam int    SHOWN          = 30;         // failures printed in full

    // ==========================================================================
    // Tally
    // ==========================================================================

    integer failures = 0;
    integer checks   = 0;

    task automatic tally(input bit pass, input string what);
        checks++;
        if (!pass) begin
            failures++;
            if (failures <= SHOWN) $display("failure: %s (%.0f ns)", what, $realtime);
        end
    endtask

    task automatic report();
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
    endtask

    // ==========================================================================
    // Weights from the model's parameter file
    // ==========================================================================

    // main6 .. main1, redundant, sub4 .. sub1, cal6 .. cal1, cin, as the model holds them
    real weight [0:17];
    real vref;
    real input_lsb;

    task automatic take_weights();
        real mains = 0.0;
        for (int k = 0; k <= 17; k++) weight[k] = model.weight[k];
        vref = model.vref;
        for (int k = 0; k <= 5; k++) mains += weight[k];
        input_lsb = vref * mains / 1008.0 / weight[17];
    endtask

    // C_k against its rest R_k, in LSB of four mean cal steps, less the nominal 1 LSB
    function automatic real expected_error(input int index);
        real rest = 0.0;
        real cal  = 0.0;
        for (int k = 7; k <= 10; k++) rest += weight[k];
        if (index < 6)
            for (int k = index + 1; k <= 5; k++) rest += weight[k];
        for (int k = 11; k <= 16; k++) cal += weight[k];
        return (weight[index] - rest) / (4.0 * cal / 63.0) - 1.0;
    endfunction

    // ==========================================================================
    // Own final adder
    // ==========================================================================

    function automatic integer corrected(input logic [11:0] bits);
        integer total;
        integer code;
        total = 2 * (16 * integer'(bits[11:6]) + 16 * integer'(bits[5]) + integer'(bits[4:1])) + integer'(bits[0]);
        for (int k = 0; k <= 5; k++)
            if (bits[11 - k]) total += integer'($signed(model.controller.correction[k]));
        if (bits[5]) total += integer'($signed(model.controller.correction[6]));
        code = ((total + 1) >>> 1) - 8;
        return (code < 0) ? 0 : (code > 1023) ? 1023 : code;
    endfunction

    // ==========================================================================
    // No unknown output after the first release of reset
    // ==========================================================================

    wire [32:0] outputs = {data, raw, valid, cal_done, word, track};
    bit         released = 1'b0;
    integer     edges    = 0;
    integer     unknowns = 0;

    always @(clk)
        if (released) begin
            edges++;
            checks++;
            if ((^outputs) === 1'bx) begin
                unknowns++;
                failures++;
                if (failures <= SHOWN) $display("failure: unknown output %b (%.0f ns)", outputs, $realtime);
            end
        end

    // ==========================================================================
    // Levels and codes
    // ==========================================================================

    real    level   [0:MOST-1];
    integer code_of [0:MOST-1];
    integer last_level = 0;
    integer next_level = 0;
    integer sampled    = 0;
    integer converted  = 0;
    integer queue [$];
    integer index_out;
    integer expected_code;

    // the next level is applied once the last one is sampled
    always @(negedge track) if (rst_n) begin
        queue.push_back(next_level);
        sampled++;
        next_level++;
        #5 if (next_level < last_level) vin = level[next_level];
    end

    always @(posedge clk) if (valid) begin
        converted++;
        if (queue.size() == 0) begin
            tally(1'b0, "valid without a sampled level");
        end else begin
            index_out     = queue.pop_front();
            expected_code = corrected(raw);
            tally(data == expected_code, $sformatf("level %0d gave code %0d, raw %03h corrects to %0d",
                                                   index_out, data, raw, expected_code));
            code_of[index_out] = data;
        end
    end

    task automatic convert(input int count);
        if (count > MOST) $fatal(1, "logic_bench: %0d levels, at most %0d", count, MOST);
        for (int k = 0; k < count; k++) code_of[k] = -1;
        last_level = count;
        next_level = 0;
        vin        = level[0];
        @(negedge clk) start = 1'b1;
        wait (next_level == count);
        start = 1'b0;
        while (queue.size() > 0) @(negedge clk);
        repeat (4) @(negedge clk);
        for (int k = 0; k < count; k++)
            if (code_of[k] < 0) tally(1'b0, $sformatf("level %0d has no code", k));
    endtask

    // ==========================================================================
    // Estimation
    // ==========================================================================

    integer stored   [0:6];
    integer first    [0:6];
    logic   [7:0]    status;

    task automatic await_calibration(input string what);
        fork
            wait (cal_done === 1'b1);
            #(ESTIMATION_NS);
        join_any
        disable fork;
        tally(cal_done === 1'b1, {what, ": cal_done did not rise"});
    endtask

    task automatic read_words();
        for (int k = 0; k <= 7; k++) begin
            @(negedge clk) word_select = 3'(k);
            #1 if (k < 7) stored[k] = integer'($signed(word));
            else          status    = word;
        end
        @(negedge clk) word_select = 3'd0;
    endtask

    task automatic compare_words(input string what);
        for (int k = 0; k <= 6; k++)
            tally(stored[k] == first[k], $sformatf("%s: word %0d is %0d, first estimation gave %0d",
                                                   what, k, stored[k], first[k]));
    endtask

    // plates of C6's measurement A, then C3's, as {main, redundant, sub}
    localparam logic [10:0] C6_ALONE = 11'b100000_0_0000;
    localparam logic [10:0] C3_ALONE = 11'b000100_0_0000;
    wire [10:0] plates = {model.main, model.redundant, model.sub};

    // ==========================================================================
    // Run
    // ==========================================================================

    integer counts [0:1023];
    integer lowest, highest, missing, ramp_count;
    real    distance;
    integer spot   [0:SPOT_LEVELS-1];
    integer sampled_start, converted_start, converted_at_fall;
    bit     fell, rose;

    initial begin
        #(WATCHDOG_NS);
        tally(1'b0, "time-out");
        report();
        $finish;
    end

    initial begin
        repeat (3) @(negedge clk);
        take_weights();
        rst_n    = 1'b1;
        released = 1'b1;

        // ----------------------------------------------------------------------
        // Words after the first estimation
        // ----------------------------------------------------------------------
        await_calibration("first estimation");
        read_words();
        for (int k = 0; k <= 6; k++) begin
            first[k] = stored[k];
            distance = stored[k] / 4.0 - expected_error(k);
            $display("note: word %0d %+.2f LSB, expected %+.3f LSB", k, stored[k] / 4.0, expected_error(k));
            tally(distance <= 0.25 && distance >= -0.25,
                  $sformatf("word %0d is %+.2f LSB, the weights give %+.3f LSB", k, stored[k] / 4.0, expected_error(k)));
        end
        tally(status == {1'b1, 2'b00, 5'd16}, $sformatf("status word %b", status));

        // ----------------------------------------------------------------------
        // Fine ramp over the whole range
        // ----------------------------------------------------------------------
        ramp_count = $rtoi(vref / (input_lsb / RAMP_STEPS)) + 1;
        for (int k = 0; k < ramp_count; k++) level[k] = k * input_lsb / RAMP_STEPS;
        convert(ramp_count);

        for (int k = 0; k < 1024; k++) counts[k] = 0;
        for (int k = 0; k < ramp_count; k++) if (code_of[k] >= 0) counts[code_of[k]]++;
        lowest  = 1023;
        highest = 0;
        for (int k = 0; k < 1024; k++)
            if (counts[k] > 0) begin
                if (k < lowest) lowest = k;
                highest = k;
            end
        missing = 0;
        for (int k = lowest + 1; k < highest; k++)
            if (counts[k] == 0) begin
                missing++;
                if (missing <= SHOWN) $display("note: code %0d missing on the ramp", k);
            end
        tally(missing == 0, $sformatf("%0d codes missing on the ramp", missing));
        $display("note: ramp of %0d levels gave codes %0d to %0d, %0d missing", ramp_count, lowest, highest, missing);

        // VIN = 0 gives about code 7 and VREF about 987, and a stuck converter must not pass
        tally(lowest <= 16 && highest >= 960, $sformatf("the ramp spans codes %0d to %0d only", lowest, highest));

        // ----------------------------------------------------------------------
        // Calibration request during a conversion
        // ----------------------------------------------------------------------
        for (int k = 0; k < SPOT_LEVELS; k++) level[k] = (k + 0.37) * vref / SPOT_LEVELS;
        convert(SPOT_LEVELS);
        for (int k = 0; k < SPOT_LEVELS; k++) spot[k] = code_of[k];

        sampled_start   = sampled;
        converted_start = converted;
        fell = 1'b0;
        rose = 1'b0;
        fork
            begin
                wait (sampled == sampled_start + REQUEST_AFTER);
                #300 cal_request = 1'b1;
                @(negedge clk) #1 cal_request = 1'b0;
                @(negedge cal_done) fell = 1'b1;
                converted_at_fall = converted - converted_start;
                @(posedge cal_done) rose = 1'b1;
            end
        join_none
        convert(SPOT_LEVELS);

        tally(fell, "a calibration request during a conversion started no estimation");
        tally(rose, "the requested estimation did not end");
        tally(converted_at_fall == REQUEST_AFTER,
              $sformatf("%0d conversions ended before the requested estimation, %0d sampled",
                        converted_at_fall, REQUEST_AFTER));
        tally(converted - converted_start == SPOT_LEVELS && sampled - sampled_start == SPOT_LEVELS,
              $sformatf("%0d levels sampled and %0d converted of %0d around the request",
                        sampled - sampled_start, converted - converted_start, SPOT_LEVELS));
        for (int k = 0; k < SPOT_LEVELS; k++)
            tally(code_of[k] == spot[k], $sformatf("level %0d gave code %0d after the request, %0d before",
                                                   k, code_of[k], spot[k]));
        read_words();
        compare_words("requested estimation");

        // ----------------------------------------------------------------------
        // Reset during a requested estimation
        // ----------------------------------------------------------------------
        @(negedge clk) cal_request = 1'b1;
        @(negedge clk) cal_request = 1'b0;
        fork
            wait (plates == C3_ALONE);
            #(ESTIMATION_NS);
        join_any
        disable fork;
        tally(plates == C3_ALONE, "the requested estimation never reached C3");
        tally(cal_done === 1'b0, "cal_done high during estimation");

        repeat (4) @(posedge clk);
        #20 rst_n = 1'b0;
        #1 tally(cal_done === 1'b0, "cal_done high in reset");
        repeat (3) @(negedge clk);
        tally(cal_done === 1'b0 && plates == '0, "cal_done or plates high in reset");
        #40 rst_n = 1'b1;

        fork
            wait (plates != '0);
            #(ESTIMATION_NS);
        join_any
        disable fork;
        tally(plates == C6_ALONE, $sformatf("estimation after reset began with plates %b, not with C6", plates));
        tally(cal_done === 1'b0, "cal_done high before the estimation after reset ended");
        await_calibration("estimation after reset");
        read_words();
        compare_words("estimation after reset");

        repeat (4) @(negedge clk);
        $display("note: %0d clock edges checked for unknown outputs, %0d with one", edges, unknowns);
        report();
        $finish;
    end

endmodule
