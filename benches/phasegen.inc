* phasegen.inc: the phase generator (rtl/phasegen.sv) in ngspice, through d_cosim and Icarus.
*
* Include it in a deck and instantiate
*   xpg clk rst_n dec int hsel pwr inh cmp dump save clamp latch bit_out bit_valid phasegen_cosim
* clk, rst_n and dec are analog nets (threshold vdd/2); the eleven outputs are full-swing analog
* levels (0 / {vdd}) with 200 ps edges, to be loaded by the IP's own phase drivers.
* Needs build/rtl/phasegen.vvp, built by
*   iverilog -g2012 -o build/rtl/phasegen.vvp rtl/phasegen.sv
*
* Timing: the bridges' and d_cosim's own delays are set to 1 ps, so an output starts its 200 ps
* ramp at the clock's threshold crossing; its midpoint comes 0.11 ns after that crossing, and
* bpnet's gate nets (int0_g, inh_g, ...) switch 0.24-0.32 ns after it (tt, 1.8 V).
* Reset: rst_n = 0 holds inh = dump = clamp = pwr = 1 and every other output at 0 (from the first
* 0.2 ns of a run). The first rising clock edge after rst_n rises starts bit 0. A release that
* crosses vdd/2 together with that clock edge also started bit 0 at it (ngspice 45, Icarus 13),
* but a release between the two edges before it (for T0 = 1200 ns: 1191-1199 ns) is clear of any
* race.
*
* d_cosim port order: one input list and one output list in the module's declaration order
* (clk rst_n dec; integ hsel pwr inh cmp dump save clamp latch bit_out bit_valid). The RTL's
* integ is the net int here, since int is a keyword of SystemVerilog.

.subckt phasegen_cosim clk rst_n dec int hsel pwr inh cmp dump save clamp latch bit_out bit_valid

apg_in [clk rst_n dec] [clk_d rst_n_d dec_d] pg_adc
.model pg_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)

apg [clk_d rst_n_d dec_d]
+ [int_d hsel_d pwr_d inh_d cmp_d dump_d save_d clamp_d latch_d bit_out_d bit_valid_d] pg_vvp
.model pg_vvp d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/phasegen.vvp"] delay=1p)

apg_out [int_d hsel_d pwr_d inh_d cmp_d dump_d save_d clamp_d latch_d bit_out_d bit_valid_d]
+ [int hsel pwr inh cmp dump save clamp latch bit_out bit_valid] pg_dac
.model pg_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=200p t_fall=200p)

.ends phasegen_cosim
