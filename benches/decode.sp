decode: the whole circuit decodes 16 PRBS7 2-PPM symbols at 50 mV differential pulse peaks
* sawgrass (bias, bpi_core, comparator) run by the phase generator (rtl/phasegen.sv through
* d_cosim); squarer pulses through 1 kohm a side; clock through 50 ohm with 200 ps edges.
* The generator is held in reset until 392.5 ns; bit k starts at T0 + 200k ns (T0 = 400 ns).
* The deck writes its waveforms; benches/measure.py (the post step) prints correct (bits
* whose bit_out, read 185 ns into the bit while bit_valid is high, equals the symbol sent),
* window0_ns and window1_ns (inh_g falling to int0_g / int1_g falling, the analog switch edges
* inside bpnet, first bit; design review R1), power_mw (average vdd power over the 16 bits,
* the 10 uA reference included: it is drawn from vdd) and energy_pj (power / 5 Mbit/s).
.include cells/bpi_core.spice
.include cells/sawgrass.spice
.include benches/phasegen.inc
.include $ROOT/build/stim/clock.inc
.include $ROOT/build/stim/decode_sq.inc
Vdd vdd 0 {vdd}
Iref vdd iref 10u
Vcm sq_cm 0 {vcm}
Rsq_p sq_p inp 1k
Rsq_n sq_n inn 1k
xdut vdd 0 iref inp inn int0 int1 inh cmp dump save clamp latch dec decb sawgrass
xpg clk rst_n dec int0 int1 inh cmp dump save clamp latch bit_out bit_valid phasegen_cosim
.control
save v(bit_out) v(bit_valid) i(vdd) v(xdut.xcore.xbp.inh_g) v(xdut.xcore.xbp.int0_g)
+ v(xdut.xcore.xbp.int1_g) v(xdut.xcore.xbp.c0p) v(xdut.xcore.xbp.c0m) v(xdut.xcore.xbp.c1p)
+ v(xdut.xcore.xbp.c1m) v(xdut.cinp) v(xdut.cinm) v(dec) v(inp) v(inn)
tran 0.2n 3.62u
set wr_singlescale
set wr_vecnames
* raw waveforms for benches/measure.py (the figures) and scripts/demo.py (the plot)
wrdata decode_meas.txt v(bit_out) v(bit_valid) v(xdut.xcore.xbp.inh_g) v(xdut.xcore.xbp.int0_g)
+ v(xdut.xcore.xbp.int1_g) i(vdd)
wrdata decode_waves.txt v(inp)-v(inn) v(xdut.xcore.xbp.c0p)-v(xdut.xcore.xbp.c0m)
+ v(xdut.xcore.xbp.c1p)-v(xdut.xcore.xbp.c1m) v(xdut.cinp)-v(xdut.cinm) v(dec) v(bit_out)
+ v(bit_valid)
.endc
.end
