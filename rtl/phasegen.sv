`timescale 1ns/1ps
// phasegen: phase generator of sawgrass-ppm.
//
// A bit is 200 ns = 20 clocks of 10 ns (100 MHz). A mod-20 counter runs on the rising edge;
// each phase is decoded from the counter and registered on BOTH clock edges, so every phase edge
// sits on a clock edge (rising at 10k ns, falling at 10k + 5 ns within the bit).
//
// Phase table (ns within the bit, on = [on, off)):
//   int0  5-40              inh   0-10, 45-110, 145-200 (off 10-45 and 110-145)
//   int1  105-140           clamp 145-170
//   latch 145-150, 170-185  cmp   150-180
//   save  155-180           dump  185-200
//   bit_out = dec registered at 180, bit_valid high for one clock (180-190).
// A window (inh opening to int opening) is 10-40 and 110-140. int0/int1 close before inh
// opens (make-before-break at a window's start) and open before inh closes (break-before-make
// at its end).
//
// Time in the bit is counted in half clocks h = 0..39 (h = 2 x count at a rising edge,
// 2 x count + 1 at a falling edge). Every phase is one dual-edge output stage (pg_dedge): a
// rising-edge and a falling-edge flop whose XOR is the phase, so the phase changes on either
// edge from one flop toggling (no glitch), and int0 and int1 have identical logic paths: the
// same window compare and the same output stage, with only their constants different.
//
// Reset (rst_n = 0): inh = dump = clamp = 1, every other output 0. The flops reset
// asynchronously (counter to 19), and each output is also forced to its reset value by the
// level of rst_n, so the outputs are defined for as long as rst_n = 0 even before any edge
// (a simulator that starts rst_n at 0 gives no falling edge to an asynchronous reset).
// After rst_n rises, outputs hold their reset values until the first rising clock edge, which
// starts bit 0 (counter 0); falling edges before it change nothing.

module phasegen (
    input  logic clk,
    input  logic rst_n,
    input  logic dec,
    output logic int0,
    output logic int1,
    output logic inh,
    output logic cmp,
    output logic dump,
    output logic save,
    output logic clamp,
    output logic latch,
    output logic bit_out,
    output logic bit_valid
);

    logic bit_q, valid_q;   // registered decision and its one-clock strobe

    localparam logic [4:0] LAST = 5'd19;   // counter runs 0..19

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

    // h in [on, off): one window of the phase table, in half clocks
    function automatic logic win(input logic [5:0] h, input logic [5:0] on, input logic [5:0] off);
        win = (h >= on) && (h < off);
    endfunction

    // Phase values for the half clock that starts at h (the table above, times / 5 ns)
    function automatic logic [7:0] phases(input logic [5:0] h);
        logic p_int0, p_int1, p_inh, p_cmp, p_dump, p_save, p_clamp, p_latch;
        p_int0  = win(h, 6'd1, 6'd8);                                   //   5 -  40
        p_int1  = win(h, 6'd21, 6'd28);                                 // 105 - 140
        p_inh   = win(h, 6'd0, 6'd2) | win(h, 6'd9, 6'd22) | win(h, 6'd29, 6'd40);
                                                                        // 0-10, 45-110, 145-200
        p_clamp = win(h, 6'd29, 6'd34);                                 // 145 - 170
        p_latch = win(h, 6'd29, 6'd30) | win(h, 6'd34, 6'd37);          // 145-150, 170-185
        p_cmp   = win(h, 6'd30, 6'd36);                                 // 150 - 180
        p_save  = win(h, 6'd31, 6'd36);                                 // 155 - 180
        p_dump  = win(h, 6'd37, 6'd40);                                 // 185 - 200
        phases  = {p_int0, p_int1, p_inh, p_cmp, p_dump, p_save, p_clamp, p_latch};
    endfunction

    logic [7:0] d_rise, d_fall, q;
    // reset values, same order as phases(): inh, dump and clamp high
    localparam logic [7:0] PH_RESET = 8'b0010_1010;

    assign d_rise = phases(h_rise);
    assign d_fall = phases(h_fall);

    genvar i;
    generate
        for (i = 0; i < 8; i = i + 1) begin : g_ph
            pg_dedge #(.RST(PH_RESET[i])) u_ph (
                .clk(clk), .rst_n(rst_n), .run(run),
                .d_rise(d_rise[i]), .d_fall(d_fall[i]), .q(q[i])
            );
        end
    endgenerate

    // outputs: the registered phases, forced to their reset values while rst_n = 0
    assign {int0, int1, inh, cmp, dump, save, clamp, latch} = rst_n ? q : PH_RESET;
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
