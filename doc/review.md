# Review table

Each finding of the design review of the plan (R1-R12, with its minor notes) and of the second
review of the plan (S1, S2), where the project covers it, and its status now. Figures are from
the schematic netlists, by the whole `signoff run signoff/sawgrass.toml` (corner named), unless
the line says otherwise. "Not built yet" parts stand in signoff/pending.

| id | finding | covered by | status now |
|---|---|---|---|
| R1 | break-before-make at a window's start cut the window to 25 ns and put the pulse on Cp alone | decode prints window0_ns and window1_ns from the analog switch edges inside bpnet (benches/measure.py, decode_figures); ramp times its window from the same edges; the logic bench (tests/logic/tb_phasegen.sv) checks every phase edge against the table, so the order int0 on (5 ns) before inh opens (10 ns), int0 off (40) before inh closes (45) | windows 30.055 / 30.055 ns at tt, 30.057 / 30.058 ss_cold, 30.070 / 30.073 ss_hot, 30.047 / 30.046 ff_cold; logic bench 0 failures |
| R2 | the decision came out inverted | gm prints a signed gm_us (a unit test reads a reversed polarity as negative); decode_tt counts a bit only when bit_out equals the symbol sent | gm_us 372.4 at tt; decode 16 of 16 at tt, ss_cold, ss_hot, ff_cold |
| R3 | bpi_core had no cinp/cinm ports | cells/bpi_core.spice has cinp cinm; decode runs on cells/sawgrass.spice, which joins the comparator there | met on the schematic; lvs of the drawn core: not built yet (no layout) |
| R4 | the pulse bench's 15 x 10 mV reference multiplied every additive error by 14 | pulse reads each pulse as half the difference of a +pulse and a -pulse (benches/measure.py, pulse_figures); tests/test_measure.py: a common 10 mV offset on every reading drops out; a factor of 2 and a sign slip are caught | err_pct 4.69 at tt |
| R5 | the comparator's input common mode is 0.81 V at ss_cold | the comparator bench (benches/comparator.sp) at ss_cold with vcmref = vdd/2; decode at ss_cold | decode 16 of 16 at ss_cold; the project's row comparator_resolution (+-1 mV decided 0 1 1 0) met at every corner, input common mode 0.810 V at ss_cold from the bias block's vcmref, preamp gain 10.9 there |
| R6 | a 150 mV pulse takes the low gate to 0.825 V: the tail may leave saturation at ss_cold | pulse at ss_cold | err_pct 4.50 at ss_cold (limit 10) |
| R7 | the CMFB sense pairs steer fully at full swing | cmfb prints pm_full_deg with the outputs held at Vod = 0.64 V; a loop with no crossover gives no figure (unit test) | pm_full_deg 89.9 at tt, 83.8 ss_cold, 109.8 ss_hot, 87.0 ff_cold |
| R8 | the Gm budget left out the resistor and capacitor corners | gm at every corner (extracted once drawn) | gm_us 277.8 at ss_hot (lowest), 346.9 ss_cold, 485.9 ff_cold; extracted: not built yet |
| R9 | the OTA current did not cover a 150 mV pulse at ff_cold | pulse at ff_cold; power at tt | err_pct 6.57 at ff_cold; power 0.818 mW at tt |
| R10 | CMFB phase margin collapses on the Cp-only load | cmfb prints pm_inh_deg (inh on, no pair) | pm_inh_deg 78.2 at tt, 75.4 at ff_cold (the worst of the three loads at every corner) |
| R11 | the offset budget missed the redistribution's 2.28 factor | offset and offset_schematic, 30 samples each; the comparator bench's own offset search | offset and offset_schematic: |mean| + 3 sigma 11.07 mV (limit 15); comparator alone, 30 samples: sigma 1.42 mV at its pins, 1.81 mV at the 1 pF sources (`signoff sim signoff/sawgrass.toml comparator --corner tt --samples 30`), in doc/failures.md |
| R12 | the start-up row had no meaning while the clock runs | startup holds the generator's outputs at their reset levels while vdd ramps | settle_ns 492.5 at tt, 592.5 ss_cold, 632.5 ss_hot, 382.5 ff_cold |
| R-minor | ramp and pulse print magnitudes | benches/measure.py takes abs() of both errors; unit tests | met |
| R-minor | the model's offset term | see S2: the plan's -X/2 has the wrong sign | model not built yet |
| R-minor | save's complement must not short cinp to cinm while cmp closes | save closes at 155 ns, half a clock after cmp (150 ns), in rtl/phasegen.sv; checked edge by edge by the logic bench | logic bench 0 failures |
| S1 | the offset bench subtracted the integrator's own half-frame mismatch, so a difference between the windows (a longer window 1, unequal injection) cancelled and the row saw only the comparator | benches/offset_run.inc now reads, in the same mismatch sample, V0d - V1d with no input in either window, and benches/measure.py prints vos = (V0d - V1d at the flip) - (that zero-input reading); tests/test_measure.py uses the case's numbers (zero-input -12 mV, flip +10 mV: 22 mV); the project's row offset_window_asymmetry (bench offset_case_s1) runs the search on a bit with window 1 3 ns longer and a common input worth about 120 mV of V0d | held for the plan; fixed. offset_case_s1 at tt: vos 11.39 mV; in an earlier run of the same bench, zero-input -11.65 mV and flip -0.18 mV, the latter being what the old reading would have printed |
| S2 | the model's V_demod = (V1d - V0d)/2 - X/2 has the wrong sign: with X the offset bench's V0d - V1d at the flip, the circuit flips at V1d - V0d = -X, where V_demod must be zero | the model's description in signoff/pending: V_demod = (V1d - V0d)/2 + X/2, with a test at a non-zero X that V_demod is zero at V0d - V1d = X | held for the plan (worked by hand: X = +12 mV, V1d - V0d = -5 mV: the circuit decides 1, the plan's formula gives -8.5 mV and 0); model not built yet |
