# Design failures

Each failure met while building sawgrass-ppm: symptom, cause, fix. Figures name their run;
"scratch" means a deck outside the repository, used once while sizing.

## Blocks

### Bias outputs 4.5% low at every corner
- Symptom: ib_ota, ib_cmfb and ib_cmp all about 4.5% under their 10 / 5 / 5 uA (scratch
  deck, one NMOS diode on each output, all four corners).
- Cause: a current ratio drawn as one W=11 device against one W=5.5 device picks up the
  narrow-width terms of the model, so the ratio is not 2.
- Fix: every ratio is a count of equal unit devices (cells/bias.spice, cells/ota.spice).

### vcmref settled in 2.6 us after power-up
- Symptom: startup settle_ns = 2627.5 at tt (limit 1000); vcmref 0.62 V at 1.5 us, 0.85 V at
  4 us (`signoff sim signoff/sawgrass.toml startup --corner tt`, schematic).
- Cause: in reset, dump hangs the four 1 pF integration capacitors on vcmref, and the
  2 x 400 kohm divider (200 kohm Thevenin) drives about 7 pF with its decoupling: a time
  constant of about 1.4 us. Moving all decoupling to vdd only reached 2197 ns.
- Fix: 2 x 60 kohm divider (15 uA at 1.8 V): settle_ns = 487.5 at tt, 592.5 at ss_cold,
  632.5 at ss_hot, 377.5 at ff_cold (same command, each corner). The bias block now draws
  about 50 uA against its 40 uA plan; decode power at tt went from 0.794 to 0.818 mW, against
  1.0 mW (`signoff run signoff/sawgrass.toml`).

### OTA output common mode 290 mV low at ss_cold
- Symptom: output common mode 0.52 V against vcmref 0.81 V (scratch DC run at ss_cold).
- Cause: the CMFB share/diode ratio read 3.7 instead of 4 (the diode's Vsd was 0.82 V, the
  share's 0.35 V), and the sense tail fell into triode, capping the sense current.
- Fix: cascoded sense diodes, wider sense devices, a 30 uA share a side. Still -108 mV at
  ss_cold and +77 mV at ff_cold (CM loop gain about 35 uS a side); ramp and pulse rows hold
  there. Open: a stronger CM loop would return that headroom.

### Gm_eff 239 uS at ss_hot
- Symptom: gm_us = 239 at ss_hot, under the 250 uS row (gm bench, schematic).
- Cause: about 0.23 pF of Cp a side (OTA drains and switches, twice the plan's 0.11 pF) and
  the input pair's body effect were not in the budget.
- Fix: Rs 1.1 k to 0.85 k and input W 60 to 80 um: gm_us = 279.4 at ss_hot, 374.9 at tt.

### Standard-Vt switches open at ss_cold
- Symptom: a bpnet transmission gate of W=4/8 regular-Vt devices measured 239 kohm at
  mid-rail (scratch DC sweep, ss, -40 C, 1.62 V).
- Cause: near vdd/2 both devices are below threshold there, with body effect.
- Fix: lvt devices on both sides: 2.9 kohm worst at ss_cold, 0.57 kohm at tt (0.9 V).

### Phase generator outputs unknown for the first 5 ns in d_cosim
- Symptom: the phases sat at 0 V, not at their reset values, for the first 5 ns of a run.
- Cause: rst_n is 0 from t = 0, so no falling edge reaches an asynchronous reset; only clock
  edges reset the flops, and the falling-edge flops stayed X until 5 ns.
- Fix: each output is also forced to its reset value by the level of rst_n
  (rtl/phasegen.sv); the reset test checks every output is known during reset.

### Comparator: the output stage kicked the latch and biased it toward its last decision
- Symptom: the flip point followed the previous decision by more than 4 mV (the offset
  bisection pinned at +-4 mV), while an alternating -1/+1/-1 mV test still passed
  (comparator bench, scratch, tt).
- Cause: the output stage switched straight on the latch nodes; its internal nodes, charged
  by the stored decision, kicked la/lb when it opened. A NAND latch without delay kept the
  same bias through the buffers.
- Fix: buffers on la/lb, a gated NAND set/reset latch, and its enable opened about 1.5 ns
  after the latch fires; residual about 40 uV (scratch run, previous bit at +-5 mV: the flip
  moved +-27 uV at tt, +-43 uV at ss_hot). The bench now decides a repeat as well as a change
  each way (res_ok).

### Comparator: latch reset to the switching point did not regenerate at ss_cold
- Symptom: res_ok = 0 and no decision within 10 ns at ss_cold (1.62 V, -40 C).
- Cause: the switching level (about 0.62 V) sits below the stacked NMOS thresholds there.
- Fix: a latch precharged to vdd, lvt throughout, that evaluates only while latch = 1 and
  clamp = 0 (the 145-150 ns latch pulse leaves it in reset). This departs from the plan's
  "reset to the switching point".

### Comparator: dec metastable at the operating point
- Symptom: at start-up the operating point left dec = decb = 0.84 V.
- Fix: clamp clears the output latch to dec = 0 (from 145 ns of each bit and in reset), a
  defined state; dec is valid from about 172 ns to 180 ns, when the logic captures it.

### Comparator: offset sigma 2.02 mV at the source in the first cut
- Symptom: over 30 samples at tt, sigma 1.59 mV at the pins, 2.02 mV referred to the
  1 pF sources (comparator bench, `--samples 30`), against 1.8 mV.
- Fix: preamp loads 58 to 68 kohm (gain 9.2 to 10.5) and the latch's input pair 3 to
  6 um2: sigma 1.42 mV at the pins (mean -0.31 mV), 1.81 mV at the source (mean -0.40 mV)
  (`signoff sim signoff/sawgrass.toml comparator --corner tt --samples 30`, schematic). The
  preamp pair alone gives about 1.22 mV of it (the kit's 5.46 mV um/sqrt(WL) on 40 um2), so
  the area rule of R11 leaves little room. This is the comparator-only offset run that R11
  asks for; the whole circuit's offset row is met (3-sigma 11.1 mV against 15).

### Comparator bench: switches at standard threshold barely conducted at ss_cold
- Symptom: att = 0.27 at ss_cold: the 1 pF sources were barely connected.
- Cause: almost no gate drive at a 0.81 V common mode.
- Fix: lvt transmission gates in the bench, as bpnet uses.

### Comparator bench: 20 of 30 mismatch samples voided
- Cause: the delay was measured on +-1 mV bits, which a sample with more than 1 mV of offset
  never crosses, so its measure failed.
- Fix: the delay is read on the +-10 mV bits.

## Benches and tools

### ngspice control: `>` in a `let` is a redirection
- Symptom: decode printed correct = 8 with every '1' bit decided right; each bit read
  "decided 1.8"; a file named `vh` appeared in the run folder.
- Cause: in `let got = b_out > vh`, ngspice's control language took `>` as output
  redirection, so `got` was b_out itself (1.8), written to a file `vh`.
- Fix: comparisons in `let` use `gt`/`lt`; the figures themselves are now made by
  benches/measure.py, from raw waveforms the decks write.

### ngspice control: vectors made after an analysis are lost at the next
- Symptom: the offset search printed "RHS invalid" for its bracket; the cmfb bench's first
  draft found nothing in its later cases.
- Cause: a vector made by `let` after a `tran` or `ac` lives in that analysis's plot, which
  the next analysis replaces as the current plot.
- Fix: every vector that lives across analyses is made before the first analysis (in the
  const plot) and written and read as `const.NAME`; the cmfb bench reaches an earlier plot as
  `{$pv}.tv`.

### Offset sample took 4 minutes
- Symptom: one offset sample (13 transients of 202 ns) ran for about 4 minutes.
- Cause: `tran 20p 202n` caps the step at 20 ps (the step argument bounds the largest step).
- Fix: `tran 0.2n 202n`: 36-43 s a sample at tt (the 20 ps run was stopped, not compared).
  The decode run likewise went from 3 min 6 s (`tran 50p`) to 1 min 22 s (`tran 0.2n`), with
  the same 16 decisions, window0_ns 30.054 against 30.055, and power_mw 0.795 against 0.794
  (`signoff sim signoff/sawgrass.toml decode --corner tt`, schematic, both ways).

### A first cmfb sweep took 7.8 minutes
- Symptom: holding the outputs at +-320 mV a side by a 2500-point .dc sweep with gmin
  stepping ran for 7.8 min.
- Fix: a 16-step bisection on operating points: 6 s for the whole bench.

### Logic bench: 2836 failures on its first run
- Cause: the bench's output vector was declared [N-1:0], reversed against the reference's
  index order. Fix: [0:N-1].

### Icarus 13: `$isunknown` inside a loop
- Symptom: a 0 was flagged as unknown, and every sample in a variant without the reset hold.
- Fix: explicit `!== 0 && !== 1` comparisons in tests/logic/tb_reset.sv.
