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

### Comparator: switched preamp tail not settled by the decision
- Symptom: with the preamp tail switched on only from 145 ns and the L=2 mirror kept, res_ok
  still read 1, but the gain at 169 ns rose from 10.92 to 11.74 at ss_cold, and the preamp's
  output common mode was 105 mV under its final value at 160 ns and 29 mV under at 169 ns
  (`signoff sim signoff/sawgrass.toml comparator --corner tt,ss_cold,ss_hot,ff_cold`,
  schematic).
- Cause: two kicks at turn-on (scratch run at ss_cold with probes on ib and vcmi). The pair's
  channel charge came out of vcmi, which fell from 0.82 to 0.63 V on its 0.14 pF and left the
  tail in triode until save. The tail's drain swing kicked ib up by 49 mV through the L=2
  mirror's gate-drain capacitance, and ib was still 2 mV high at 155 ns.
- Fix: an L=1 tail mirror (ib recovers in about 2 ns), 1.6 pF of vcmi decoupling split to vss
  and vdd (vcmi falls by about 40 mV, the tail is saturated from about 150 ns), and 70 kohm
  loads for the shorter mirror's 2-4% lower current. The common mode is then within 1 mV by
  166 ns at every corner, and the gain is 10.1 to 11.1 (same command).

### Larger vcmref divider: start-up settling grows with its resistance
- Symptom: with a divider of 2 x L=80 um (11.2 uA), startup read 1029.2 ns at ss_cold and
  1007.5 ns at ss_hot against 1000 (`signoff sim signoff/sawgrass.toml startup --corner
  tt,ss_cold,ss_hot,ff_cold`, extracted).
- Cause: in reset the divider's Thevenin resistance drives about 6 pF (dump's four 1 pF
  capacitors and the decoupling), and the output common mode follows vcmref, so settling
  scales with the resistance (887.9 ns at L=66, 948.3 ns at L=72, ss_cold).
- Fix: none kept; the divider stays at 2 x L=58 (15.3 uA). The largest divider with 10%
  start-up margin (L=66, 13.5 uA) saved 0.65 pJ at tt (182.85 against 183.50 pJ, `signoff sim
  signoff/sawgrass.toml decode --corner tt`, extracted, with the switched preamp tail).

## Common-mode loop

### Output common mode 108 mV off vcmref with a proportional CMFB
- Symptom: startup's cm_final_v 0.702 V at ss_cold against vcmref 0.810 V, 1.067 V at ff_cold
  against 0.990 V (`signoff run signoff/sawgrass.toml`, schematic); 116 to 128 mV high at the
  hot and high-supply crossings (scratch operating points).
- Cause: a loop of about 46 uS from output CM to share current against 4 to 7 uA of mirror
  error in the fold nodes (fixed folding sources, split tails, CMFB sense tails, each moving
  with its Vds over the corners).
- Fix: a PI loop (doc/cmfb.md). More proportional gain was tried first in scratch decks: a
  share of half the folding current (300 uS) held the error within -30 to +10 mV but left
  25 deg of margin on the Cp-only load, the cms node's pole sitting far under the crossover.

### First PI proposal: start-up 1.4 to over 3 us
- Symptom: found in review (C1, doc/design_review.rst), 1399 ns at tt against 1000 ns.
- Cause: the integrator's MOS capacitor to vss held ni at 0 V while the supply rose, so the
  PMOS slow share came fully on, and quarter-current copies recharged 3.4 pF.
- Fix: a steering pair with a bounded range and a 0.5 pF integrator split between vdd and
  vss, so ni comes up near its operating point: 398 to 744 ns over the corners.

### Scratch runs without the kit's ngspice setting
- Symptom: a false operating point, outputs 200 mV low and ni at 0 V (ss_cold), and an
  output CM 211 mV low at tt where the startup bench read +22 mV.
- Cause: the run folder had no .spiceinit with `set ngbehavior=hsa`, which signoff writes
  for its own runs.
- Fix: the same .spiceinit in every scratch folder.

### Loop-gain bench: series injection on each sense gate
- Symptom: negative loop gain at DC at ff_cold, a meaningless phase at ss_cold.
- Cause: two series injections close a second loop through the open-loop differential mode.
- Fix: one common injection, with the output differential reaching the gates through a
  1e9 s low-pass; the sweep starts at 1 Hz, because a PI loop is near -180 deg at 10 kHz.

### Integrator reading cmx against cms
- Symptom: 47 deg of margin at full swing at ss_cold.
- Cause: the low output's sense tail collapses there, which raised the integral gain
  against the share's.
- Fix: a replica of the balanced vcmref-side current (cmz), so both paths read cms only:
  75.6 deg.

### cm_step: 80% overshoot
- Symptom: cm_step read 80% overshoot and 527 ns at tt.
- Cause: the steering pair's reference side was gated by vcmref, so a step of vcmref went
  straight into the slow share.
- Fix: XLR on ib: 13% and 20 ns.

## Layout

### Plate wiring took Gm_eff at ss_hot to 252 uS
- Symptom: gm_us 252.3 at ss_hot with bpnet extracted and the rest schematic, 277.8 before
  (`signoff sim` on a scratch configuration).
- Cause: about 152 fF of wire on each plate net: met4 buses over the met3 vss sheet, vss
  lines beside them, long met3 trunks. It adds to C on the integration node.
- Fix: the sheet only under each row of units, shorter trunks (dump driver under its
  switches), narrow buses: 101 fF a plate, of which about 50 fF are the units' own edges.
  With the ota drawn as well, gm_core read 255.5 uS at ss_hot, so the degeneration resistor
  went from W = 2 to 2.5 um: 280.5 uS extracted (`signoff sim signoff/sawgrass.toml gm
  --corner ss_hot`).

### Output wiring of the ota: 66 fF a side in the first draft
- Fix: PMOS cascode units with a shared drain, li strips only on the output rows, outputs on
  the nearest tracks, and a supply line between outp and outm: 34 and 38 fF, of which about
  10 fF is the cascodes' own drains.

### Generator cells landed off the box
- Cause: the kit's generator places an instance by the corner of its guard ring's centre
  line. Fix: the box is set at (x - ring half-width, y - ring half-height).

### Magic met1 area errors on the L = 0.35 um PMOS
- Cause: the generator's separate gate pads are 0.071 um2 each. Fix: a met1 bar of at least
  0.4 um joins them.

### met4 spacing at the channels' shield vias
- Cause: a 0.6 um via pad does not fit a 0.3 um gap. Fix: a 1.8 um bus pitch.

### Plate coupling and imbalance in the first bpnet
- Symptom: 19.5 fF between c0p and c0m and 10.8 fF across windows; c1p and c1m 4.5 fF apart.
- Fix: a vss met4 line above each bus, and all four trunks and plate lines over the same span
  (each bus reaches back west by a fifth of its trunk's offset): within 0.4 fF, pair coupling
  under 0.9 fF.

### capm.11 and met3.2 after the plate rework
- Causes: the west strip of the vss sheet stopped at the bottom row, leaving via3 pads as
  stray met3 beside a dummy's capm; narrowed output spines brought two via pads 0.25 um
  apart. Fixes: the strip runs to the top dummy row; the pins moved to the axis +-1.4 um.

### Tcl: `wrong # args: should be array`
- Cause: a proc named bpnet::array hid Tcl's array command in the namespace. Fix: renamed.

### Joining the core: vcmref open in LVS
- Symptom: `signoff extract signoff/core.toml bpi_core` found the dump switches' vcmref side
  unmatched.
- Cause: the join's via2 was painted at the 0.2 um cut size; Magic paints a contact at its
  full drawn size (0.28 um) and wrote no cut for the smaller one.
- Fix: via2 painted at 0.28 um.

### Joining the core: `::port make` failed with no message
- Cause: Magic's commands are reached through its unknown handler, so a namespace-qualified
  ::port is not Magic's command. Fix: plain `port make`.

### Probes into the extracted core
- Symptom: "no such vector v(xdut.xcore.xbp.c0p)" in the offset bench on the extracted core.
- Cause: signoff maps a probe into a listed cell only when that cell is instantiated at the
  deck's top level; inside the deck's sawgrass subcircuit it was not.
- Fix: the decks instantiate bias, bpi_core and comparator at their top level (as
  cells/sawgrass.spice joins them), and benches/measure.py reads a column named v(x.y_n) for
  v(x.y.n), as an extracted netlist names it.

### Sleep devices: the common mode 30 to 40 mV high after each wake, extracted core
- Symptom: on the first drawing of the sleep devices the gm bench read cm_err_mv 35.3 at tt
  and 43.0 at ff_cold (row: 30 mV), and the wake bench left the common mode 36 mV (tt) and
  30 mV (ss_hot) above a twin that never sleeps; the schematic read 3.5 and 6.9 mV (`signoff
  sim signoff/sawgrass.toml gm wake --corner tt,ss_cold,ss_hot,ff_cold`, extracted).
- Cause: four held or bias nets took charge at the sleep edges that did not come back, and
  pbh, the folding sources' gate, turns 1 mV into about 35 mV of common mode until the
  integrator takes it back (scratch runs of the wake deck with both cores' internal nodes
  saved, extracted). csh ran between the psw and pwr columns (12 fF to each) and passed its
  kicks to pbg and pbh in the PF gate channel; XPB's drain pbs ran beside q2 the length of
  PF1, and q2 swings 0.35 V at each sleep, so pbg moved 40 mV at each edge; ibh, which swings
  0.3 V, ran beside pbc (6.8 fF); and the hold gates closed 0.7 ns after pwr, while pch was
  still 30 mV low with the fold nodes, and pulled pbc and pbg down.
- Fix: csh beside cm with a vdd column on its other side, vdd lines in the PF gate channels
  between csh and pbh, pbs nearest PF1 with a vdd line between it and q1/q2, a vss column
  between ibh and pbc, and a long XDN8 in the hold NAND, so that the hold gates close 1.7 to
  3.8 ns after pwr. Step by step, the common mode after wake against the twin read +26.5,
  +5.9, +1.1 and -1.8 mV at tt, and +20.6, +5.8, +2.9 and +1.2 mV at ss_hot (`signoff sim
  signoff/sawgrass.toml wake --corner tt,ss_hot`, extracted).

### Joining the core: bpnet off by its west lane
- Symptom: `signoff extract signoff/core.toml bpi_core` found vdd, outp, outm, cinp and cinm of
  bpnet unconnected, and so did the drawing before the sleep devices, while bpnet alone
  matched.
- Cause: getcell puts a cell's lower left corner at the box, and bpnet's lies 1.9 um west of
  its origin since its west lane holds the select gates' lines; every join was 1.9 um short.
- Fix: bpnet placed by its origin (layout/bpi_core.tcl).

### Common-mode loop redrawn: the DDA's links shorted to QP's on the bus
- Symptom: `signoff extract signoff/core.toml bpi_core` merged ix with sia, iy with ib_cmfb
  and nd with sib.
- Cause: the links from the right band down to the CMFB bus stood in the same columns as
  QP's links up, and their tracks lay lower on the bus, so the two overlapped.
- Fix: the DDA's nets high on the bus, above every QP net whose column they share, and a
  scratch check of the met3 links for overlaps while drawing.

### Common-mode loop redrawn: met2 width at a gate stub under a link
- Symptom: m2.1 (KLayout) and met2.1 (Magic) at the end of QL's nsw gate track.
- Cause: XIH3's gate via and the nsw link's via2 stood 0.1 um apart at the track's end, and
  their pads of unequal height left slivers.
- Fix: XTT1/XTT2 first in the row, which moves the fingers off the link columns.

### Common-mode loop redrawn: ix coupled to the phase nets
- Symptom: the first extraction gave ix 4.3 fF to the sleep driver's nets (2.7 fF of it to
  awake), 3.6 fF to sb1 and 3.3 fF to sib; iy had at most 0.5 fF to any one of the driver's
  nets, under 0.2 fF to sb1 and 0.6 fF to sib. ix and iy are the DDA's load nodes (0.3 pF,
  tens of nA), and a charge on one alone goes into ni.
- Cause: ix's gate track in QP ran beside awake's and its link beside awake's link, and its
  link down from CS ran beside sb1's, which swings with outm.
- Fix: the block's tracks ordered so that ix and iy run side by side with like neighbours,
  psw and awake taken out of QP at its east end on the driver's links, and the links from
  CS down to the bus moved left of the right band's rows: 0.2 fF each to the phase nets.

### Common-mode loop redrawn: XRPB as four strips, pbc 30 mV low
- Symptom: pbc 447.5 mV at ss_cold on the extracted core against 477.1 mV on the schematic
  (operating point of gm_core, scratch deck with the ota's nodes saved).
- Cause: the kit's res_high_po model gives each instance a head and 0.25 um more body, about
  0.96 kohm at tt. XRPB (30 um) drawn as 4 x 7.5 came out about 9% high, and its 10 uA
  drop is pbc.
- Fix: 2 x 15: pbc 468.1 mV.

### Reset boost: rst on vss in LVS
- Symptom: `signoff extract signoff/core.toml bpi_core` left xota/xl/rst unmatched, with the
  boost switches' gates and the inverter's drains on vss.
- Cause: rst's line along the foot of the cell (y = 1.2 um) was the farthest track of the
  logic's NMOS row, so the inverter's met1 drain stub came down to it and its via1 pad lay
  on the met1 vss rail.
- Fix: the row one track higher, and the foot line a met2 track of its own, joined to the
  row's rst track by the link's via2.

### Reset boost: btb beside nd
- Symptom: the first extraction gave btb 1.4 fF to nd against 0.09 fF from bta. btb steps
  at each reset, and nd is the gate of the DDA's mirror XND/XNI.
- Cause: the boost tails came after XTIB in QN's device list, which put btb's track between
  sib's and nd's.
- Fix: the boost tails first in the list, so that bta and btb run between vss and sia:
  0.07 fF from btb to nd (`signoff extract signoff/core.toml bpi_core`).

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

### Window lengths moved by 10 ps from bit to bit
- Symptom: with one int path, window_diff_ns read 0.019 at tt on the schematic, where both
  select gates are identical; inh's and int's gate edges sat 371 or 381 ps after their clock
  edge, by bit, in 10 ps steps (`signoff sim signoff/sawgrass.toml decode --corner tt
  --schematic`).
- Cause: the logic's input bridge sees the clock cross vdd/2 at the first time step past the
  crossing, so every phase edge moved by up to one step (10 to 25 ps there).
- Fix: the clock is a PWL with a point 1 ps past mid-edge on every edge, a breakpoint, so
  each edge is seen at the same place: window_diff_ns 0.00012 at tt on the schematic (same
  command). A repeating PWL (`r=0`) was tried first; it put a one-point spike of vdd on the
  clock at 600 ns, the generator counted it, bit 0 lasted 19 clocks and one of 16 symbols
  was decided right. The points are now written out for the whole run.

### KLU on the sleeping core: an offset sample 23 times slower
- Symptom: an offset_sch sample ran 4 minutes without finishing; 400 ns of its transient took
  135 s with `option klu` and 5.8 s without (tt, schematic, run by hand in the sample's run
  folder of `signoff sim signoff/sawgrass.toml offset_sch --corner tt --schematic --samples 2`).
- Cause: not found. On the core before it slept, KLU had given the same readings in 20 to 35%
  less time, and on the decode deck of the sleeping core it still saved 5% (tt, schematic).
- Fix: no deck sets KLU; every transient uses ngspice's default solver.

### Decode: the common mode 200 mV off for the first ten bits
- Symptom: with the sleeping transconductor, the outputs' common mode ended window 0 at
  -207 mV from vcmref in bit 0 and -243 mV in bit 3, and vcmref fell to 0.716 V after dump;
  it came within 5 mV only by bit 15 (tt, schematic, the decode deck with vcmref, outp and
  outm saved). The 16 symbols were still decided right.
- Cause: the phase generator's bridges give 0 on every phase at the operating point, before
  d_cosim has run, so the operating point has the transconductor asleep and its common-mode
  integrator floating. From there the loop needs about 1 us awake to settle (+753 mV at
  100 ns, -221 mV when reset ended at 392 ns), and asleep 60% of each bit it needs about 15
  bits. Each dump hands the pairs' common-mode error to vcmref.
- Fix: the decode bench holds reset for 1.2 us (T0 = 1200 ns): -13 mV at the end of reset and
  -8 mV in bit 0 at tt (same deck). An operating point with pwr at its reset value, as a chip
  starts, would need the bridges to start at the outputs' reset values; `.ic` on pwr had no
  effect, because the bridge drives the node.

### Start-up at ss_cold: 1722 ns with the sleeping transconductor
- Symptom: startup settle_ns = 1721.8 at ss_cold (limit 1000; 245 at tt), the output common
  mode at -740 mV from its final value when the supply reached 1.62 V, then +49 mV past it
  (`signoff sim signoff/sawgrass.toml startup --corner ss_cold --schematic`).
- Cause: the held bias nets charge their devices' gates (about 1.7 pF on nbh) through the hold
  gates, which were the kit's smallest (W=0.42). On the supply ramp nbh trailed nbg by up to
  0.23 V, the branches ran unbalanced, and the common-mode integrator wound ni up to 1.065 V
  (final 0.659 V). A faster hold-gate driver changed nothing (1721.6 ns with the NAND's long
  pull-down at L = 1).
- Fix: the eight hold gates at W = 1.68: 757 ns at ss_cold on the schematic (same command),
  845.7 ns on the extracted core. Wider nbh gates alone gave 1557 ns. The cost is a larger
  kick at wake: wake_ns 25 to 29 ns on the extracted core against 8 to 28 ns before, and
  cm_err -10.6 mV at ff_cold against -4.1 mV (`signoff sim signoff/sawgrass.toml gm wake
  startup --corner tt,ss_cold,ss_hot,ff_cold`).

### Logic bench: 2836 failures on its first run
- Cause: the bench's output vector was declared [N-1:0], reversed against the reference's
  index order. Fix: [0:N-1].

### Icarus 13: `$isunknown` inside a loop
- Symptom: a 0 was flagged as unknown, and every sample in a variant without the reset hold.
- Fix: explicit `!== 0 && !== 1` comparisons in tests/logic/tb_reset.sv.

### CI heading past 30 minutes with the model bench
- Symptom: the model bench adds a decode, a pulse run and an offset search at each corner on
  the extracted core (about 8 min a corner), on top of a spec check of 21.6 min.
- Cause: the offset, pulse, cm_step and decode decks capped the step at their print step
  (0.2 ns, 20 ps, 50 ps, 0.2 ns), although their inputs are DC or smooth between breakpoints.
- Fix: a larger maximum step (1 ns, 0.1 ns, 0.5 ns, 0.5 ns). At the corner tried, on the
  extracted core: offset vos 1.1256 against 1.1252 mV in 84 s against 139 s (tt, sample 1);
  pulse err_pct 7.7705 against 7.7585% in 78 against 228 s (ff_cold); cm_settle 130.2 against
  130.4 ns in 24 against 183 s (ss_cold); decode the same 16 decisions and power 0.94518
  against 0.94514 mW in 255 against 300 s (tt). Decks run by ngspice -b on copies of the run
  folders of the last CI run.

## Common-mode loop under mismatch

### Decode over mismatch at ss_cold: 3 parts of 10 wrong
- Symptom: the whole analog top with the generator, 16 PRBS7 symbols at 50 mV, ten mismatch
  parts at ss_cold: 7 decoded 16 of 16, the others 15, 8 and 12 (`make decode-mismatch
  JOBS=4` at commit e562bd0, extracted core). Sample 1 decided a 1 as 0 with Vcin at
  +13 mV; in samples 2 and 3 the pair readings stopped following the symbol after a few bits.
  Every part decoded 16 of 16 at tt, ss_hot and ff_cold. The loop bench on the same circuit
  (`signoff sim signoff/sawgrass.toml loop --corner tt,ss_cold,ss_hot,ff_cold --samples 30`,
  extracted core, commit 1a6ed4d) read the output common mode in reset -648 to +91 mV about
  vcmref at ss_cold, ni within 0.2 V of a rail in 14 of 30 parts, and vcmref walking up to
  -319 mV by the second bit, as each dump handed the pairs' common-mode error to it.
- Cause: the steering pair took 0 to 30 uA a side out of the fold nodes, and the nominal part
  needed 2.5 uA of it at ss_cold and 24.5 uA at ff 1.98 V 125 C, so the range was not centred
  at any corner. The fold balance had about 11 uA of sigma a side (XPB alone 7.8 uA, the bias
  block's two PMOS outputs 4.6 and 2 x 2.4 uA). The integrator compared copies of the
  degenerated sense current with a replica through weak-inversion PMOS diodes of 6.5 um2,
  which put 65 mV of sigma on its zero. The dump and the loop shared vcmref.
  Scratch runs: operating points of bias and ota with 1 mV gate sources in series with each
  device in turn, and the same over the kit's mismatch seeds, schematic (hsa compatibility, as
  signoff runs ngspice: without it the nominal part's operating point at ss_cold sat on a
  second, low solution).
- Fix (doc/cmfb.md): a DDA of its own for the integral path, a control pair that adds 0 to
  10 uA into cms so the share spans 30 to 90 uA a side with the nominal need near the middle
  at eleven corners, the PMOS bias stack from a copy of XNB, and vdmp for the dump and the park.
  Reset state over 30 parts: -15 to +11 mV of common mode, ni at least 0.55 V from either rail.

### New loop: tried and not kept
- The integrator capacitor from ni to vcmref, with the control pair against vcmref, so that a
  step of the reference moves both: the integrator's own current then flowed into vcmref's
  100 kohm and moved the reference by up to 20 mV at start-up. ni and the control pair now go
  to vdmp, which the loop's step bench does not move.
- The control pair on a single source resistor to ground: ni sat 1.15 V at ss_cold and 0.8 V
  at ff_cold, and the capacitor's start at vdd/2 was 0.3 V from it at both, so start-up was
  slew-bound. The pair against vdmp keeps ni within 0.17 V of vdmp at every corner.
- Eight times the DDA's current on half the capacitor (integral corner about 8 times higher):
  the margin with int0 on fell to 22 deg at tt and 30 deg at ss_cold (`signoff sim
  signoff/sawgrass.toml cmfb --corner tt,ss_cold --schematic`). At twice the current on
  0.65 pF it reads 80 to 89 deg.
- No keep-alive in the DDA's load: at start-up the output side emptied, its diode rose to
  1.5 V, and 50 nA took microseconds to pull 0.3 pF of mirror gates back; start-up read
  1477 ns at ss_cold. With a keep-alive of one tail unit it reads 850 ns; half a unit read
  1024 ns (the DDA's zero improved from 5.3 to 4.3 mV sigma, not kept).

### Drawn core: a 190 mV common-mode kick at each wake
- Symptom: on the redrawn core the loop bench's windows read +26 mV at ss_cold and +12 to
  +14 mV elsewhere (nominal), and gm's cm_err +19.4 mV at ss_cold, against -1.4 mV on the
  schematic. The wake bench showed the outputs 190 mV over vcmref 3 ns after pwr rose at
  ss_cold (47 mV on the schematic).
- Cause: the fold sources restart on psw and the sinks on nsw, one inverter later. With the
  drawn wiring nsw crossed vdd/2 0.47 ns after psw at ss_cold and 0.28 ns at tt (0.19 ns on
  the schematic), and the fold sources' 180 uA a side ran into the parked outputs meanwhile.
  The old loop had the same skew; its integrator, linear over hundreds of mV, took much of
  the aftermath, where the new DDA saturates.
- Fix: XDN3, psw's pull-down, from W=2 to W=1 in both views. Scratch runs of the loop deck
  on the extracted netlist with XDN3 at W=1.25, 1.1 and 1.0 put the worst window at 14.6,
  9.9 and 6.6 mV at ss_cold and 12.5, 12.1 and 11.8 mV at ff_cold; W=1.0 was kept. The
  hold switches of ni on hold/holdb (2 to 4 ns later at wake) moved the windows by under
  1 mV and were not kept.

### Decode at ss_hot: seven bits of low margin after the reset
- Symptom: with the new loop the decode at ss_hot still decided 16 of 16, but its smallest
  margin read 4.8 mV against 11.8 mV before (extracted, nominal). Bits 0 to 6 carried 4.8 to
  9.5 mV of Vcin, the later bits 11.8 to 12.2 mV.
- Cause: the decode's operating point has every phase at 0, so the transconductor is asleep
  and ni floats. At 125 C it leaked to 0.05 V. In reset the DDA, slewing at its 100 nA tails,
  raised it at about 0.2 V/us, and the outputs sat 350 to 630 mV under vcmref through the reset
  and the first bits (scratch run of the decode deck with the outputs and ni saved).
- Fix: while pwr and dump are both high, which happens only in reset, two more tail units join
  each of the DDA's pairs. The same boost of seven units took the loop's margin with inh on to
  33 deg at tt and 13 deg at ff_cold (`signoff sim signoff/sawgrass.toml cmfb --corner
  tt,ss_cold,ss_hot,ff_cold --schematic`), two units keep it at 80.8 to 94.3 deg. On the
  schematic the decode at ss_hot then reads 13.0 mV of margin, and start-up 157.5 to 532.5 ns
  (was 307.5 to 850.2 ns).

### Loop bench over mismatch: the windows 37 mV off at ff_cold
- Symptom: `.ci/run` on a clean clone of cc28d0e failed loop_cm_run at ff_cold sample 16
  (37.1 mV against 30 mV). The windows' common mode spread with 17 mV of sigma at ff_cold and
  13 mV at tt, against 4 mV in reset, and in the nominal part it rose over the bits, +20.6 mV
  after six at ff_cold (scratch runs of the loop deck on the extracted netlist).
- Cause: asleep, the DDA's two outputs were parked on vdmp. ni sits 0.03 to 0.25 V from vdmp,
  by corner and part, and at each wake about 30 fF of those nodes met ni, which walked it by up
  to 2 mV a wake. With ni held by an ideal source the windows stayed put; with the outputs
  parked on a copy of ni they ended at +6.6 mV; with ideal hold switches they were no better.
- Fix: asleep the two outputs are joined to each other, so they stay near ni. Extracted, 30
  samples: windows -29.4 to 12.8 mV. The reset boost then set what was left: two tail units
  left the first bits after reset 12 mV low, a tail of two half-width fingers about 8 mV, none
  about 5 mV (scratch, nominal), and without it the decode at ss_hot starts slowly (the note
  before).

### Loop bench: the common mode in the windows moved with the time step
- Symptom: the first draft of the loop bench (three bits, steps up to 0.5 ns) read cm_run_mv
  -15.10, -13.48, -12.55, -9.31 and -12.25 mV with steps up to 0.5, 1, 0.2, 0.1 and 0.05 ns,
  and vcmref_walk_mv from 6.96 to 8.42 mV. The first window agreed within 1.5 mV, later ones
  differed by up to 6.5 mV (tt, extracted core, no mismatch).
- Cause: the step control at ngspice's default tolerances. The error is not monotonic in the
  step, and it grows from window to window because vcmref carries it from bit to bit (1.3 mV
  apart between runs before the fourth window).
- Fix: `.option trtol=1`. Steps up to 2 ns then read -12.61 and 7.56 mV against -12.25 and
  7.47 mV of the 50 ps run, and on two bits 2 ns and 0.5 ns steps agree within 0.1 mV.
  reltol=1e-4 converged as well but took more iterations. Decks run by ngspice -b on copies of
  the run folder of `signoff sim signoff/sawgrass.toml loop --corner tt`.

## Model

### Noise estimate dominated by the band above 1 GHz
- Symptom: the OTA's share of the noise estimate read 1.64 mV at tt (extracted), half again
  the 1.07 mV of the band below 1 GHz.
- Cause: above about 500 MHz the core's input-referred density rises (29.6 nV/rtHz at 1 GHz,
  512 nV/rtHz at 10 GHz) because it is the output noise divided by a gain that rolls off,
  while the model's window transfer keeps falling only as 1/f.
- Fix: the estimate integrates the density up to 1 GHz (benches/model_bench.py), where the
  2 ns pulse's spectrum has ended.

### Planted bias-mirror fault: the transconductor did not run on half its current
- Symptom: with ib_ota's mirror at one unit (tests/faults/bias_mirror_one_unit.patch) the gm
  bench read -9.8, -15.3, -7.3 and -5.4 uS (tt, ss_cold, ss_hot, ff_cold) and cm_error 680 to
  890 mV, where half the current was expected to give about 0.7 of Gm.
- Cause: the common-mode loop keeps its own 5 uA (ib_cmfb) while every branch it balances
  halves, so it drives the outputs to the upper rail and the pair has no gain left.
- Outcome: the fault is caught by gm_eff at every corner; the model's Gm parameter moved from
  387.3 to -6.4 uS at tt, which the model rejects (Gm must be positive), so the model bench
  also fails under it (`signoff sim signoff/sawgrass.toml gm --corner tt,ss_cold,ss_hot,ff_cold`
  and `... model --corner tt` on a patched copy, extracted core).

## Flow

### Met3 spacing left by a power strap at the core's edge
- Symptom: with CORE_UTILIZATION = 30 the router left 6 met3 spacing violations against the
  rst_n, cmp and save pins after 16 iterations, and setup slack after global routing was
  -0.077 ns (rst_n to int0, falling edge).
- Fix: a fixed 70 x 70 um die with a 60 x 60 um core, and rst_n's path to the outputs made
  false (the registers hold the reset values when it rises); then SETUP_SLACK_MARGIN from 0.05
  to 0.20 ns took setup slack from 0.163 to 0.301 ns (flow/README.md).

## Sleeping transconductor

### Drain switches with the gates left on their diodes
- Symptom: at wake nbg rose 48 mV and pbc 105 mV, and the output common mode was 758 mV under
  vcmref 5 ns later (scratch run A in doc/sleep.md, tt, schematic).
- Cause: a source cut by a drain switch goes from saturation to Vds = 0, so its channel charge
  changes. On a shared gate net that charge is a kick, which the diode recovers in 8 to 60 ns.
- Fix: the cut devices' gates on held nets, joined to their diodes by transmission gates that
  open before the cut.

### Held cascode gates lifted by their floating sources
- Symptom: ibh rose 0.53 V while asleep, and fp fell 0.47 V (scratch runs, tt and ss_hot).
- Cause: with the sinks cut, a cascode's source floats toward the parked output and carries
  its held gate along through Cgs.
- Fix tried: MOS decoupling on ibh and pch and switches between the cascodes and the outputs.
  Both came out again (next two entries), and ibh still rises 0.42 V while asleep (ss_hot).

### First cut: common-mode loop margin 38 deg at tt, 18 deg at ss_cold
- Symptom: cmfb pm_inh 38.4, 18.4 and 42.6 deg at tt, ss_cold and ff_cold, no figure at
  ss_hot, and cm_step overshoot 42% at tt (`signoff sim signoff/sawgrass.toml cmfb --corner
  tt,ss_cold,ss_hot,ff_cold --schematic`).
- Cause: with inh on, the loop's margin leaned on soft bias nodes. In the ota before sleep,
  0.4 pF on ib alone took pm_inh from 78.4 to 52.1 deg, and decoupling the NMOS cascode gates
  alone to 41.5 deg (same command, tt). The first cut decoupled ibh and pch, and its output
  switches cost most of the rest at ss_cold (74.5 deg without them).
- Fix: no decoupling on the held cascode nets, no output switches, and 40 fF across each sense
  resistor: pm_deg 77.4, 70.7, 75.6 and 82.2 deg (same command).

### First cut: output switches took the top of the swing at ss_hot
- Symptom: the cmfb bench at ss_hot printed "5 mV of Vid does not hold the outputs at 0.64 V".
- Cause: the PMOS switch between the cascode and outp has Vsg of about the output level, so at
  the top of the swing its drop pushes the PMOS cascode out of saturation.
- Fix: taken out (previous entry).

### Capacitors on the sink drains
- Symptom: with the output switches gone, the wake's dip read -103 mV at ss_cold with them and
  -65 mV without, and wake_ns about the same (`signoff sim signoff/sawgrass.toml wake --corner
  ss_cold,ss_hot --schematic`).
- Cause: they balanced the fold drain's charge against an fp held by the output switches.
  Without them fp sits 0.39 V low at wake, and the balance goes the other way.
- Fix: taken out.

### Wake over 10 ns at ss_cold, ss_hot and ff_cold
- Symptom: wake_ns 7.76, 23.87, 13.78 and 10.68 ns at tt, ss_cold, ss_hot and ff_cold
  (`signoff sim signoff/sawgrass.toml wake --corner tt,ss_cold,ss_hot,ff_cold --schematic`).
- Cause: fp and ns1 drift toward the parked outputs while asleep, so the branches restart out
  of balance and the common mode dips 64 to 90 mV on Cp alone. ni comes back about 2 mV high,
  about 12 mV of common mode, which the integral path takes tens of ns to remove.
- Status: open (doc/sleep.md).

### Hold gates closed before the switches at wake
- Symptom: 1 ns after wake ibh was 47 mV and ns1 34 mV under their values before the sleep,
  and came back over about 8 ns; the common mode stood +10 mV (ss_cold) to -45 mV (ss_hot) off
  until int joined the pair (scratch runs of the wake deck with internal nodes saved, schematic).
- Cause: awake closed the hold gates one stage before the switches. ibh was still 0.42 V up
  with ns1, shared charge with ib through its gate, and came back short by that charge once
  the sinks pulled ns1 down.
- Fix: hold and holdb from a NAND of pwr and nsw, so the gates still open ahead of the cut but
  close only after the switches. wake_ns 23.87 to 16.60 ns at ss_cold, 13.78 to 11.22 at ss_hot,
  10.68 to 7.90 at ff_cold, 7.76 to 7.81 at tt (`signoff sim signoff/sawgrass.toml wake
  --corner tt,ss_cold,ss_hot,ff_cold --schematic`).

### Wake: tried and not kept
- The integrator held for the first 2 to 5 ns of the wake (copies on vcmref until a delayed
  nsw): wake_ns 16.9 and 17.0 ns at ss_cold and 11.3 at ss_hot, against 16.7 and 11.2 without
  (scratch, with the NAND above). ni came back within 0.5 mV either way; what moves it is the
  charge at the cut, not the dip. Not kept.
- The hold gates closing about 1 ns after nsw (an RC delay ahead of the NAND): 16.2 ns at
  ss_cold and 11.1 at ss_hot (scratch), within 0.5 ns of the plain NAND. Not kept: a delay
  element for no gain.
- ibh left on its diode, with no hold gate: the common mode read +0.47 to +0.56 V 4 ns after
  wake and still moved when the window opened (scratch, ss_cold and ss_hot). The held net stays.

### Wake bench: a floor that the ota does not set
- Symptom: with the fix above the slowest part was Vd at ss_cold (16.6 ns), and the common
  mode's last 3 mV.
- Cause: int joins the dumped pair 5 ns after pwr, as in the bit, and Vd then comes back with
  the inhibit switch's resistance on C/2 (about 2.3 ns at ss_cold). An ota with pwr held high
  reads 17.7 ns at ss_cold and 11.6 ns at ss_hot by the same rule from the same edge (scratch,
  then the twin below).
- Fix: the wake deck has a twin of the circuit that never sleeps, and prints its time as
  ref_ns and what the sleep leaves as twin_cm_mv and twin_vd_pct. wake_ns is under ref_ns at
  every corner (doc/sleep.md); the 10 ns aim cannot be met at ss_cold and ss_hot in this bench.
