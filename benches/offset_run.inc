* Shared body of the offset benches (offset.sp, offset_sch.sp, offset_case_s1.sp). The deck before
* it defines xbias, xcore and xcmp and includes the search's bits and squarer sources
* (build/stim/offset_bits.inc and offset_search_sq.inc, or their case_s1 copies).
* One run is one mismatch sample, searched in one transient over successive bits of the phase
* table. The lead-in bit is not read. The next bit has no input, and its z = V0d - V1d is the
* sample's own zero-input reading. In each later bit a DC Vid over window 0 comes from a
* successive approximation on the decision before it (benches/offset_sar.sv through d_cosim, and
* a DAC of B-sources), which brackets the flip of the decision, read as f = V0d - V1d there.
* The offset, referred to one half-frame's integrated differential voltage, is vos = f - z: what
* the signal itself must add to V0d, so that an asymmetry between the windows counts in the
* offset and does not cancel. benches/measure.py (the post step) makes vos_mv from the readings.
.csparam vdd_cs = {vdd}
Vcm sq_cm 0 {vcm}
Rsq_p sq_p inp 1k
Rsq_n sq_n inn 1k
Vdd vdd 0 {vdd}
Iref vdd iref 10u

* the logic's input bridge loads dec, as in the whole circuit, and the search reads it
adec [dec] [dec_d] bridge_in
.model bridge_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)

* SEARCH
asar_in [sar_clk sar_rst_n] [sar_clk_d sar_rst_n_d] sar_in
.model sar_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
asar [sar_clk_d sar_rst_n_d dec_d] [sar_b9 sar_b8 sar_b7 sar_b6 sar_b5 sar_b4 sar_b3 sar_b2 sar_b1 sar_b0] sar_vvp
.model sar_vvp d_cosim(simulation="ivlng" sim_args=["offset_sar.vvp"] delay=10p)
asar_out [sar_b9 sar_b8 sar_b7 sar_b6 sar_b5 sar_b4 sar_b3 sar_b2 sar_b1 sar_b0]
+ [sar_a9 sar_a8 sar_a7 sar_a6 sar_a5 sar_a4 sar_a3 sar_a2 sar_a1 sar_a0] sar_dac
.model sar_dac dac_bridge(out_low=0 out_high=1 out_undef=0 t_rise=1n t_fall=1n)
Bsar_vid sar_vid 0 V = {search_range} * ((512*v(sar_a9) + 256*v(sar_a8) + 128*v(sar_a7)
+ + 64*v(sar_a6) + 32*v(sar_a5) + 16*v(sar_a4) + 8*v(sar_a3) + 4*v(sar_a2) + 2*v(sar_a1)
+ + v(sar_a0)) / 512 - 1)

.control
save v(dec) v(sar_vid) v(xcore.xbp.c0p) v(xcore.xbp.c0m) v(xcore.xbp.c1p) v(xcore.xbp.c1m)
* the search is compiled into the run folder, where the d_cosim model looks for it
shell iverilog -g2012 -o offset_sar.vvp $ROOT/benches/offset_sar.sv
* steps up to 2 ns: the input is DC and the phase edges are breakpoints. At tt (extracted core,
* sample 1) vos_mv moved by 0.016 mV against 1 ns steps, with 7% fewer iterations.
tran 0.2n $&search_end 0 2n

* READINGS
* V0d and V1d 4 ns after int0 and int1 open, dec as the logic captures it, the DAC's Vid
let k = search_first
while k lt search_bits
  let t_bit = search_t0 + k * search_bit
  let t_read = t_bit + search_read0
  meas tran r0p find v(xcore.xbp.c0p) at=$&t_read
  meas tran r0m find v(xcore.xbp.c0m) at=$&t_read
  let t_read = t_bit + search_read1
  meas tran r1p find v(xcore.xbp.c1p) at=$&t_read
  meas tran r1m find v(xcore.xbp.c1m) at=$&t_read
  let t_read = t_bit + search_decide
  meas tran rdec find v(dec) at=$&t_read
  let t_read = t_bit + search_vid_at
  meas tran rvid find v(sar_vid) at=$&t_read
  let v0d = r0p - r0m
  let v1d = r1p - r1m
  let diff = v0d - v1d
  let d = rdec gt vdd_cs / 2
  if k = search_first
    echo "offset_zero_parts $&v0d $&v1d"
  end
  echo "offset_step $&rvid $&diff $&d"
  let k = k + 1
end
.endc
