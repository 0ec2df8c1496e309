# sawgrass-ppm

sawgrass-ppm is transistor-level IP on SKY130: a 2-PPM bi-phase demodulator that turns the
differential squarer output of an IR-UWB energy-detection receiver into data bits at
5 Mbit/s, with no ADC, from -40 to 125 C on a 1.62 to 1.98 V supply (squarer common mode
0.9 V). An open-loop Gm-C integrator fills one 1 pF-per-side capacitor pair in each
100 ns half-frame over a 30 ns window; charge redistribution between the two pairs gives
Vcin = (V1d - V0d)/2, and a zero-threshold comparator decides the bit (1 when the pulse was in
half-frame 1). The transconductor's offset is integrated equally in both halves and cancels.
A SystemVerilog phase generator runs it from a 100 MHz clock. There is no trim.

Every block is a hand-written SPICE schematic sized from gm/ID tables. The integrator core
(bpi_core = ota + bpnet) is drawn by a short Magic script, is DRC- and LVS-clean, and every
row that touches it runs on its extracted netlist. A Python behavioural model (model/) takes
its parameters from block runs at each corner and follows the transistors within 2.2% over the
16 decode symbols. The phase generator goes through the stock OpenROAD flow (flow/). The
datasheet is [doc/datasheet.md](doc/datasheet.md).

```
          squarer output, vcm = 0.9 V, 2 ns sin^2 pulses, 1 kohm a side
               |inp  |inn
      +--------v-----v--------+  outp/outm  +---------------------------+ cinp/cinm +------------+
iref->| bias ->| ota (Gm, CT  |-----------> | bpnet: C0 pair, C1 pair,   |---------->| comparator |--> dec
10 uA | vcmref |  CMFB)       |  <- inh     | int0/int1/inh/cmp/dump TGs |           | preamp +   |
      +--------+--------------+             +---------------------------+           | latch      |
            bpi_core = ota + bpnet (drawn)                  ^ phases                +------------+
                                                             |                          ^ save clamp latch
clk 100 MHz -> phasegen (rtl/phasegen.sv) -------------------+--------------------------+  dec -> bit_out
```

## Results

Figures are from `signoff run signoff/sawgrass.toml` (read from its
build/signoff/sawgrass/spec/values.csv and each bench's post.log) and `signoff run
signoff/core.toml`. "extracted" means bpi_core simulated from the netlist that signoff
extracts from build/layout/bpi_core.gds (capacitance only), with bias and comparator from
their schematics; "schematic" means every block from cells/*.spice. The limit in brackets is
the locked row's. signoff's values.csv labels every row of the models configuration
"schematic"; its run folders (cells.spice) hold the extracted core, and its notes say that
only bias and comparator were simulated from SPICE.

| row (locked limit) | netlist | tt | ss_cold | ss_hot | ff_cold | status |
|---|---|---|---|---|---|---|
| decode, decode_tt: symbols right of 16 (16) | extracted | 16 | 16 | 16 | 16 | met |
| gm_eff: Gm_eff, uS (>= 250) | extracted | 375.3 | 354.3 | 280.5 | 486.5 | met |
| gm_core: the core alone on bench currents, uS (>= 250) | extracted | 375.1 | 354.7 | 280.4 | 485.9 | met (signoff/core.toml) |
| ramp_linearity: %, 20 mV over 30 ns (<= 10) | extracted | 1.10 | 2.30 | 1.63 | 1.00 | met |
| pulse_linearity: %, 150 mV pulse (<= 10) | extracted | 5.70 | 5.62 | 3.97 | 7.77 | met |
| offset: mV, \|mean\| + 3 sigma of 30 samples (<= 15) | extracted | 9.68 | | | | met (typical only, as locked) |
| offset_schematic: mV, the same (<= 15) | schematic | 8.59 | | | | met |
| power: mW at 5 Mbit/s (<= 1.0) | extracted | 0.918 | (0.807) | (0.818) | (1.023) | met (typical only, as locked; others for information) |
| energy_per_bit (stretch): pJ (<= 120) | extracted | 183.5 | | | | not met; gates nothing |
| cmfb_stability: worst phase margin, deg (>= 60) | schematic | 68.7 | 75.6 | 69.2 | 72.8 | met |
| startup: ns (<= 1000) | extracted | 582.5 | 809.3 | 752.5 | 457.5 | met |
| logic_bench, logic_reset: failed checks, unknown outputs (0) | RTL | 0, 0 | | | | met (no corner) |
| model_agreement: worst V_demod error of 16 symbols, % (<= 10) | model vs extracted | 1.40 | 0.16 | 2.19 | 2.02 | met |
| model_ber_loss (stretch): Eb/N0 loss at 1e-3, dB (<= 1) | model vs extracted | 0.20 | 0.16 | 0.23 | 0.21 | met |
| flow_setup_slack, flow_hold_slack: ns (>= 0); flow_route (0) | flow, sky130hd | 0.301, 0.249; 0 | | | | met (slow and fast Liberty in one run) |

The drawn core passes KLayout's and Magic's DRC and LVS, and its area is 38,974 um2
(`signoff run signoff/core.toml`, SIGNOFF PASS). The common-mode loop's margin (cmfb) stays on
the schematic, because the bench opens the loop inside ota; its three loads at tt read 78.4
(inh, Cp only), 75.2 (int0, the 1 pF pair) and 68.7 deg (int0 at the full 0.64 V
differential), the last the worst at every corner.

The project's own rows, in the same run:

| row | netlist | tt | ss_cold | ss_hot | ff_cold | status |
|---|---|---|---|---|---|---|
| cm_error: output CM minus vcmref in the window, mV (-30 to 30) | extracted | 1.55 | 3.10 | 1.18 | 1.67 | met |
| cm_settle: settling after a 20 mV vcmref step, Cp only, ns (<= 200) | extracted | 22.2 | 130.2 | 26.7 | 19.7 | met |
| comparator_resolution: +-1 mV decided 0 1 1 0 (1) | schematic | 1 | 1 | 1 | 1 | met |
| offset_window_asymmetry: mV, window 1 3 ns longer (9 to 15) | extracted | 11.92 | | | | met |

The same bench gives an overshoot of 14.7, 31.7, 13.3 and 15.2% (same run, extracted).

Other figures of the same run: windows (inh opening to int opening, analog switch edges)
30.015 / 30.012 ns at tt, 30.017 / 30.015 ns at ss_hot; comparator preamp gain 10.6 at tt
(10.1 to 11.1 over the corners), decision delay 1.14 ns at tt (1.74 ns at ss_hot), comparator
current 9.2 uA at tt (its preamp tail runs from 145 to 185 ns of each bit); output common mode at the end of start-up 0.901 V at tt, 0.810 V at
ss_cold, 0.991 V at ff_cold, each within 1 mV of vcmref.

The model bench (`model`, a command bench of signoff/sawgrass.toml, benches/model_bench.py)
runs at each corner on the extracted core. It fits Gm_eff and the window leakage tau to a
constant-input window (the gm deck), takes the compression from the pulse deck, the
zero-input readings and X from the offset search, and the noise estimate from .noise runs of
the core and the comparator. It then runs the same 16-symbol decode and compares the model's
V_demod with the transistors' at the end of the windows. Its Gm_eff parameter reads 387.3,
364.4, 288.7 and 505.2 uS, tau 398 to 527 ns, and the noise estimate of V_demod 0.95 to
1.17 mV (same run; model/README.md has the equations). The phase generator's routed netlist
draws 220 uW at 100 MHz on the typical Liberty (flow/README.md), so the IP as a whole takes
1.138 mW at 5 Mbit/s, 228 pJ a bit.

The planted faults, each applied to a copy by signoff: int1 one clock shorter (caught by
logic_bench), the inhibit switch's PMOS gate on inh_g in both views of the core (gm_eff),
ib_ota's mirror at one output unit instead of two (gm_eff at every corner, -5 to -15 uS; the
model's Gm parameter moves from 387.3 to -6.4 uS at tt, doc/failures.md), and one C0p unit
left unconnected in the layout (lvs, signoff/core.toml).

![decode at tt](doc/img/decode_tt.png)

The 16 symbols at tt: squarer input, the two pairs' integrated voltages, the comparator input
Vcin = (V1d - V0d)/2 and dec (doc/img/decode_tt.png, made by `make demo`, which runs
scripts/demo.py on `signoff sim signoff/sawgrass.toml decode --corner tt`, extracted core, the
PRBS7 pattern from seed 0x0B).

![the drawn core](doc/img/bpi_core.png)

The drawn core (doc/img/bpi_core.png, made by `make layout` with scripts/layout_png.py from
build/layout/bpi_core.gds): the ota on the left, symmetric about its vertical axis, bpnet's
switch column and the 4 x 4 common-centroid MIM array with its dummy ring on the right. The
layout plan, its review and what was drawn differently are in doc/layout_plan.md.

Corners and mismatch beyond the locked four: doc/crossings.md (each block's shortest bench at
six crossings of the ranges, `make crossings`; nothing misses) and doc/offset200.md (`make
offset-200`: over 200 samples at tt the offset reads |mean| + 3 sigma = 9.53 mV on the
extracted core and 9.66 mV on the schematic, against 10.26 and 11.02 mV from the rows' 30 at
the time). The 200 samples were run before the comparator's preamp tail was switched and are
not rerun; `make crossings` was rerun after it (comparator gain 8.5 to 13.8, nothing misses).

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

Benchmarks (8-core machine, one ngspice thread a run): the last `signoff run` of both
configurations took 31 min with two other ngspice runs beside it. The spec check of
signoff/sawgrass.toml took 27.6 min, 188 CPU-minutes: the 30 extracted offset samples about
2.4 min each, the 30 schematic ones 0.75 min, a decode on the extracted core 6.3 to 6.9 min,
and each model bench 9.4 to 10.7 min. signoff starts the benches in the order of the locked
rows, so the model benches started last, at 16.6 min. Since then each runs its decode beside
its block runs, which should end it about 4 min sooner (estimated from the times above, not
yet timed in a whole run). `signoff run signoff/core.toml` takes about 1.2 min, the flow about
4 min on two threads and `make layout` 11 s.

## Files

| path | what |
|---|---|
| cells/bias.spice | cascoded mirrors from the bench's 10 uA; ib_ota 10 uA, ib_cmfb 5 uA, ib_cmp 5 uA; vcmref = vdd/2 |
| cells/ota.spice | folded cascode, lvt input pair with split tails and res_high_po degeneration, PI common-mode loop (doc/cmfb.md); ota_loop opens the loop at the sense gates for the cmfb bench |
| cells/bpnet.spice | four 1 pF cap_mim_m3_1 pairs of 4 x 250 fF units, 13 lvt transmission gates, the phase drivers |
| cells/comparator.spice | res_high_po-loaded preamp, isolation switches, clamped latch, held output |
| cells/bpi_core.spice, cells/sawgrass.spice | the core (ota + bpnet, the drawn level) and the top |
| layout/ | bpi_core.tcl joins ota.tcl and bpnet.tcl, Magic scripts drawn from the kit's generators |
| rtl/phasegen.sv | the phase generator (mod-20 counter, dual-edge registered phases) |
| benches/*.sp | the ngspice benches; benches/phasegen.inc runs the generator through d_cosim |
| benches/measure.py | the figures, made from the waveforms the decks write (signoff's post step) |
| stim/gen.py | the stimuli: PRBS7 symbols (seed 0x0B), sin^2 pulses, clock, reset and phases |
| gmid/ | gm/ID sweeps and plots |
| scripts/ | the demo plot, the layout PNG, the crossing table, the offset statistics and the datasheet |
| tests/ | unit tests (pytest), the logic bench (tests/logic), planted faults (tests/faults) |
| doc/design_review.rst | each finding of the design reviews, its severity, fix and covering run |
| doc/cmfb.md, doc/layout_plan.md | the common-mode loop and the core's layout |
| doc/datasheet.md | the datasheet (generated) |
| doc/crossings.md, doc/offset200.md | the runs outside CI |
| doc/failures.md | each design failure met: symptom, cause, fix |
| model/ | the behavioural model (Python): integrator, decision, noise estimate, BER against the ideal energy detector |
| benches/model_bench.py, benches/model_noise.sp | the model bench: block runs for the parameters, the transistor decode, the comparison |
| flow/ | the phase generator through the stock OpenROAD flow (flow/run.sh), its constraints and figures |
| scripts/datasheet.py, doc/datasheet.md.in | the datasheet and its plots, from the sign-off runs (`make datasheet`) |
| signoff/ | the two configurations, the locked limits, the pending list; signoff/crossings/ for `make crossings` |

## What is open

`signoff/pending` is the one list of what is not met or not built; CI prints it. Every row and
part of the specification is built, and only the stretch row energy_per_bit stands there:
183.5 pJ at tt against 120 (`signoff run signoff/sawgrass.toml`, extracted core). Two ways
outside the core were tried, each recorded in doc/failures.md:
- The comparator's preamp tail runs only from 145 to 185 ns of each bit, while clamp, save or
  latch is high. That took the comparator from 24.6 to 9.2 uA and the energy from 189.0 to
  183.5 pJ. The preamp's common mode is within 1 mV by 166 ns at every corner, before the
  latch fires at 170 ns, and the offset, resolution, decode and start-up rows hold. Kept.
- A larger vcmref divider: start-up settling grows with its resistance, and the largest
  divider that keeps 10% margin on the start-up row (13.5 against 15.3 uA) saved 0.65 pJ.
  Not kept.
The transconductor's 447 uA alone is about 161 pJ a bit, so the row needs a duty-cycled core,
which is later work.

Known limits, seen and not yet mended:
- Wire on the integration nodes is over the layout plan's budget: about 101 fF on each plate
  net and 55 fF on each output (budgets 25 and 15 fF). The degeneration resistor was widened
  to recover Gm (gm_eff 280.5 uS at ss_hot extracted), which moved pulse_linearity at ff_cold
  from 6.1 to 7.8% (doc/layout_plan.md).
- Power at tt is 0.918 mW against 1.0 mW (`signoff run signoff/sawgrass.toml`, extracted), a
  thinner margin than the 0.818 mW before the PI loop.
- At the full 0.64 V differential at ss_cold, the low output sits under what the CMFB's sense
  pair can follow, and the common mode moves by about -68 mV there (-11 mV at the 0.44 V that
  the ramp bench reaches; scratch operating points on the schematic, doc/cmfb.md); the rows
  hold (review finding C3).
- The comparator's input nets keep about 1% of the last bit's Vcin between comparisons: an
  estimate from their capacitance (about 20 fF) against the 2 pF they meet, not measured; the
  held value is visible in `make demo`'s plot.
- The comparator's latch is precharged to vdd rather than reset to its switching point as
  planned (see doc/failures.md).
