`timescale 1ns/1ps
// Phase generator of sawgrass-ppm: the phases of each 200 ns bit from a 100 MHz clock.
//
// A bit is 20 clocks of 10 ns. A mod-20 counter runs on the rising edge, and time in the bit
// is counted in half clocks h = 0..39 (2 x count at a rising edge, 2 x count + 1 at a falling
// edge). Every phase is one dual-edge output stage (pg_dedge), a rising-edge and a
// falling-edge flop whose XOR is the phase, so a phase changes on either clock edge from one
// flop toggling and never glitches.
//
// Phase table (ns within the bit, on = [on, off)):
//   integ 5-40, 105-140           inh   0-10, 45-110, 145-200
//   hsel  100-200                 clamp 145-170
//   pwr   0-40, 100-140 (WAKE 2)  latch 145-150, 170-185
//   cmp   150-200                 save  155-180
//   dump  185-200
//   bit_out = dec registered at 180, bit_valid high for one clock (180-190).
// A window (inh opening to integ closing) is 10-40 and 110-140. integ rises before inh falls
// at a window's start and falls before inh rises at its end (break before make), and hsel
// changes only while integ is low. Both windows come from the same integ stage.
//
// pwr rises WAKE half clocks before each window opens and falls with integ. For WAKE > 2 the
// wake of window 0 starts in the previous bit. After reset there is no previous bit, but pwr
// is high in reset and stays high into bit 0.
//
// Reset (rst_n = 0): inh = dump = clamp = pwr = 1, every other output 0. The flops reset
// asynchronously (counter to 19), and each output is also forced to its reset value by the
// level of rst_n, so the outputs are defined for as long as rst_n = 0 even before any edge
// (a simulator that starts rst_n at 0 gives no falling edge to an asynchronous reset).
// After rst_n rises, outputs hold their reset values until the first rising clock edge, which
// starts bit 0 (counter 0); falling edges before it change nothing.

module phasegen (
    input  logic clk,
    input  logic rst_n,
    input  logic dec,
    output logic integ,
    output logic hsel,
    output logic pwr,
    output logic inh,
    output logic cmp,
    output logic dump,
    output logic save,
    output logic clamp,
    output logic latch,
    output logic bit_out,
    output logic bit_valid
);

    localparam int WAKE = 2;               // transconductor wake time, half clocks (1..4)
    localparam logic [4:0] LAST = 5'd19;   // counter runs 0..19
    localparam int NPH = 9;

    logic bit_q, valid_q;   // registered decision and its one-clock strobe

    logic [4:0] cnt;        // clock count within the bit, changes on the rising edge
    logic [4:0] cnt_next;
    logic       run;        // 0 from reset until the first rising edge
    logic [5:0] h_rise;     // half-clock index that a rising edge starts
    logic [5:0] h_fall;     // half-clock index that a falling edge starts

    assign cnt_next = (cnt == LAST) ? 5'd0 : cnt + 5'd1;
    assign h_rise   = {cnt_next, 1'b0};
    assign h_fall   = {cnt, 1'b1};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cnt <= LAST;
            run <= 1'b0;
        end else begin
            cnt <= cnt_next;
            run <= 1'b1;
        end
    end

    // h in [on, off), in half clocks
    function automatic logic win(input int h, input int on, input int off);
        win = (h >= on) && (h < off);
    endfunction

    // Phase values for the half clock that starts at h (the table above, times / 5 ns)
    function automatic logic [NPH-1:0] phases(input logic [5:0] h);
        logic p_integ, p_hsel, p_pwr, p_inh, p_cmp, p_dump, p_save, p_clamp, p_latch;
        p_integ = win(h, 1, 8) | win(h, 21, 28);                         // 5-40, 105-140
        p_hsel  = win(h, 20, 40);                                        // 100-200
        p_pwr   = win(h, 2 - WAKE, 8) | win(h, 42 - WAKE, 40)
                | win(h, 22 - WAKE, 28);                                 // 0-40, 100-140
        p_inh   = win(h, 0, 2) | win(h, 9, 22) | win(h, 29, 40);         // 0-10, 45-110, 145-200
        p_clamp = win(h, 29, 34);                                        // 145-170
        p_latch = win(h, 29, 30) | win(h, 34, 37);                       // 145-150, 170-185
        p_cmp   = win(h, 30, 40);                                        // 150-200
        p_save  = win(h, 31, 36);                                        // 155-180
        p_dump  = win(h, 37, 40);                                        // 185-200
        phases  = {p_integ, p_hsel, p_pwr, p_inh, p_cmp, p_dump, p_save, p_clamp, p_latch};
    endfunction

    // reset values, in the order of phases(): pwr, inh, dump and clamp high
    localparam logic [NPH-1:0] PH_RESET = 9'b0_0_1_1_0_1_0_1_0;

    logic [NPH-1:0] d_rise, d_fall, q;

    assign d_rise = phases(h_rise);
    assign d_fall = phases(h_fall);

    genvar i;
    generate
        for (i = 0; i < NPH; i = i + 1) begin : g_ph
            pg_dedge #(.RST(PH_RESET[i])) u_ph (
                .clk(clk), .rst_n(rst_n), .run(run),
                .d_rise(d_rise[i]), .d_fall(d_fall[i]), .q(q[i])
            );
        end
    endgenerate

    // outputs, forced to their reset values while rst_n = 0
    assign {integ, hsel, pwr, inh, cmp, dump, save, clamp, latch} = rst_n ? q : PH_RESET;
    assign bit_out   = rst_n & bit_q;
    assign bit_valid = rst_n & valid_q;

    // decision: dec captured at 180 ns (the rising edge that starts count 18), valid one clock
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            bit_q   <= 1'b0;
            valid_q <= 1'b0;
        end else begin
            valid_q <= (cnt_next == 5'd18);
            if (cnt_next == 5'd18) bit_q <= dec;
        end
    end

endmodule

// Dual-edge output stage: q takes d_rise at each rising edge and d_fall at each falling edge.
// q = qr ^ qf; at a rising edge qr <= d_rise ^ qf, at a falling edge qf <= d_fall ^ qr, so one
// flop toggles per change of q. The falling-edge flop holds until run (the first rising edge
// after reset) so that reset values stand until bit 0 starts.
module pg_dedge #(
    parameter logic RST = 1'b0
) (
    input  logic clk,
    input  logic rst_n,
    input  logic run,
    input  logic d_rise,
    input  logic d_fall,
    output logic q
);
    logic qr, qf;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) qr <= RST;
        else        qr <= d_rise ^ qf;
    end

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)   qf <= 1'b0;
        else if (run) qf <= d_fall ^ qr;
    end

    assign q = qr ^ qf;
endmodule
