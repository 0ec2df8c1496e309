`timescale 1ns/1ps
// Reset test of rtl/phasegen.sv: no output may be unknown (X or Z) during or after reset, and
// during reset every output sits at its reset value (inh = dump = clamp = pwr = 1, every other
// 0).
//
// Cases, each sampled every 2.5 ns:
//   1. rst_n = 0 from time 0 by its declaration (no edge reaches an asynchronous reset) with
//      the clock stopped: outputs must already be known and at their reset values.
//   2. the clock runs with rst_n = 0 (100 ns).
//   3. rst_n released while the clock is high (a falling edge comes first): reset values until
//      the first rising edge, then known outputs over 3 bits.
//   4. reset asserted in the middle of a bit with the clock stopped high: reset values at once.
//   5. released again and run 3 bits: known outputs.
// Prints "unknown_outputs = N" (output samples that were X or Z) and
// "reset_value_errors = M" (samples in reset, or before bit 0 starts, off their reset value).

module tb_reset;
    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic dec = 1'b0;
    logic clk_run = 1'b0;
    wire  integ, hsel, pwr, inh, cmp, dump, save, clamp, latch, bit_out, bit_valid;

    phasegen dut (.clk(clk), .rst_n(rst_n), .dec(dec), .integ(integ), .hsel(hsel), .pwr(pwr),
                  .inh(inh), .cmp(cmp), .dump(dump), .save(save), .clamp(clamp),
                  .latch(latch), .bit_out(bit_out), .bit_valid(bit_valid));

    localparam int NOUT = 11;
    wire [0:NOUT-1] outs = {integ, hsel, pwr, inh, cmp, dump, save, clamp, latch, bit_out,
                            bit_valid};
    // reset values, typed from the interface's reset state
    localparam logic [0:NOUT-1] RESET_VALUES = 11'b001_1010_1000;
    string names [NOUT] = '{"integ", "hsel", "pwr", "inh", "cmp", "dump", "save", "clamp",
                            "latch", "bit_out", "bit_valid"};

    int unknown = 0, wrong = 0, samples = 0;
    bit in_reset_state = 1;   // 1 in reset and after release until the first rising edge

    always @(posedge clk) if (rst_n === 1'b1) in_reset_state = 0;
    always @(negedge rst_n) in_reset_state = 1;

    // clock: rising edges at multiples of 10 ns while clk_run = 1
    always begin
        #5;
        if (clk_run) clk = ~clk;
    end

    task automatic sample();
        samples++;
        for (int i = 0; i < NOUT; i++) begin
            if (outs[i] !== 1'b0 && outs[i] !== 1'b1) begin
                unknown++;
                if (unknown <= 20) $display("UNKNOWN t=%0.1f %s = %b", $realtime, names[i], outs[i]);
            end else if (in_reset_state && outs[i] !== RESET_VALUES[i]) begin
                wrong++;
                if (wrong <= 20) $display("RESET VALUE t=%0.1f %s = %b, expected %b",
                                          $realtime, names[i], outs[i], RESET_VALUES[i]);
            end
        end
    endtask

    initial begin
        // 1: no edge at all yet
        #1 sample();
        #1 sample();
        // 2: clock running in reset (first rising edge at 10 ns)
        clk_run = 1;
        repeat (40) #2.5 sample();      // to 102 ns
        // 3: release at 103 ns (clock high since 100 ns, falling edge at 105, rising at 110)
        #1 rst_n = 1'b1;
        repeat (3 * 80) #2.5 sample();  // 3 bits
        // 4: stop the clock high, assert reset in the middle of a bit
        wait (clk === 1'b1);
        clk_run = 0;
        #1.3 rst_n = 1'b0;
        #0.1 sample();
        repeat (8) #2.5 sample();
        // 5: release and run 3 bits
        rst_n = 1'b1;
        #1 clk_run = 1;
        repeat (3 * 80) #2.5 sample();
        $display("samples = %0d", samples);
        $display("reset_value_errors = %0d", wrong);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end
endmodule
