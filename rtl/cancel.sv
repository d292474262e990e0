// ------------------------------------------------------------------
// cancel.sv  Digital cancellation of the stage-1 error
// ------------------------------------------------------------------
`timescale 1ns / 1ps

module cancel (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              y1,
    input  logic [7:1]        t,
    output logic        [5:0] w,
    output logic              valid
);

    // Thermometer count
    logic [2:0] k;
    logic [2:0] k_q;
    logic       y1_q;
    logic       primed;

    always_comb begin
        k = '0;
        for (int i = 1; i <= 7; i++)
            k = k + {2'b00, t[i]};
    end

    // Output word
    logic signed [5:0] stage1;
    logic signed [5:0] delta;

    assign stage1 = y1_q ? 6'sd7 : -6'sd7;
    assign delta  = $signed({3'b000, k}) - $signed({3'b000, k_q});

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            w      <= '0;
            valid  <= 1'b0;
            primed <= 1'b0;
            y1_q   <= 1'b0;
            k_q    <= '0;
        end else begin
            w      <= stage1 + (delta <<< 1);
            valid  <= primed;
            primed <= 1'b1;
            y1_q   <= y1;
            k_q    <= k;
        end
    end

endmodule
