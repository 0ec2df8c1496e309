# sawgrass-ppm

sawgrass-ppm is transistor-level IP on SKY130: a 2-PPM bi-phase demodulator that turns the
differential squarer output of an IR-UWB energy-detection receiver into data bits at
5 Mbit/s, with no ADC, from -40 to 125 C on a 1.62 to 1.98 V supply (squarer common mode
0.9 V). An open-loop Gm-C integrator fills one 1 pF-per-side capacitor pair in each
100 ns half-frame over a 30 ns window; charge redistribution between the two pairs gives
Vcin = (V1d - V0d)/2, and a zero-threshold comparator decides the bit (1 when the pulse was in
half-frame 1). The transconductor's offset is integrated equally in both halves and cancels.
A SystemVerilog phase generator runs it from a 100 MHz clock. There is no trim.

Every block is a hand-written SPICE schematic sized from gm/ID tables. The transconductor
sleeps between windows: a phase pwr cuts its branch currents while their gates stay biased,
parks its outputs at vcmref and holds its common-mode loop, and wakes it 10 ns before each
window opens (doc/sleep.md), so it runs 80 of the 200 ns of a bit. Both windows open on inh and
close on one int pin, through two identical select gates in bpnet (int AND NOT hsel, int AND
hsel). The integrator core (bpi_core = ota + bpnet) is drawn by a short Magic script, is DRC-
and LVS-clean, and every row that touches it runs on its extracted netlist. A Python
behavioural model (model/) takes its parameters from block runs at each corner and follows
the transistors within 2.4% over the 16 decode symbols. The phase generator goes through the
stock OpenROAD flow (flow/). The datasheet is [doc/datasheet.md](doc/datasheet.md).

```
          squarer output, vcm = 0.9 V, 2 ns sin^2 pulses, 1 kohm a side
               |inp  |inn
      +--------v-----v--------+  outp/outm  +---------------------------+ cinp/cinm +------------+
iref->| bias ->| ota (Gm, CT  |-----------> | bpnet: C0 pair, C1 pair,   |---------->| comparator |--> dec
10 uA | vcmref |  CMFB), pwr  |  <- inh     | int/hsel/inh/cmp/dump TGs  |           | preamp +   |
      +--------+--------------+             +---------------------------+           | latch      |
            bpi_core = ota + bpnet (drawn)                  ^ phases                +------------+
                                                             |                          ^ save clamp latch
clk 100 MHz -> phasegen (rtl/phasegen.sv) -------------------+--------------------------+  dec -> bit_out
```

## Results

Figures are from `signoff run signoff/sawgrass.toml` and `signoff run signoff/core.toml` as
`.ci/run` ran them on a clean clone of the commit that added the wider hold gates (read from
build/signoff/sawgrass/spec/values.csv, each bench's post.log and the model and flow benches'
command.log; doc/datasheet.md is generated from the same runs). "extracted" means bpi_core
simulated from the netlist that signoff extracts from build/layout/bpi_core.gds (capacitance
only), with bias and comparator from their schematics; "schematic" means every block from
cells/*.spice. The limit in brackets is the locked row's. signoff's values.csv labels every row
of the models configuration "schematic"; its run folders (cells.spice) hold the extracted core.

| row (locked limit) | netlist | tt | ss_cold | ss_hot | ff_cold | status |
|---|---|---|---|---|---|---|
| decode, decode_tt: symbols right of 16 (16) | extracted | 16 | 16 | 16 | 16 | met |
| gm_eff: Gm_eff over the whole window, wake included, uS (>= 250) | extracted | 374.3 | 357.2 | 279.4 | 487.5 | met |
| gm_core: the core alone on bench currents, uS (>= 250) | extracted | 374.2 | 357.6 | 279.4 | 486.9 | met (signoff/core.toml) |
| ramp_linearity: %, 20 mV over 30 ns (<= 10) | extracted | 1.24 | 2.49 | 2.06 | 1.18 | met |
| pulse_linearity: %, 150 mV pulse (<= 10) | extracted | 5.37 | 5.21 | 3.63 | 7.42 | met |
| offset: mV, \|mean\| + 3 sigma of 30 samples (<= 15) | extracted | 11.49 | | | | met (typical only, as locked) |
| offset_schematic: mV, the same (<= 15) | schematic | 9.37 | | | | met |
| power: mW at 5 Mbit/s (<= 1.0) | extracted | 0.484 | (0.418) | (0.426) | (0.548) | met (typical only, as locked; others for information) |
| energy_per_bit (stretch): pJ (<= 120) | extracted | 96.8 | (83.5) | (85.2) | (109.6) | met |
| cmfb_stability: worst phase margin, deg (>= 60) | schematic | 78.0 | 68.8 | 75.2 | 81.1 | met |
| startup: ns (<= 1000) | extracted | 587.5 | 845.7 | 752.5 | 467.5 | met |
| logic_bench, logic_reset: failed checks, unknown outputs (0) | RTL | 0, 0 | | | | met (no corner) |
| model_agreement: worst V_demod error of 16 symbols, % (<= 10) | model vs extracted | 1.86 | 0.94 | 2.25 | 2.37 | met |
| model_ber_loss (stretch): Eb/N0 loss at 1e-3, dB (<= 1) | model vs extracted | 0.20 | 0.17 | 0.25 | 0.20 | met |
| flow_setup_slack, flow_hold_slack: ns (>= 0); flow_route (0) | flow, sky130hd | 0.259, 0.183; 0 | | | | met (slow, slow cold and fast Liberty in one run) |

The offset rows give the specification's \|mean\| + 3 sigma, computed from the 30 samples'
post.log (mean -1.61 mV, sigma 3.29 mV extracted); signoff's values.csv prints mean + 3 sigma,
8.27 and 7.48 mV. The drawn core passes KLayout's and Magic's DRC and LVS, and its area is
47,929 um2 (`signoff run signoff/core.toml`, SIGNOFF PASS). The common-mode loop's margin
(cmfb) stays on the schematic, because the bench opens the loop inside ota (design review V3,
open).

The project's own rows, in the same run:

| row | netlist | tt | ss_cold | ss_hot | ff_cold | status |
|---|---|---|---|---|---|---|
| window_match: largest \|window1 - window0\| of 16 bits, ns (<= 0.02) | extracted | 0.0035 | 0.0072 | 0.0044 | 0.0028 | met |
| cm_error: output CM minus vcmref in the window, mV (-30 to 30) | extracted | -7.72 | 1.16 | -6.16 | -10.62 | met |
| cm_settle: settling after a 20 mV vcmref step, Cp only, ns (<= 200) | extracted | 24.2 | 144.2 | 32.2 | 12.7 | met |
| comparator_resolution: +-1 mV decided 0 1 1 0 (1) | schematic | 1 | 1 | 1 | 1 | met |
| offset_window_asymmetry: mV, window 1 3 ns longer (9 to 15) | extracted | 11.27 | | | | met |
| phasegen_power: generator at 100 MHz, uW (<= 120) | flow, sky130hd | 103.9 | | | | met |

The IP as a whole draws 0.588 mW at 5 Mbit/s and tt, 117.6 pJ a bit: the analog top's
0.484 mW (decode bench, extracted core) and the generator's 103.9 uW (flow bench, routed
netlist on the typical Liberty, activity of 64 PRBS7 bits).

Other figures of the same run: windows (inh opening to int0/int1 opening, switch edges, first
bit) 30.035 / 30.031 ns at tt; the comparator's inputs hold 3.5 to 5.4 mV just before cmp
closes on the extracted core (0.0006 mV on the schematic), which depends on the bit's own
symbol (0.67 mV in a bit that carries a 1, 4.4 mV in one that carries a 0, tt), so it is the
plates coupling into the
floating cinp/cinm rather than the bit before; Gm_eff from the mid-window slope 367.5 uS at tt
(272.2 at ss_hot), 1.9% under the window's charge. The model bench's Gm_eff parameter reads
380.4, 359.4, 281.8 and 497.9 uS, tau 363 to 474 ns, the noise estimate of V_demod 0.93 to
1.15 mV, and ber_loss_limit_db, the loss of a part whose decision offset sits at the 15 mV
limit, 2.84, 2.93, 5.37 and 1.98 dB at tt, ss_cold, ss_hot and ff_cold (model/README.md).

The wake (benches/wake.sp, `signoff sim signoff/sawgrass.toml wake --corner
tt,ss_cold,ss_hot,ff_cold`, extracted, outside CI since no row reads it) takes 25.0, 28.1, 28.8
and 29.3 ns to bring the output common mode within 3 mV of its rest, against the 10 ns aim;
the differential current settles in 7.9, 14.4, 21.5 and 6.4 ns, and a twin that never sleeps
takes 8.3, 21.3, 12.8 and 6.6 ns by the same rule. What the sleep leaves when the window opens
is 1.6 to 7.6 mV of common mode and 0.8 to 1.8% of the differential current (doc/sleep.md).

The planted faults, each applied to a copy by signoff: int1_short (int's second pulse one
clock shorter, caught by logic_bench), inh_pmos_gate (the inhibit switch's PMOS gate on inh_g
in both views of the core, gm_eff), bias_mirror_one_unit (ib_ota's mirror at one output unit,
gm_eff at every corner; the model's Gm parameter moves with it), park_on_awake (the park
switches driven from the awake phase in both views, so the outputs are tied to vcmref in every
window: gm_eff 16 to 53 uS) and layout_c0p_unit (one C0p unit left unconnected, lvs,
signoff/core.toml).

![decode at tt](doc/img/decode_tt.png)

The 16 symbols at tt: squarer input, the two pairs' integrated voltages, the comparator input
Vcin = (V1d - V0d)/2 and dec, from 20 ns before bit 0 (doc/img/decode_tt.png, made by
scripts/demo.py, which `make demo` runs on `signoff sim signoff/sawgrass.toml decode --corner
tt`; this copy is from the decode run folder of the clean-clone run above, extracted core, the
PRBS7 pattern from seed 0x0B).

![the drawn core](doc/img/bpi_core.png)

The drawn core (doc/img/bpi_core.png, made by `make layout` with scripts/layout_png.py from
build/layout/bpi_core.gds): the ota on the left, symmetric about its vertical axis, with the
sleep switches, hold gates and their driver; bpnet's switch column with the two window select
gates, and the 4 x 4 common-centroid MIM array with its dummy ring on the right. The layout
plan, its review and what was drawn differently are in doc/layout_plan.md.

Corners and mismatch beyond the locked four: doc/crossings.md (`make crossings`) and
doc/offset200.md (`make offset-200`) were made before the transconductor slept and before the
one window path, and are not rerun.

## Sign-off

The project needs `signoff`, the project's sign-off tool (installed on the machine; `signoff
help`). `signoff run signoff/sawgrass.toml` judges every locked row at every corner from the
project's own benches; `signoff run signoff/core.toml` judges the drawn core (DRC, LVS,
extraction and its Gm row). The last line of each is the verdict, and only **SIGNOFF PASS** is
signed off; SIGNOFF OPEN means that everything that failed stands on the pending list
(`signoff/pending`), which CI prints. The limits are the locked signoff/sawgrass.limits.toml
and signoff/core.limits.toml, unedited copies of the specification's lock.

## Use

    make demo     # decodes the 16 symbols at typical; prints sent and decided bits and
                  # plots the integrator and comparator waveforms into build/demo/
    make test     # what CI runs: stimuli, the phase generator, the layout, unit tests,
                  # then signoff run on every configuration in signoff/

Both make the Python venv (build/venv, from requirements.txt) first, so they run on a fresh
clone. Also: `make layout` (build/layout/bpi_core.gds and doc/img/bpi_core.png), `make
crossings` and `make offset-200` (runs outside CI, recorded in doc/), `make gmid` (gm/ID tables
and plots into build/gmid/, from ngspice sweeps of the kit's models), `make stim`, `make rtl`,
`make unit`. They need ngspice (with XSPICE d_cosim), Icarus Verilog, Magic, KLayout, signoff,
python3 with venv and the SKY130 kit under `$PDK_ROOT`, as on this machine kind; `.ci/run`
checks them and runs `make test`.

Benchmarks (8-core machine, one ngspice thread a run): `.ci/run` on a clean clone of commit
14053e5 with an empty HOME and ../shared beside it took 26 min 27 s and 180.8 CPU-minutes (user
10722.6 s + sys 123.7 s, /usr/bin/time -v), over the 150 CPU-minute budget. Each bench's share,
estimated from the run folders' times (run.sp written to run.log last written, summed over the
runs; wall time under a full machine, so it overstates CPU where runs overlap):

| bench | runs | minutes |
|---|---|---|
| model (gm, pulse, offset, noise and decode decks at each corner) | 20 | 60.7 |
| offset (30 extracted samples) | 30 | 55.4 |
| decode | 4 | 24.0 |
| offset_sch (30 schematic samples) | 30 | 13.5 |
| pulse | 4 | 8.5 |
| comparator, offset_case_s1, cm_step, gm, ramp, startup, cmfb | 25 | 14.7 |

The flow takes about 4 minutes on two threads, `signoff run signoff/core.toml` about 1 minute
and `make layout` 11 s. After that run the decode clock was held off for the first 1.14 us of
reset (a decode at tt, extracted: 288 s against 328 s of user time), the pulse deck's steps
were lengthened to 0.5 ns (tt and ff_cold: 80 s a corner against about 2 minutes), and the
offset search went from 7 steps to 6. A clean-clone run with those changes (commit 23c4f38)
ended SIGNOFF PASS on both configurations in 29 min 29 s, but took 193.1 CPU-minutes (user
11445.2 s + sys 140.6 s) on a machine that other work shared at its start, so the cuts did not
show, and the budget stays on the pending list.

## Files

| path | what |
|---|---|
| cells/bias.spice | cascoded mirrors from the bench's 10 uA; ib_ota 10 uA, ib_cmfb 5 uA, ib_cmp 5 uA; vcmref = vdd/2 |
| cells/ota.spice | folded cascode, lvt input pair with split tails and res_high_po degeneration, PI common-mode loop (doc/cmfb.md), sleep switches, held bias nets and parked outputs (doc/sleep.md); ota_loop opens the loop at the sense gates for the cmfb bench |
| cells/bpnet.spice | four 1 pF cap_mim_m3_1 pairs of 4 x 250 fF units, 13 lvt transmission gates, the phase drivers and the two window select gates |
| cells/comparator.spice | res_high_po-loaded preamp, isolation switches, clamped latch, held output |
| cells/bpi_core.spice, cells/sawgrass.spice | the core (ota + bpnet, the drawn level) and the top |
| layout/ | bpi_core.tcl joins ota.tcl and bpnet.tcl, Magic scripts drawn from the kit's generators |
| rtl/phasegen.sv | the phase generator (mod-20 counter, dual-edge registered phases on three clock gates) |
| benches/*.sp | the ngspice benches; benches/phasegen.inc runs the generator through d_cosim, benches/offset_sar.sv is the offset search's successive approximation (d_cosim), benches/wake.sp times the wake |
| benches/measure.py | the figures, made from the waveforms the decks write (signoff's post step) |
| stim/gen.py | the stimuli: PRBS7 symbols (seed 0x0B), sin^2 pulses, clock, reset and phases |
| gmid/ | gm/ID sweeps and plots |
| scripts/ | the demo plot, the layout PNG, the crossing table, the offset statistics and the datasheet |
| tests/ | unit tests (pytest), the logic bench (tests/logic), planted faults (tests/faults) |
| doc/design_review.rst | each finding of the design reviews, its severity, fix and covering run |
| doc/cmfb.md, doc/sleep.md, doc/layout_plan.md | the common-mode loop, the sleeping transconductor and the core's layout |
| doc/datasheet.md | the datasheet (generated) |
| doc/crossings.md, doc/offset200.md | the runs outside CI |
| doc/failures.md | each design failure met: symptom, cause, fix |
| model/ | the behavioural model (Python): integrator, decision, noise estimate, BER against the ideal energy detector |
| benches/model_bench.py, benches/model_noise.sp | the model bench: block runs for the parameters, the transistor decode, the comparison |
| flow/ | the phase generator through the stock OpenROAD flow (flow/run.sh), its constraints and figures |
| scripts/datasheet.py, doc/datasheet.md.in | the datasheet and its plots, from the sign-off runs (`make datasheet`) |
| signoff/ | the two configurations, the locked limits, the pending list; signoff/crossings/ for `make crossings` |

## What is open

`signoff/pending` is the one list of what is not met or not built; CI prints it. Every row of
the specification is met, energy_per_bit included (96.8 pJ at tt). The pending list holds the
drawing of the comparator, the bias block and the analog top, the drawn variant of the core for
the common-mode loop's margin (design review V3) and the integrator's views (LEF, a
real-valued SystemVerilog view, the generator's LEF and GDS, an integration section), none of
which is built yet.

Known limits, seen and not yet mended:
- The wake misses its 10 ns aim at every corner on the extracted core (25 to 29 ns for the
  common mode). The hold gates were widened to bring start-up at ss_cold under 1000 ns, which
  made the wake's kick larger (doc/failures.md). No row misses with the 10 ns wake.
- The energy aim of 90 pJ a bit is missed: 96.8 pJ at tt. A shorter wake or a leaner bias
  block are the next places to look.
- pwr and int fall on the same clock edge, and the cut begins only 53 to 95 ps after int0_g
  falls (design review W4): the order is not built into the circuit.
- After a disturbance the duty-cycled common-mode loop needs about 15 bits to settle, and each
  dump hands the pairs' common-mode error to vcmref (design review W2); at ss_cold the steering
  pair keeps only 2.4 uA a side (W1).
- CI spends more than its 150 CPU-minute budget (see Benchmarks).
- Wire on the integration nodes is over the layout plan's budget: about 101 fF on each plate
  net and 55 fF on each output (budgets 25 and 15 fF, doc/layout_plan.md).
- At the full 0.64 V differential at ss_cold, the low output sits under what the CMFB's sense
  pair can follow (review finding C3, doc/cmfb.md); the rows hold.
- The comparator's latch is precharged to vdd rather than reset to its switching point as
  planned (see doc/failures.md).
