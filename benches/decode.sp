decode: the whole circuit decodes 16 PRBS7 2-PPM symbols at 50 mV differential pulse peaks
* sawgrass (bias, bpi_core, comparator) run by the phase generator (rtl/phasegen.sv through
* d_cosim); squarer pulses through 1 kohm a side; clock through 50 ohm with 200 ps edges.
* The generator is held in reset until 392.5 ns; bit k starts at T0 + 200k ns (T0 = 400 ns).
* Prints correct (bits whose bit_out, read while bit_valid is high, equals the symbol sent),
* window0_ns and window1_ns (inh_g falling to int0_g / int1_g falling, the analog switch edges
* inside bpnet, first bit; design review R1), power_mw (average vdd power over the 16 bits,
* the 10 uA reference included: it is drawn from vdd) and energy_pj (power / 5 Mbit/s).
.include cells/bpi_core.spice
.include cells/sawgrass.spice
.include benches/phasegen.inc
.include $ROOT/build/stim/clock.inc
.include $ROOT/build/stim/decode_sq.inc
.include $ROOT/build/stim/decode_bits.inc
.csparam vdd_cs = {vdd}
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
tran 50p 3.62u
let vh = vdd_cs / 2
* decisions: bit_out is registered at 180 ns of the bit; read it 185 ns in, mid bit_valid
let k = 0
let correct = 0
let rest = sent_word
while k < nbits
  let sent = rest - 2 * floor(rest / 2)
  let rest = floor(rest / 2)
  let t_read = t0 + k * 200e-9 + 185e-9
  meas tran b_out find v(bit_out) at=$&t_read
  meas tran b_valid find v(bit_valid) at=$&t_read
  let got = b_out gt vh
  if b_valid gt vh
    if got = sent
      let correct = correct + 1
    end
  end
  echo "bit $&k sent $&sent decided $&got"
  let k = k + 1
end
echo "correct = $&correct"
* window lengths of the first bit, from the analog switch edges
let t_from = t0
meas tran t_inh0 when v(xdut.xcore.xbp.inh_g)=$&vh fall=1 td=$&t_from
meas tran t_int0 when v(xdut.xcore.xbp.int0_g)=$&vh fall=1 td=$&t_inh0
meas tran t_inh1 when v(xdut.xcore.xbp.inh_g)=$&vh fall=2 td=$&t_from
meas tran t_int1 when v(xdut.xcore.xbp.int1_g)=$&vh fall=1 td=$&t_inh1
let window0 = (t_int0 - t_inh0) * 1e9
let window1 = (t_int1 - t_inh1) * 1e9
echo "window0_ns = $&window0"
echo "window1_ns = $&window1"
* power over the 16 bits
let t_stop = t0 + nbits * 200e-9
meas tran i_avg avg i(vdd) from=$&t0 to=$&t_stop
let power = -i_avg * vdd_cs * 1e3
let energy = power * 1e-3 / 5e6 * 1e12
echo "power_mw = $&power"
echo "energy_pj = $&energy"
* waveforms for the datasheet plot (make demo), written into this run's folder
wrdata decode_waves.txt v(inp)-v(inn) v(xdut.xcore.xbp.c0p)-v(xdut.xcore.xbp.c0m)
+ v(xdut.xcore.xbp.c1p)-v(xdut.xcore.xbp.c1m) v(xdut.cinp)-v(xdut.cinm) v(dec) v(bit_out)
+ v(bit_valid)
.endc
.end
