decode: the whole circuit decodes 16 PRBS7 2-PPM symbols at 50 mV differential pulse peaks
* bias, bpi_core and comparator, joined as in cells/sawgrass.spice, run by the phase generator
* (rtl/phasegen.sv through d_cosim); squarer pulses through 1 kohm a side; clock through 50 ohm
* with 200 ps edges. The blocks sit at the deck's top level, so that probes into the core
* (xcore.xbp.*) reach its extracted netlist as well as its schematic.
* The generator is held in reset until 1192.5 ns; bit k starts at T0 + 200k ns (T0 = 1200 ns).
* The deck writes its waveforms; benches/measure.py (the post step) prints correct (bits
* whose bit_out, read 185 ns into the bit while bit_valid is high, equals the symbol sent),
* window0_ns and window1_ns (inh_g falling to int0_g / int1_g falling, the analog switch edges
* inside bpnet, first bit; design review R1), window_diff_ns (the largest |window1 - window0| of
* the 16 bits), residual_mv (the largest |Vcin| 149.5 ns into a bit, just before cmp closes),
* vcin_margin_mv (the smallest Vcin 169 ns into a bit, just before the latch regenerates, signed
* toward the symbol sent),
* power_mw (average vdd power over the 16 bits, the 10 uA reference included: it is drawn
* from vdd) and energy_pj (power / 5 Mbit/s).
.include cells/bpi_core.spice
.include benches/phasegen.inc
.include $ROOT/build/stim/clock.inc
.include $ROOT/build/stim/decode_sq.inc
Vdd vdd 0 {vdd}
Iref vdd iref 10u
Vcm sq_cm 0 {vcm}
Rsq_p sq_p inp 1k
Rsq_n sq_n inn 1k
xbias vdd 0 iref vcmref vdmp ib_ota ib_cmfb ib_cmp bias
xcore vdd 0 inp inn outp outm cinp cinm vcmref vdmp ib_ota ib_cmfb int hsel inh pwr cmp dump bpi_core
xcmp vdd 0 cinp cinm ib_cmp save clamp latch dec decb comparator
xpg clk rst_n dec int hsel pwr inh cmp dump save clamp latch bit_out bit_valid phasegen_cosim
.control
save v(bit_out) v(bit_valid) i(vdd) v(xcore.xbp.inh_g) v(xcore.xbp.int0_g)
+ v(xcore.xbp.int1_g) v(xcore.xbp.c0p) v(xcore.xbp.c0m) v(xcore.xbp.c1p)
+ v(xcore.xbp.c1m) v(cinp) v(cinm) v(dec) v(inp) v(inn)
* steps up to 0.5 ns: at tt the same decisions and power within 0.01 % of 0.2 ns steps
tran 0.2n 4.42u 0 0.5n
set wr_singlescale
set wr_vecnames
* raw waveforms for benches/measure.py (the figures) and scripts/demo.py (the plot)
wrdata decode_meas.txt v(bit_out) v(bit_valid) v(xcore.xbp.inh_g) v(xcore.xbp.int0_g)
+ v(xcore.xbp.int1_g) v(cinp) v(cinm) i(vdd)
wrdata decode_waves.txt v(inp)-v(inn) v(xcore.xbp.c0p)-v(xcore.xbp.c0m)
+ v(xcore.xbp.c1p)-v(xcore.xbp.c1m) v(cinp)-v(cinm) v(dec) v(bit_out)
+ v(bit_valid)
.endc
.end
