`timescale 1ns/1ps
// Successive approximation of the offset bench's input, one step each bit.

module offset_sar (
    input  logic       clk,     // rises late in each bit, after the decision
    input  logic       rst_n,
    input  logic       dec,
    output logic [9:0] code     // Vid = range * (code / 512 - 1), so the first step is zero
);

    logic [9:0] trial;          // the bit under test

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code  <= 10'b10_0000_0000;
            trial <= 10'b10_0000_0000;
        end else if (trial != 10'd0) begin
            // dec = 1 means V1d > V0d: window 0 needs more input, so the bit is kept
            code  <= (dec ? code : code & ~trial) | (trial >> 1);
            trial <= trial >> 1;
        end
    end

endmodule
