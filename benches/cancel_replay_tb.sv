// ------------------------------------------------------------------
// cancel_replay_tb.sv  Replays captured modulator bits through cancel
// ------------------------------------------------------------------
// Input (+bits=FILE): one line a cycle, "y1 t7t6t5t4t3t2t1" as 0/1.
// Output (+words=FILE): one signed decimal word a line from the first
// valid word on, or "x" where the word or valid is unknown.
`timescale 1ns / 1ps

module cancel_replay_tb;

    localparam real PERIOD = 62.5;

    logic              clk = 1'b0;
    logic              rst_n = 1'b0;
    logic              y1 = 1'b0;
    logic [7:1]        t = '0;
    logic signed [5:0] w;
    logic              valid;

    cancel dut (.clk(clk), .rst_n(rst_n), .y1(y1), .t(t), .w(w), .valid(valid));

    always #(PERIOD / 2) clk = ~clk;

    string  bits_path;
    string  words_path;
    int     bits_file;
    int     words_file;
    int     fields;
    int     cycles = 0;
    int     errors = 0;
    logic       y1_bit;
    logic [6:0] t_bits;

    initial begin
        if (!$value$plusargs("bits=%s", bits_path) || !$value$plusargs("words=%s", words_path)) begin
            $display("ERROR: +bits=FILE and +words=FILE are required");
            $fatal(1);
        end
        bits_file = $fopen(bits_path, "r");
        if (bits_file == 0) begin
            $display("ERROR: cannot open %s", bits_path);
            $fatal(1);
        end
        words_file = $fopen(words_path, "w");
        if (words_file == 0) begin
            $display("ERROR: cannot open %s", words_path);
            $fatal(1);
        end

        // Reset released away from a clock edge
        repeat (2) @(negedge clk);
        rst_n = 1'b1;

        // Inputs change on the falling edge, words are read before the next one
        while (!$feof(bits_file)) begin
            fields = $fscanf(bits_file, " %b %b\n", y1_bit, t_bits);
            if (fields != 2) begin
                if ($feof(bits_file)) break;
                $display("ERROR: unparsed line after cycle %0d", cycles);
                $fatal(1);
            end
            if ((^{y1_bit, t_bits}) === 1'bx) begin
                $display("ERROR: unknown bit in cycle %0d", cycles);
                $fatal(1);
            end
            y1 = y1_bit;
            t  = t_bits;
            @(posedge clk);
            #1;
            if (valid !== 1'b0 && valid !== 1'b1) begin
                $fwrite(words_file, "x\n");
                errors++;
            end else if (valid) begin
                if ((^w) === 1'bx) begin
                    $fwrite(words_file, "x\n");
                    errors++;
                end else begin
                    $fwrite(words_file, "%0d\n", w);
                end
            end
            cycles++;
            @(negedge clk);
        end

        $fclose(bits_file);
        $fclose(words_file);
        $display("cycles = %0d unknown = %0d", cycles, errors);
        $finish;
    end

endmodule
