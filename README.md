# sawgrass-ppm

sawgrass-ppm is transistor-level IP on SKY130: a 2-PPM bi-phase demodulator that turns the
differential squarer output of an IR-UWB energy-detection receiver into data bits at
5 Mbit/s, with no ADC, from -40 to 125 C on a 1.62 to 1.98 V supply (squarer common mode
0.9 V). An open-loop Gm-C integrator fills one 1 pF-per-side capacitor pair in each
100 ns half-frame over a 30 ns window; charge redistribution between the two pairs gives
Vcin = (V1d - V0d)/2, and a zero-threshold comparator decides the bit (1 when the pulse was in
half-frame 1). The transconductor's offset is integrated equally in both halves and cancels.
A SystemVerilog phase generator runs it from a 100 MHz clock. There is no trim.

This is a first cut: every block is a hand-written SPICE schematic that works at the four
corners; nothing is drawn yet, and the behavioural model and the logic's flow are not built
(see [What is open](#what-is-open)).

```
          squarer output, vcm = 0.9 V, 2 ns sin^2 pulses, 1 kohm a side
               |inp  |inn
      +--------v-----v--------+  outp/outm  +---------------------------+ cinp/cinm +------------+
iref->| bias ->| ota (Gm, CT  |-----------> | bpnet: C0 pair, C1 pair,   |---------->| comparator |--> dec
10 uA | vcmref |  CMFB)       |  <- inh     | int0/int1/inh/cmp/dump TGs |           | preamp +   |
      +--------+--------------+             +---------------------------+           | latch      |
            bpi_core = ota + bpnet (the level to be drawn)   ^ phases                +------------+
                                                             |                          ^ save clamp latch
clk 100 MHz -> phasegen (rtl/phasegen.sv) -------------------+--------------------------+  dec -> bit_out
```

## Results

Every figure below is from the schematic netlists (cells/*.spice with junction areas and
estimated wire loads) in ngspice 45; the offset rows with their 30 fixed-seed mismatch samples
at tt. The limit in brackets is the locked row's. Nothing here is extracted: no block is drawn
yet.

All figures: `signoff run signoff/sawgrass.toml` (the whole run, schematic netlists), read
from its build/signoff/sawgrass/spec/values.csv and each bench's post.log.

| row (locked limit) | tt | ss_cold | ss_hot | ff_cold | status |
|---|---|---|---|---|---|
| decode, decode_tt: symbols right of 16 (16) | 16 | 16 | 16 | 16 | met |
| gm_eff: Gm_eff, uS (>= 250) | 372.4 | 346.9 | 277.8 | 485.9 | met on the schematic; extracted: core not drawn |
| ramp_linearity: %, 20 mV over 30 ns (<= 10) | 0.95 | 2.12 | 1.27 | 0.96 | met |
| pulse_linearity: %, 150 mV pulse (<= 10) | 4.69 | 4.50 | 3.24 | 6.57 | met |
| offset: mV, \|mean\| + 3 sigma of 30 samples (<= 15) | 11.07 | | | | met (typical only, as locked) |
| offset_schematic: mV, the same (<= 15) | 11.07 | | | | met |
| power: mW at 5 Mbit/s (<= 1.0) | 0.818 | (0.727) | (0.733) | (0.905) | met (typical only, as locked; others for information) |
| energy_per_bit (stretch): pJ (<= 120) | 163.7 | | | | not met; gates nothing |
| cmfb_stability: worst phase margin, deg (>= 60) | 78.2 | 76.0 | 82.4 | 75.4 | met (the inhibited, Cp-only load is the worst at every corner) |
| startup: ns (<= 1000) | 492.5 | 592.5 | 632.5 | 382.5 | met |
| logic_bench, logic_reset: failed checks, unknown outputs (0) | 0, 0 | | | | met (no corner) |
| model_agreement, model_ber_loss | | | | | not built yet |
| flow_setup_slack, flow_hold_slack, flow_route | | | | | not built yet |

The project's own rows, in the same run:

| row | tt | ss_cold | ss_hot | ff_cold | status |
|---|---|---|---|---|---|
| comparator_resolution: +-1 mV decided 0 1 1 0 (1) | 1 | 1 | 1 | 1 | met |
| offset_window_asymmetry: mV, window 1 3 ns longer (9 to 15) | 11.39 | | | | met |

Other figures of the same run: windows (inh opening to int opening, analog switch edges)
30.055 / 30.055 ns at tt, 30.070 / 30.073 ns at ss_hot; comparator preamp gain 10.6 at tt
(10.0 to 10.9 over the corners), decision delay 1.14 ns at tt (1.74 ns at ss_hot), comparator
current 24.6 uA at tt. Over 30 mismatch samples at tt the comparator alone has an input-referred
offset sigma of 1.42 mV (`signoff sim signoff/sawgrass.toml comparator --corner tt --samples 30`,
schematic).

![decode at tt](doc/img/decode_tt.png)

The 16 symbols at tt: squarer input, the two pairs' integrated voltages, the comparator input
Vcin = (V1d - V0d)/2 and dec (doc/img/decode_tt.png, made by `make demo`, which runs
scripts/demo.py on `signoff sim signoff/sawgrass.toml decode --corner tt`, schematic).

Benchmarks (8-core machine, one ngspice thread a run): one 16-symbol decode at one corner
takes 1 min 13 s of wall time at tt (`make demo`, 3.6 us of simulated time), and 1 min 22 s
with other runs beside it; one offset sample (13 transients of 202 ns) takes 36-43 s; the
whole `signoff run` takes about 8 minutes (`-j 6` and `-j 7`), and `.ci/run` on a clean clone
with ../shared beside it 7 min 33 s.

## Sign-off

The project needs `signoff`, the project's sign-off tool (installed on the machine; `signoff
help`). `signoff run signoff/sawgrass.toml` judges every locked row at every corner from the
project's own benches. Its last line is the verdict, and only **SIGNOFF PASS** is signed off;
SIGNOFF OPEN means that everything that failed stands on the pending list
(`signoff/pending`), which CI prints. The limits are the locked
`signoff/sawgrass.limits.toml`, an unedited copy of the specification's lock.

## Use

    make demo     # decodes the 16 symbols at typical; prints sent and decided bits and
                  # plots the integrator and comparator waveforms into build/demo/
    make test     # what CI runs: stimuli, the phase generator, unit tests, then
                  # signoff run on every configuration in signoff/

Also: `make gmid` (gm/ID tables and plots into build/gmid/, from ngspice sweeps of the kit's
models), `make stim`, `make rtl`, `make unit`. `.ci/run` installs the Python packages into a
venv (build/venv) and runs `make test`; it needs ngspice (with XSPICE d_cosim), Icarus Verilog,
signoff and the SKY130 kit under `$PDK_ROOT`, as on this machine kind.

## Files

| path | what |
|---|---|
| cells/bias.spice | cascoded mirrors from the bench's 10 uA; ib_ota 10 uA, ib_cmfb 5 uA, ib_cmp 5 uA; vcmref = vdd/2 |
| cells/ota.spice | folded cascode, lvt input pair with split tails and res_high_po degeneration, CT CMFB (ota_loop opens the loop for the cmfb bench) |
| cells/bpnet.spice | four 1 pF cap_mim_m3_1 pairs of 4 x 250 fF units, 13 lvt transmission gates, the phase drivers |
| cells/comparator.spice | res_high_po-loaded preamp, isolation switches, clamped latch, held output |
| cells/bpi_core.spice, cells/sawgrass.spice | the core (ota + bpnet) and the top |
| rtl/phasegen.sv | the phase generator (mod-20 counter, dual-edge registered phases) |
| benches/*.sp | the ngspice benches; benches/phasegen.inc runs the generator through d_cosim |
| benches/measure.py | the figures, made from the waveforms the decks write (signoff's post step) |
| stim/gen.py | the stimuli: PRBS7 symbols, sin^2 pulses, clock, reset and phases |
| gmid/ | gm/ID sweeps and plots |
| tests/ | unit tests (pytest), the logic bench (tests/logic), planted faults (tests/faults) |
| doc/failures.md | each design failure met: symptom, cause, fix |
| doc/review.md | each finding of the design reviews and the test or run that covers it |
| signoff/ | the configuration, the locked limits and the pending list |

## What is open

`signoff/pending` is the one list of what is not met or not built; CI prints it. Now: the
core's layout and its analog configuration, the behavioural model (model_agreement,
model_ber_loss), the logic's flow (flow rows), the planted faults in circuits and layout,
the datasheet, the runs at the crossings of the ranges, and the stretch row energy_per_bit
(163.7 pJ at tt against 120: the static design draws its bias all the time; a duty-cycled
mode is the way).

Known limits of this first cut, seen and not yet mended:
- The OTA's output common mode sits 108 mV under vcmref at ss_cold and 77 mV over it at
  ff_cold, a weak common-mode loop; the rows hold there. Figures: the startup bench's
  cm_final_v (0.702 V at ss_cold, 1.067 V at ff_cold) against the comparator bench's
  vcm_in_v, which is vcmref (0.810 V, 0.990 V), both from `signoff run
  signoff/sawgrass.toml`, schematic.
- The comparator's input nets keep about 1% of the last bit's Vcin between comparisons: an
  estimate from their capacitance (about 20 fF) against the 2 pF they meet, not measured; the
  held value is visible in `make demo`'s plot.
- The comparator's latch is precharged to vdd rather than reset to its switching point as
  planned (see doc/failures.md).
