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
estimated wire loads) in ngspice 45, made by `signoff sim signoff/sawgrass.toml BENCH
--corner C` (C named in the column; the offset rows with their 30 fixed-seed mismatch samples
at tt). "Limit" is the locked row's. Nothing here is extracted: no block is drawn yet.

RESULTS_TABLE

Benchmarks (8-core machine, one ngspice thread a run, others running beside): one 16-symbol
decode at one corner takes about 1 min 20 s of wall time at tt (3.6 us of simulated time);
one offset sample (13 transients of 202 ns) takes 36-43 s.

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
| docs/failures.md | each design failure met: symptom, cause, fix |
| docs/review.md | each finding of the design reviews and the test or run that covers it |
| signoff/ | the configuration, the locked limits and the pending list |

## What is open

`signoff/pending` is the one list of what is not met or not built; CI prints it. Now: the
core's layout and its analog configuration, the behavioural model (model_agreement,
model_ber_loss), the logic's flow (flow rows), the planted faults in circuits and layout,
the datasheet, and the stretch row energy_per_bit (159 pJ at tt against 120: the static
design draws current all the time; a duty-cycled mode is the way).
