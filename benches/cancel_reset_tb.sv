// ------------------------------------------------------------------
// cancel_reset_tb.sv  Reset test of cancel with unknown inputs
// ------------------------------------------------------------------
// Prints "unknown_bits = N", the output bits that are X or Z at the checks
// after reset is asserted with the inputs still unknown and after it is
// released with known inputs. A wrong valid sequence stops with $fatal.
`timescale 1ns / 1ps

module cancel_reset_tb;

    localparam real PERIOD = 62.5;

    logic              clk = 1'b0;
    logic              rst_n;
    logic              y1;
    logic [7:1]        t;
    logic signed [5:0] w;
    logic              valid;
    int                unknown = 0;
    int                checks = 0;

    cancel dut (.clk(clk), .rst_n(rst_n), .y1(y1), .t(t), .w(w), .valid(valid));

    always #(PERIOD / 2) clk = ~clk;

    task automatic check(string when);
        int bits;
        bits = $countbits({w, valid}, 1'bx, 1'bz);
        checks++;
        if (bits != 0)
            $display("unknown output after %s: w=%b valid=%b", when, w, valid);
        unknown += bits;
    endtask

    initial begin
        // Reset with every input unknown, mid-cycle and across edges
        rst_n = 1'bx;
        y1    = 1'bx;
        t     = 'x;
        #(PERIOD * 1.3);
        rst_n = 1'b0;
        #1 check("asynchronous reset");
        repeat (3) begin
            @(posedge clk);
            #1 check("a clock edge in reset");
        end

        // Release with known inputs; valid must stay low for one word
        y1 = 1'b1;
        t  = 7'b0001111;
        @(negedge clk);
        rst_n = 1'b1;
        @(posedge clk);
        #1 check("the first edge after reset");
        if (valid !== 1'b0)
            $fatal(1, "valid high on the first edge after reset");
        repeat (4) begin
            @(posedge clk);
            #1 check("a clock edge after reset");
        end
        if (valid !== 1'b1)
            $fatal(1, "valid never rose after reset");

        $display("%0d checks", checks);
        $display("unknown_bits = %0d", unknown);
        $finish;
    end

endmodule
