// ==============================================================================
// adder_replay.sv    final adder over recorded raw decisions and words
// ==============================================================================
`timescale 1ns / 1ps

module adder_replay;

    logic        [11:0] raw;
    logic        [69:0] correction;
    logic        [9:0]  data;
    logic signed [9:0]  words [0:6];

    sar_correction adder (.raw, .correction, .data);

    localparam int MOST = 262144;

    integer raws [0:MOST-1];
    integer raw_count = 0;

    initial begin
        string  path;
        integer file, out, status, value;

        if (!$value$plusargs("raws=%s", path)) $fatal(1, "adder_replay: no +raws");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "adder_replay: cannot open %s", path);
        while (!$feof(file)) begin
            status = $fscanf(file, "%d\n", value);
            if (status != 1 || raw_count == MOST || value < 0 || value > 4095)
                $fatal(1, "adder_replay: unparsed raw line %0d", raw_count + 1);
            raws[raw_count++] = value;
        end
        $fclose(file);

        if (!$value$plusargs("out=%s", path)) $fatal(1, "adder_replay: no +out");
        out = $fopen(path, "w");
        if (out == 0) $fatal(1, "adder_replay: cannot write %s", path);

        // one set of correction words a line, C6 .. C1 then CR
        if (!$value$plusargs("words=%s", path)) $fatal(1, "adder_replay: no +words");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "adder_replay: cannot open %s", path);
        while (!$feof(file)) begin
            status = $fscanf(file, "%d %d %d %d %d %d %d\n",
                             words[0], words[1], words[2], words[3], words[4], words[5], words[6]);
            if (status != 7) $fatal(1, "adder_replay: unparsed word line");
            correction = {words[6], words[5], words[4], words[3], words[2], words[1], words[0]};
            for (int k = 0; k < raw_count; k++) begin
                raw = 12'(raws[k]);
                #1 $fwrite(out, "%0d ", data);
            end
            $fwrite(out, "\n");
        end
        $fclose(file);
        $fdisplay(out, "done");
        $fclose(out);
        $finish;
    end

endmodule
