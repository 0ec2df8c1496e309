`timescale 1ns/1ps
// Self-checking bench of rtl/phasegen.sv against a reference model of the phase table.
//
// The reference is the table itself (ns within the bit, on = [on, off)), typed in from the
// interface, not from the RTL:
//   integ 5-40, 105-140 | hsel 100-200 | pwr from 5 x WAKE ns before 10 and 110 to 40 and 140
//   inh 0-10, 45-110, 145-200 | cmp 150-200 | dump 185-200 | save 155-180 | clamp 145-170
//   latch 145-150, 170-185 | bit_valid 180-190
//   bit_out = dec at 180 ns, held until the next 180 ns
//   reset: inh = dump = clamp = pwr = 1, rest 0
// Bit 0 starts at the first rising clock edge after rst_n rises. WAKE (half clocks) is this
// bench's parameter and must equal the RTL's, which is checked unless NETLIST is defined (a
// gate-level netlist has no WAKE).
//
// Checks, at the middle of every half clock (t = 2.5 + 5k ns):
//   - each output against the reference (reset values in reset and until bit 0 starts);
//   - the number of changes of each output since the previous sample against the reference's
//     (catches glitches and extra or missing edges between samples);
//   - bit_out against a random dec (fixed seed), changed at 100 ns of each bit.
// Checks at every edge of hsel, inh and integ:
//   - hsel changes only while integ is low, at least a half clock from any integ edge;
//   - integ rises before inh falls and falls before inh rises (break before make), at least
//     a half clock apart;
//   - both windows of a bit (inh falling to integ falling) and both integ pulses are equally
//     long.
// Runs 12 bits, a reset asserted in the middle of a bit and released while the clock is high
// (so a falling edge comes before the first rising edge), then 12 more bits.
// Prints "failures = N" (N failed checks) and "checks = M".

module tb_phasegen;
    parameter int WAKE = 2;

    logic clk, rst_n, dec;
    wire  integ, hsel, pwr, inh, cmp, dump, save, clamp, latch, bit_out, bit_valid;

    phasegen dut (.clk(clk), .rst_n(rst_n), .dec(dec), .integ(integ), .hsel(hsel), .pwr(pwr),
                  .inh(inh), .cmp(cmp), .dump(dump), .save(save), .clamp(clamp),
                  .latch(latch), .bit_out(bit_out), .bit_valid(bit_valid));

    localparam int NPH = 10;   // integ hsel pwr inh cmp dump save clamp latch bit_valid
    wire [0:NPH-1] ph = {integ, hsel, pwr, inh, cmp, dump, save, clamp, latch, bit_valid};
    string names [NPH] = '{"integ", "hsel", "pwr", "inh", "cmp", "dump", "save", "clamp",
                           "latch", "bit_valid"};

    int failures = 0, checks = 0;

    task automatic fail(string text);
        failures++;
        if (failures <= 20) $display("FAIL t=%0.1f %s", $realtime, text);
    endtask

    // reference: on/off times (ns within the bit), up to three windows per output
    real ref_on  [NPH][3];
    real ref_off [NPH][3];
    bit  ref_rst [NPH];
    initial begin
        real wake_on;
        for (int p = 0; p < NPH; p++)
            for (int w = 0; w < 3; w++) begin ref_on[p][w] = -1; ref_off[p][w] = -1; end
        wake_on = 10 - 5 * WAKE;
        ref_on[0][0] = 5;   ref_off[0][0] = 40;                        // integ
        ref_on[0][1] = 105; ref_off[0][1] = 140;
        ref_on[1][0] = 100; ref_off[1][0] = 200;                       // hsel
        ref_on[2][0] = wake_on < 0 ? 0 : wake_on; ref_off[2][0] = 40;  // pwr
        ref_on[2][1] = 100 + wake_on; ref_off[2][1] = 140;
        if (wake_on < 0) begin ref_on[2][2] = 200 + wake_on; ref_off[2][2] = 200; end
        ref_on[3][0] = 0;   ref_off[3][0] = 10;                        // inh
        ref_on[3][1] = 45;  ref_off[3][1] = 110;
        ref_on[3][2] = 145; ref_off[3][2] = 200;
        ref_on[4][0] = 150; ref_off[4][0] = 200;                       // cmp
        ref_on[5][0] = 185; ref_off[5][0] = 200;                       // dump
        ref_on[6][0] = 155; ref_off[6][0] = 180;                       // save
        ref_on[7][0] = 145; ref_off[7][0] = 170;                       // clamp
        ref_on[8][0] = 145; ref_off[8][0] = 150;                       // latch
        ref_on[8][1] = 170; ref_off[8][1] = 185;
        ref_on[9][0] = 180; ref_off[9][0] = 190;                       // bit_valid
        for (int p = 0; p < NPH; p++) ref_rst[p] = 0;
        ref_rst[2] = 1; ref_rst[3] = 1; ref_rst[5] = 1; ref_rst[7] = 1;   // pwr inh dump clamp
`ifndef NETLIST
        if (dut.WAKE != WAKE) begin
            $display("error: the RTL's WAKE is %0d, the bench's %0d", dut.WAKE, WAKE);
            $finish;
        end
`endif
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

    // SAMPLED CHECKS
    int n_ev [NPH + 1];
    for (genvar g = 0; g < NPH; g++) begin : g_ev
        always @(ph[g]) n_ev[g]++;
    end
    always @(bit_out) n_ev[NPH]++;

    bit exp_prev [NPH + 1];
    bit have_prev = 0;
    bit exp_bit = 0;        // reference bit_out
    integer seed = 20240517;

    task automatic check(int idx, string name, logic got, bit exp);
        checks++;
        if (got !== exp) fail($sformatf("%s = %b, expected %b", name, got, exp));
        if (have_prev) begin
            int want = (exp != exp_prev[idx]) ? 1 : 0;
            checks++;
            if (n_ev[idx] != want)
                fail($sformatf("%s changed %0d times since the last sample, expected %0d",
                               name, n_ev[idx], want));
        end
        exp_prev[idx] = exp;
        n_ev[idx] = 0;
    endtask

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

    // EDGE ORDER
    // Edges of integ, hsel and inh must lie at least a half clock apart where the order matters.
    realtime t_integ = -1000, t_hsel = -1000, t_inh = -1000;

    always @(integ) if (rst_n === 1'b1) begin
        t_integ = $realtime;
        checks++;
        if ($realtime - t_hsel < 4.9) fail("integ changed within a half clock of hsel");
        checks++;
        if ($realtime - t_inh < 4.9) fail("integ changed within a half clock of inh");
    end

    always @(hsel) if (rst_n === 1'b1) begin
        t_hsel = $realtime;
        checks++;
        if (integ !== 1'b0) fail("hsel changed while integ is high");
        checks++;
        if ($realtime - t_integ < 4.9) fail("hsel changed within a half clock of integ");
    end

    always @(inh) if (rst_n === 1'b1) begin
        t_inh = $realtime;
        checks++;
        if (inh === 1'b0 && integ !== 1'b1) fail("inh fell before integ rose");
        if (inh === 1'b1 && integ !== 1'b0) fail("inh rose before integ fell");
        checks++;
        if ($realtime - t_integ < 4.9) fail("inh changed within a half clock of integ");
    end

    // WINDOW LENGTHS
    // Each half-frame's window (inh falling to integ falling) and integ pulse, compared between
    // the two halves of a bit.
    realtime t_inh_fall = -1, t_integ_rise = -1;
    realtime window [2], pulse [2];
    bit      seen [2];
    always @(negedge inh) if (rst_n === 1'b1) t_inh_fall = $realtime;
    always @(posedge integ) if (rst_n === 1'b1) t_integ_rise = $realtime;
    always @(negedge rst_n) begin seen[0] = 0; seen[1] = 0; t_inh_fall = -1; t_integ_rise = -1; end
    always @(negedge integ) if (rst_n === 1'b1 && t_inh_fall >= 0 && t_integ_rise >= 0) begin
        int half;
        half = hsel ? 1 : 0;
        window[half] = $realtime - t_inh_fall;
        pulse[half] = $realtime - t_integ_rise;
        seen[half] = 1;
        if (half == 1 && seen[0]) begin
            checks++;
            if (window[0] != window[1])
                fail($sformatf("windows of %0.1f and %0.1f ns", window[0], window[1]));
            checks++;
            if (pulse[0] != pulse[1])
                fail($sformatf("integ pulses of %0.1f and %0.1f ns", pulse[0], pulse[1]));
            seen[0] = 0;
            seen[1] = 0;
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
