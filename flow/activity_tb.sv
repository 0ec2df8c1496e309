`timescale 1ns/1ps
// Activity bench of the phase generator for the power figure: 100 MHz clock, reset, then 64
// bits with dec from a PRBS7 at the comparator's times (decided at 172 ns, cleared by clamp
// at 145 ns of the next bit). Only the 64 bits are dumped, so the activity excludes reset.
module activity_tb;
    localparam int BITS = 64;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic dec = 1'b0;
    logic integ, hsel, pwr, inh, cmp, dump, save, clamp, latch, bit_out, bit_valid;
    logic [6:0] prbs = 7'h0B;

    phasegen dut (
        .clk(clk), .rst_n(rst_n), .dec(dec),
        .integ(integ), .hsel(hsel), .pwr(pwr), .inh(inh), .cmp(cmp), .dump(dump),
        .save(save), .clamp(clamp), .latch(latch), .bit_out(bit_out), .bit_valid(bit_valid)
    );

    always #5 clk = ~clk;

    initial begin
        string vcd;
        if (!$value$plusargs("vcd=%s", vcd)) begin
            $display("error: no +vcd=FILE");
            $finish;
        end

        repeat (3) @(posedge clk);
        #2 rst_n = 1'b1;

        // bit 0 starts at the next rising edge
        @(posedge clk);
        $dumpfile(vcd);
        $dumpvars(0, dut);
        repeat (BITS) begin
            #145.5 dec = 1'b0;
            #26.5 dec = prbs[6];
            prbs = {prbs[5:0], prbs[6] ^ prbs[5]};
            #28;
        end
        $dumpflush;
        $display("activity bits = %0d", BITS);
        $finish;
    end
endmodule
