`timescale 1ns/1ps
// Self-checking bench of rtl/phasegen.sv against a reference model of the phase table.
//
// The reference is the table itself (ns within the bit, on = [on, off)), typed in from the
// architecture's section 2, not from the RTL:
//   int0 5-40 | int1 105-140 | inh 0-10, 45-110, 145-200 | cmp 150-180 | dump 185-200
//   save 155-180 | clamp 145-170 | latch 145-150, 170-185 | bit_valid 180-190
//   bit_out = dec at 180 ns, held until the next 180 ns; reset: inh = dump = clamp = 1, rest 0.
// Bit 0 starts at the first rising clock edge after rst_n rises.
//
// Checks, at the middle of every half clock (t = 2.5 + 5k ns):
//   - each output against the reference (reset values in reset and until bit 0 starts);
//   - the number of changes of each output since the previous sample against the reference's
//     (catches glitches and extra or missing edges between samples);
//   - bit_out against a random dec (fixed seed), changed at 100 ns of each bit.
// Runs 12 bits, a reset asserted in the middle of a bit and released while the clock is high
// (so a falling edge comes before the first rising edge), then 12 more bits.
// Prints "failures = N" (N failed checks) and "checks = M".

module tb_phasegen;
    logic clk, rst_n, dec;
    wire  int0, int1, inh, cmp, dump, save, clamp, latch, bit_out, bit_valid;

    phasegen dut (.clk(clk), .rst_n(rst_n), .dec(dec), .int0(int0), .int1(int1), .inh(inh),
                  .cmp(cmp), .dump(dump), .save(save), .clamp(clamp), .latch(latch),
                  .bit_out(bit_out), .bit_valid(bit_valid));

    localparam int NPH = 9;   // int0 int1 inh cmp dump save clamp latch bit_valid
    wire [0:NPH-1] ph = {int0, int1, inh, cmp, dump, save, clamp, latch, bit_valid};
    string names [NPH] = '{"int0", "int1", "inh", "cmp", "dump", "save", "clamp", "latch",
                           "bit_valid"};

    // reference: on/off times (ns within the bit), up to three windows per output
    real ref_on  [NPH][3];
    real ref_off [NPH][3];
    bit  ref_rst [NPH];
    initial begin
        for (int p = 0; p < NPH; p++)
            for (int w = 0; w < 3; w++) begin ref_on[p][w] = -1; ref_off[p][w] = -1; end
        ref_on[0][0] = 5;   ref_off[0][0] = 40;                        // int0
        ref_on[1][0] = 105; ref_off[1][0] = 140;                       // int1
        ref_on[2][0] = 0;   ref_off[2][0] = 10;                        // inh
        ref_on[2][1] = 45;  ref_off[2][1] = 110;
        ref_on[2][2] = 145; ref_off[2][2] = 200;
        ref_on[3][0] = 150; ref_off[3][0] = 180;                       // cmp
        ref_on[4][0] = 185; ref_off[4][0] = 200;                       // dump
        ref_on[5][0] = 155; ref_off[5][0] = 180;                       // save
        ref_on[6][0] = 145; ref_off[6][0] = 170;                       // clamp
        ref_on[7][0] = 145; ref_off[7][0] = 150;                       // latch
        ref_on[7][1] = 170; ref_off[7][1] = 185;
        ref_on[8][0] = 180; ref_off[8][0] = 190;                       // bit_valid
        for (int p = 0; p < NPH; p++) ref_rst[p] = 0;
        ref_rst[2] = 1; ref_rst[4] = 1; ref_rst[6] = 1;                // inh, dump, clamp
    end

    function automatic bit ref_val(int p, bit running, real tb);
        if (!running) return ref_rst[p];
        for (int w = 0; w < 3; w++)
            if (ref_on[p][w] >= 0 && tb >= ref_on[p][w] && tb < ref_off[p][w]) return 1;
        return 0;
    endfunction

    // clock: rising edges at multiples of 10 ns
    initial begin
        clk = 1'b1;
        forever #5 clk = ~clk;
    end

    // reference state: running from the first rising edge after rst_n rises, bit start t0
    bit  running = 0;
    real t0 = 0;
    always @(negedge rst_n) running = 0;
    always @(posedge clk) if (rst_n === 1'b1 && !running) begin running = 1; t0 = $realtime; end

    // change counters since the previous sample
    int n_ev [NPH + 1];
    for (genvar g = 0; g < NPH; g++) begin : g_ev
        always @(ph[g]) n_ev[g]++;
    end
    always @(bit_out) n_ev[NPH]++;

    int failures = 0, checks = 0;
    bit exp_prev [NPH + 1];
    bit have_prev = 0;
    bit exp_bit = 0;        // reference bit_out
    integer seed = 20240517;

    task automatic check(int idx, string name, logic got, bit exp);
        checks++;
        if (got !== exp) begin
            failures++;
            if (failures <= 20) $display("FAIL t=%0.1f %s = %b, expected %b", $realtime, name, got, exp);
        end
        if (have_prev) begin
            int want = (exp != exp_prev[idx]) ? 1 : 0;
            checks++;
            if (n_ev[idx] != want) begin
                failures++;
                if (failures <= 20)
                    $display("FAIL t=%0.1f %s changed %0d times since the last sample, expected %0d",
                             $realtime, name, n_ev[idx], want);
            end
        end
        exp_prev[idx] = exp;
        n_ev[idx] = 0;
    endtask

    // samples at the middle of every half clock
    initial begin
        #2.5;
        forever begin
            real tb;
            tb = running ? ($realtime - t0) - 200.0 * $floor(($realtime - t0) / 200.0) : 0;
            if (!running) exp_bit = 0;
            else if (tb >= 180 && tb < 185) exp_bit = dec;   // dec is held from 100 to 300 ns
            for (int p = 0; p < NPH; p++) check(p, names[p], ph[p], ref_val(p, running, tb));
            check(NPH, "bit_out", bit_out, running ? exp_bit : 0);
            have_prev = 1;
            #5;
        end
    end

    // dec: a new random value at 100 ns of each bit
    always @(posedge clk) if (running && (($realtime - t0) - 200.0 * $floor(($realtime - t0) / 200.0)) == 100)
        dec <= $random(seed) & 1;

    initial begin
        dec = 0;
        rst_n = 1'b0;
        #397 rst_n = 1'b1;           // between a falling edge (395) and the rising edge at 400
        #(12 * 200 + 76) rst_n = 1'b0;   // reset in the middle of a bit (2873 ns)
        #229 rst_n = 1'b1;           // 3102 ns: clock high, a falling edge (3105) before 3110
        #(12 * 200 + 20);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end
endmodule
