`timescale 1ns/1ps
// Phase generator of sawgrass-ppm: the phases of each 200 ns bit from a 100 MHz clock.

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

    localparam int WAKE = 2;      // transconductor wake before each window, half clocks (1..4)
    localparam int DECIDE = 18;   // clock of the bit whose rising edge takes dec (180 ns)

    // PHASE TABLE
    // Time in the bit is counted in half clocks h = 0..39 of 5 ns, so that an even h starts at
    // a rising clock edge and an odd h at a falling one. A phase is high in [on, off).
    localparam int NPH = 9;
    localparam int INTEG = 8, PWR = 7, INH = 6, CMP = 5, DUMP = 4, SAVE = 3, CLAMP = 2,
                   LATCH = 1, VALID = 0;

    function automatic logic win(input int h, input int on, input int off);
        return h >= on && h < off;
    endfunction

    function automatic logic [NPH-1:0] phases(input int h);
        logic [NPH-1:0] p;
        p[INTEG] = win(h, 1, 8) | win(h, 21, 28);                       // 5-40, 105-140
        // pwr rises WAKE half clocks before each window opens (10, 110 ns) and falls with
        // integ. Above WAKE = 2 the first wake starts in the previous bit. Bit 0 needs no
        // wake, because pwr is high in reset.
        p[PWR]   = win(h, 2 - WAKE, 8) | win(h, 42 - WAKE, 40) | win(h, 22 - WAKE, 28);
        p[INH]   = win(h, 0, 2) | win(h, 9, 22) | win(h, 29, 40);       // 0-10, 45-110, 145-200
        p[CMP]   = win(h, 30, 40);                                      // 150-200
        p[DUMP]  = win(h, 37, 40);                                      // 185-200
        p[SAVE]  = win(h, 31, 36);                                      // 155-180
        p[CLAMP] = win(h, 29, 34);                                      // 145-170
        p[LATCH] = win(h, 29, 30) | win(h, 34, 37);                     // 145-150, 170-185
        p[VALID] = win(h, 36, 38);                                      // 180-190
        return p;
    endfunction

    localparam logic [NPH-1:0] PH_RESET = 9'b0_1_1_0_1_0_1_0_0;   // pwr inh dump clamp high

    // Phases that change as half clock h starts
    function automatic logic [NPH-1:0] changes(input int h);
        return phases(h) ^ phases((h + 39) % 40);
    endfunction

    // Phases with an edge on a falling clock edge
    function automatic logic [NPH-1:0] falling_phases();
        logic [NPH-1:0] f = '0;
        for (int h = 1; h < 40; h += 2) f |= changes(h);
        return f;
    endfunction

    // Clocks of the bit in which a phase of the group changes, at either edge
    function automatic logic [19:0] busy_clocks(input logic [NPH-1:0] group);
        logic [19:0] c;
        for (int k = 0; k < 20; k++) c[k] = |((changes(2 * k) | changes(2 * k + 1)) & group);
        return c;
    endfunction

    // The window phases repeat in each half-frame and share only clock 0 with the decision
    // phases, so each group has its own clock gate, which passes 6 of the 20 clocks.
    localparam logic [NPH-1:0] FALLING = falling_phases();
    localparam logic [NPH-1:0] WINDOW = 9'b1_1_1_0_0_0_0_0_0;   // integ pwr inh
    localparam logic [19:0] BUSY_WINDOW = busy_clocks(WINDOW);
    localparam logic [19:0] BUSY_DECISION = busy_clocks(~WINDOW) | (20'd1 << DECIDE);

    // COUNTER
    // The state {half, pair, odd} stands for clock 10 half + 2 pair + odd of the bit. Only odd
    // runs on every clock, and pair and half step in the clocks that follow an odd one.
    // pair = IDLE from reset until the first rising edge, which starts bit 0.
    localparam logic [2:0] IDLE = 3'd7;

    logic       odd;
    logic [2:0] pair;
    logic       half;            // hsel
    logic       idle;
    logic [4:0] state;
    logic       clk_count, clk_window, clk_decision;

    assign idle  = (pair == IDLE);
    assign state = {half, pair, odd};

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) odd <= 1'b1;
        else        odd <= ~odd;

    pg_clock_gate u_gate_count (.clk(clk), .enable(odd), .gated(clk_count));

    always_ff @(posedge clk_count or negedge rst_n)
        if (!rst_n) begin
            pair <= IDLE;
            half <= 1'b0;
        end else begin
            pair <= (idle || pair == 3'd4) ? 3'd0 : pair + 3'd1;
            half <= !idle && (half ^ (pair == 3'd4));
        end

    // STATE TABLES
    // The stages read constant tables indexed by the state, so that synthesis sees small
    // functions of five bits and no adder. States with pair above 4 count as idle. Phase
    // values are stored relative to their reset values, so that every stage resets to 0.
    function automatic int clock_of(input int code);   // -1 when idle
        int p = (code >> 1) & 7;
        return p > 4 ? -1 : 10 * (code >> 4) + 2 * p + (code & 1);
    endfunction

    function automatic int next_of(input int code);
        return clock_of(code) < 0 ? 0 : (clock_of(code) + 1) % 20;
    endfunction

    typedef logic [32*NPH-1:0] phase_table_t;   // the entry of state s at [s*NPH +: NPH]

    // after the next rising edge
    function automatic phase_table_t rise_table();
        phase_table_t t;
        for (int code = 0; code < 32; code++)
            t[code*NPH +: NPH] = phases(2 * next_of(code)) ^ PH_RESET;
        return t;
    endfunction

    // after this clock's falling edge, unchanged while idle
    function automatic phase_table_t fall_table();
        phase_table_t t;
        for (int code = 0; code < 32; code++)
            t[code*NPH +: NPH] = clock_of(code) < 0 ? '0 : phases(2 * clock_of(code) + 1) ^ PH_RESET;
        return t;
    endfunction

    // the next clock is one of the given clocks, or the first of bit 0 (start = 1)
    function automatic logic [31:0] next_in(input logic [19:0] clocks, input logic start);
        logic [31:0] t;
        for (int code = 0; code < 32; code++)
            t[code] = clocks[next_of(code)] | (start & clock_of(code) < 0);
        return t;
    endfunction

    localparam phase_table_t D_RISE = rise_table();
    localparam phase_table_t D_FALL = fall_table();
    localparam logic [31:0] OPEN_WINDOW = next_in(BUSY_WINDOW, 1'b1);
    localparam logic [31:0] OPEN_DECISION = next_in(BUSY_DECISION, 1'b1);
    localparam logic [31:0] TAKE_DEC = next_in(20'd1 << DECIDE, 1'b0);

    // PHASE STAGES
    // A phase with edges on both clock edges is the XOR of a rising-edge and a falling-edge
    // flop, one of which toggles at each change, so the phase never glitches. Both flops of a
    // stage sit on their group's gated clock, which passes only the clocks in which a phase of
    // the group changes and the first clock after reset.
    logic [NPH-1:0] d_rise, d_fall, q_rise, q_fall, q;

    assign d_rise = D_RISE[state*NPH +: NPH];
    assign d_fall = D_FALL[state*NPH +: NPH];

    pg_clock_gate u_gate_window (.clk(clk), .enable(OPEN_WINDOW[state]), .gated(clk_window));
    pg_clock_gate #(.DRIVE(4)) u_gate_decision (.clk(clk), .enable(OPEN_DECISION[state]),
                                                .gated(clk_decision));

    for (genvar i = 0; i < NPH; i++) begin : g_phase
        logic clk_group;
        assign clk_group = WINDOW[i] ? clk_window : clk_decision;

        always_ff @(posedge clk_group or negedge rst_n)
            if (!rst_n) q_rise[i] <= 1'b0;
            else        q_rise[i] <= d_rise[i] ^ q_fall[i];

        if (FALLING[i]) begin : g_fall
            always_ff @(negedge clk_group or negedge rst_n)
                if (!rst_n) q_fall[i] <= 1'b0;
                else        q_fall[i] <= d_fall[i] ^ q_rise[i];
        end else begin : g_rise_only
            assign q_fall[i] = 1'b0;
        end
    end

    assign q = q_rise ^ q_fall;

    // DECISION
    logic bit_q;

    always_ff @(posedge clk_decision or negedge rst_n)
        if (!rst_n)                bit_q <= 1'b0;
        else if (TAKE_DEC[state])  bit_q <= dec;

    // OUTPUTS
    // rst_n also forces the reset values by its level, so that the outputs are known in reset
    // before any edge has reached the flops.
    assign {integ, pwr, inh, cmp, dump, save, clamp, latch, bit_valid} = PH_RESET ^ ({NPH{rst_n}} & q);
    assign hsel    = rst_n & half;
    assign bit_out = rst_n & bit_q;

endmodule

// Clock gate: the platform's latch-based cell in synthesis, its behaviour in simulation.
// enable is taken while clk is low and passes or blocks the next high half period.
module pg_clock_gate #(
    parameter int DRIVE = 1   // cell size, 1, 2 or 4
) (
    input  logic clk,
    input  logic enable,
    output logic gated
);
`ifdef SYNTHESIS
    if (DRIVE == 4) begin : g_cell
        sky130_fd_sc_hd__dlclkp_4 u_cell (.CLK(clk), .GATE(enable), .GCLK(gated));
    end else if (DRIVE == 2) begin : g_cell
        sky130_fd_sc_hd__dlclkp_2 u_cell (.CLK(clk), .GATE(enable), .GCLK(gated));
    end else begin : g_cell
        sky130_fd_sc_hd__dlclkp_1 u_cell (.CLK(clk), .GATE(enable), .GCLK(gated));
    end
`else
    logic pass;
    always_latch if (!clk) pass = enable;
    assign gated = clk & pass;
`endif
endmodule
