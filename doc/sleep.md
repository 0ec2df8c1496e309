# Sleeping transconductor

The ota's outputs are used only from 5 to 40 and 105 to 140 ns of a bit. With the phase pwr
(high 0-40 and 100-140 ns, and throughout reset) it cuts every main branch while pwr is low
and wakes 10 ns before each window opens. The bias stacks, the CMFB sense pairs, the
integral path's DDA and its control pair stay on.

## Design

A current source whose gate keeps its bias can only stop by losing its drain voltage, and
its channel charge then changes. On a shared gate net that charge is a kick which the diode
recovers slowly (about 8 ns on nbg and 60 ns on pbg and pbc, estimated). Drain switches with
the gates left on their diodes kicked nbg by +48 mV and pbc by +105 mV at wake, and the output
common mode fell to -758 mV (scratch run A below). So:

- Every cut device has its gate on a held net, a copy of its bias net joined to the diode by a
  small lvt transmission gate that opens before the cut and closes at wake. The charge a held
  net takes while asleep comes back when its devices resume, so each wake ends where the last
  window ended, and both windows see the same wake.
- Each switch sits in the drain of its source, so the source's own Vgs never moves. A
  source-side switch also moves the held gate through Cgs (pbh -188 mV in a scratch run).
- The outputs are parked at vdmp through two lvt switches, and inh still shorts them. vdmp
  is the dump's reference, so what the outputs give up at each park never reaches the loop's
  vcmref.
- ni is held: asleep, both outputs of the integral path's DDA run on into vdmp instead of ni,
  so the DDA keeps its state and ni keeps its charge. ni only drives the control pair's gate,
  whose source does not move at the cut.

| switch | where | device | cut |
|---|---|---|---|
| XST1, XST2 | drain of the input tails | nfet_01v8_lvt W=10 | 2 x 90 uA |
| XSK1, XSK2 | drain of the output sinks | nfet_01v8_lvt W=10 | 2 x 90 uA |
| XSF1, XSF2 | joined drains of the fixed folding sources and the share, to fp, fm | pfet_01v8 W=32 | 2 x 180 uA |
| XSM1, XSM2 | drain of the input pair, to fm, fp | pfet_01v8_lvt W=10 | none; the rising tail node does not draw on the fold nodes |
| XKP, XKM | outp, outm to vdmp | nfet_01v8_lvt W=2 | on while asleep |
| XIH1 to XIH4 | DDA outputs to ni or to vdmp | smallest lvt | none; hold ni |

Held nets: nbh (tails, sinks), ibh (NMOS cascodes), pbh (XP1, XP2),
pch (PMOS cascodes) and csh (the proportional share, behind a wider gate because it is inside
the common-mode loop).

The held nets took away the soft bias nodes that the common-mode loop's margin leaned on, so
a 40 fF MIM capacitor across each sense pair's degeneration resistor puts a zero at 20 MHz,
near the 22 MHz crossover on Cp.

A small driver makes the phases in the ota. pwr goes through two inverters (sleep, awake),
then splits: one inverter to the PMOS switches (psw) and two to the NMOS switches (nsw), so
that both edges cross together. park follows one inverter after nsw. The hold gates take hold
and holdb from a NAND of pwr and nsw: they open one stage after pwr falls, ahead of the cut,
and close only once nsw has risen. The NAND's pull-down on nsw is a long device (W = 0.42,
L = 2), so holdb falls over about 2 ns and the gates close 1.7 ns (ff_cold), 2.8 ns (tt) and
3.8 ns (ss_cold) after pwr rises (scratch runs of the wake deck with 38 and 35 fF of extracted
wiring on hold and holdb): by then the fold nodes are back, and every held net meets its diode
again with its devices where they were. When
pwr and int fall together it closes 184 ps (ff_cold) and 311 ps (ss_hot) after bpnet's int0_g
crosses vdd/2, and the pair's charge at that moment matched an ota that never sleeps within
0.03 mV (scratch run, ss_hot).

## Wake

At pwr rising the switches close, the park opens, the branches restart, and then the held
nets reconnect. The output common mode first dips (-64 to -90 mV) for the 5 ns the outputs see only
Cp, snaps back when int joins the dumped pair, and then settles with the loop's integral path.
The differential current settles in 6.5 to 13 ns.

wake_ns comes from benches/wake.sp: the time from pwr crossing vdd/2 until the output common
mode stays within 3 mV of its settled value and the differential current, read as the voltage
across the inhibit switch, within 2% of its own. The window opens 40 ns after pwr, so the
whole wake is seen, and the settled values are the means over the last 4 ns before it opens.
The common mode must also move by less than half its band over those 4 ns.

| corner | wake_ns | common mode, ns | differential, ns | dip, mV | settled CM, mV after vcmref |
|---|---|---|---|---|---|
| tt | 7.76 | 5.67 | 7.76 | -88.9 | -0.66 |
| ss_cold | 23.87 | 23.87 | 12.96 | -64.6 | -9.59 |
| ss_hot | 13.78 | 13.78 | 10.20 | -63.9 | -7.69 |
| ff_cold | 10.68 | 10.68 | 6.48 | -90.0 | +5.69 |

Run: `signoff sim signoff/sawgrass.toml wake --corner tt,ss_cold,ss_hot,ff_cold --schematic`.
The slow part at ss_cold and ss_hot is the common mode drifting 5 to 7 mV past its rest before
the sleep (-4.3 and -2.5 mV) as the integral path recovers: ni comes back about 2 mV high, and
1 mV on ni moves the common mode by about 6 mV. The differential current needs 13 ns at
ss_cold. With the present circuit a wake of 3 half clocks (15 ns) covers the differential
current at every corner, but the common mode at ss_cold needs more than the longest setting
(4 half clocks, 20 ns).

### Hold gates after the switches

In the first cut the hold gates closed a stage before the switches. ibh was then still 0.4 V up
(ns1 floats up to the parked output while asleep and carries ibh with it), shared charge with
ib, and came back 47 mV low once ns1 fell. The cascodes and XLR ran short for about 8 ns, which
the integrator saw as a common-mode error. With the NAND above, the held nets return by their
own charge first.

The wake deck now carries a twin of the whole circuit whose pwr stays high. ref_ns is the
twin's time by the same rule from the same edge: int joining the dumped pair 5 ns after pwr and
the inhibit switch's RC (about 2.3 ns on C/2 at ss_cold) take that long in an ota that never
sleeps. twin_cm_mv and twin_vd_pct are what the sleep leaves over the last 4 ns before the
window opens.

| corner | wake_ns | before | ref_ns | common mode, ns | differential, ns | twin_cm_mv | twin_vd_pct | vcmref after the sleep, mV |
|---|---|---|---|---|---|---|---|---|
| tt | 7.90 | 7.76 | 8.05 | 6.05 | 7.90 | +1.67 | +1.92 | +5.8 |
| ss_cold | 16.43 | 23.87 | 17.71 | 14.81 | 16.43 | -2.42 | -0.23 | +3.3 |
| ss_hot | 11.51 | 13.78 | 11.58 | 6.44 | 11.51 | +1.50 | +2.16 | +7.0 |
| ff_cold | 8.44 | 10.68 | 13.26 | 8.44 | 6.46 | +2.90 | +1.29 | +4.4 |

Run: `signoff sim signoff/sawgrass.toml wake --corner tt,ss_cold,ss_hot,ff_cold --schematic`;
the vcmref column is the difference from the twin's vcmref at pwr + 2 ns, read from the same
runs. wake_ns is under ref_ns at every corner, so the 10 ns aim is met at tt and ff_cold, and at
ss_cold and ss_hot it is out of the ota's reach in this bench: the slow part is Vd, the same in
the twin. The wake time of the phase generator stays 10 ns.

On the extracted core (the same command without `--schematic`) the wake reads 7.97, 27.60,
17.71 and 23.66 ns at tt, ss_cold, ss_hot and ff_cold, against ref_ns 8.32, 21.36, 12.76 and
6.58 ns; twin_cm_mv -1.81, -0.18, +1.16 and -3.30, twin_vd_pct +0.58, +1.77, +2.26 and -0.35,
and vcmref +5.1, +3.8, +8.3 and +2.3 mV after the sleep. The common mode rises 41 to 147 mV
in the 5 ns on Cp before int joins (the schematic dips 70 to 104 mV), and its last 3 mV take
the integrator 5 to 17 ns more than the twin at ss_cold, ss_hot and ff_cold. Only tt meets the
10 ns aim there. No row fails with the 10 ns wake: the gm, ramp and pulse benches wake the
ota 10 ns before their window, and their figures are below.

What the sleep leaves is 2 to 3 mV of common mode and up to 2.5% of Vd, and both go with
vcmref: while asleep, fp falls and ns1 rises through the cascodes into the parked outputs, and
the park passes the difference (about 3 to 7 mV on the reference's 6 pF) into vcmref, which the
divider returns over about a microsecond.

## Figures

Every figure below is from the schematic netlist (`--schematic`), with a pwr source in the
decks ahead of their rework: in gm, ramp and pulse pwr is low from 2 to 15 ns and high from
15 to 55 ns (inh opens at 25 ns), in cm_step, cmfb and startup it is high.

| figure | corner | sleeping ota | ota before, same decks |
|---|---|---|---|
| gm_us (slope over 5-25 ns) | tt | 409.0 | 416.9 |
| gm_us | ss_hot | 301.3 | 309.3 |
| gm_us | ss_cold | 384.4 | 390.8 |
| cm_err_mv | tt, ss_hot, ss_cold | -1.26, -5.58, -4.80 | 0.90, -0.95, 0.13 |
| ramp err_pct | tt | 1.30 | 1.07 |
| pulse err_pct | tt | 5.76 | 6.09 |
| cm_settle_ns, overshoot % | tt | 12.7, 13.5 | 19.7, 13.4 |
| cmfb pm_deg (inh, int, full) | tt | 77.4, 85.4, 82.0 | 78.4, 75.2, 68.7 |
| cmfb pm_deg | ss_cold | 70.7, 87.9, 87.5 | |
| cmfb pm_deg | ss_hot | 75.6, 87.0, 82.5 | |
| cmfb pm_deg | ff_cold | 82.7, 83.7, 82.2 | |
| startup settle_ns | tt | 261.9 | |
| decode correct, power_mw, energy_pj | tt | 16, 0.468, 93.6 | 183.5 pJ (extracted) |

Runs: `signoff sim signoff/sawgrass.toml BENCH --corner CORNER --schematic`. In decode, pwr
is a source in the deck, high in reset and through window 0 of the first bit, then high from
0 to 40 ns of every half-frame, its edges at the generator's int edges. The gm loss (2%) is
static: it reads the same with pwr held high (408.9 uS at tt, 301.0 uS at ss_hot), and about
1% of it goes away without XSM1 and XSM2 (412.8 uS at tt). Read as the whole window's charge
(end-of-window Vod x C/2 over Vid and 30.06 ns, by hand from the same runs) Gm_eff is 418.2
against 426.2 uS at tt and 310.0 against 318.1 uS at ss_hot.

The ota's own supply current, on a separate source over the third of three bits at tt
(scratch deck, bias, ota, bpnet and comparator, the bit's phases with pwr): 198.5 uA on
average, 450 uA awake and 24.6 uA asleep, 71.4 pJ a bit. Bias, bpnet and comparator draw
64.3 uA (23.1 pJ), so the analog top comes to 94.6 pJ, close to the 93.6 pJ of the decode
run. That meets the 120 pJ row. The 90 pJ aim needs about 5 pJ more: a 5 ns wake would take
about 8 pJ off, and so would 55 uA less in the awake ota.

### With the hold gates after the switches

The same decks on the ota as it now stands, against the ota of the first cut (both schematic,
`signoff sim signoff/sawgrass.toml gm ramp pulse cm_step cmfb startup --corner
tt,ss_cold,ss_hot,ff_cold --schematic`):

| figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| gm_us | 417.94 (418.17) | 396.58 (397.15) | 309.38 (310.07) | 548.42 (548.49) |
| cm_err_mv | +2.64 (-1.06) | -1.99 (-5.06) | -0.08 (-6.54) | +6.45 (+4.69) |
| ramp err_pct | 1.26 (1.31) | 2.31 (2.31) | 1.79 (1.81) | 1.26 (1.28) |
| pulse err_pct | 5.77 (5.77) | 5.45 (5.47) | 3.90 (3.88) | 8.09 (8.06) |
| cmfb pm_deg | 77.40 (77.36) | 70.69 (70.68) | 75.62 (75.58) | 82.17 (82.17) |
| cm_step cm_settle_ns | 12.70 (12.70) | 37.20 (37.20) | 18.20 (18.20) | 9.20 (9.20) |
| startup settle_ns | 245.2 (266.0) | 1721.9 (1727.3) | 452.5 (557.5) | 106.0 (103.5) |

Figures of the first cut in parentheses. Start-up at ss_cold misses its 1000 ns row with either
ota (Risks below).

On the extracted core (`signoff sim signoff/sawgrass.toml gm ramp pulse cm_step --corner
tt,ss_cold,ss_hot,ff_cold`, layout as drawn in doc/layout_plan.md):

| figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| gm_us | 373.90 | 356.64 | 279.04 | 486.44 |
| cm_err_mv | -1.36 | +6.67 | +1.28 | -4.11 |
| ramp err_pct | 1.29 | 2.52 | 1.96 | 1.20 |
| pulse err_pct | 5.37 | 5.19 | 3.64 | 7.44 |
| cm_step cm_settle_ns | 17.70 | 30.70 | 23.70 | 13.70 |

Gm_eff keeps 11.6% over its 250 uS row at ss_hot, where the drawing before the sleep devices
read 280.5 uS. `signoff run signoff/core.toml` passes (KLayout and Magic DRC, lvs, pex) with
gm_core 373.7, 357.0, 279.0 and 485.9 uS at tt, ss_cold, ss_hot and ff_cold.

## Departures from the plan

The first cut followed the plan and failed in three ways (doc/failures.md). Switches between
the output cascodes and the outputs, meant to keep fp and ns1 off the parked outputs, cost the
top of the swing and most of the loop's margin at ss_cold. MOS decoupling on pch and ibh took
the loop's margin at tt from 78 to 38 deg. Both are gone, and the sense leads restore the
margin. The capacitors on k1 and k2 that balanced the fold drain's charge at wake only made
the dip larger once the output switches were gone, so they are gone too. ni is held by
switching the copies, as asked, rather than by leaving them on ni.

## Risks and open points

- The wake at ss_cold (16.6 ns) and ss_hot (11.2 ns) misses the 10 ns aim, set by Vd after int
  joins the pair, which an ota that never sleeps takes as long for (ref_ns 17.7 and 11.6 ns).
- Start-up at ss_cold took 1722 ns against the 1000 ns row with hold gates of W = 0.42: the
  held nets trailed their diodes on the supply ramp and the integrator wound up. The hold
  gates are now W = 1.68, and start-up reads 587.5, 845.7, 752.5 and 467.5 ns at tt, ss_cold,
  ss_hot and ff_cold on the extracted core (doc/failures.md). The wider gates kick harder at
  wake: wake_ns reads 25.0, 28.1, 28.8 and 29.3 ns there (ref_ns 8.3, 21.3, 12.8 and 6.6 ns),
  and cm_err -7.7, +1.2, -6.2 and -10.6 mV (`signoff sim signoff/sawgrass.toml startup gm
  wake --corner tt,ss_cold,ss_hot,ff_cold`). The tables above were run with W = 0.42.
- Each sleep passes 20 to 40 fC into vcmref through the park (3 to 7 mV on its 6 pF). Twice a
  bit that is about 0.2 to 0.4 uA on average, which would hold vcmref some 6 to 15 mV up on the
  divider's 30 to 36 kohm (estimated, not run).
- ss_hot: the held nets leak through their transmission gates (about 40 pA each at 0.1 V for
  W = 1.68, estimated from about 10 pA at W = 0.42, 2.4 fC over a half-frame).
- The first window after reset has no wake (pwr is high in reset), so the first bit sees the
  wake's gain difference times the integrated ota offset. The wake's own gain difference is
  0.1% at ss_hot (scratch run).
- The park's margin against bpnet's int driver is 184 ps at ff_cold. The window path is being
  changed to one int phase through NAND gates, which adds a stage there.
- The driver switches about 0.3 pF of gates twice a bit, about 2 pJ at tt (estimated, and
  inside the measured ota current).

## Scratch runs

Decks in build/scratch/sleep (not kept): bias, ota, bpnet and comparator from the
schematics, one copy that sleeps from 45 to 105 ns and one that never sleeps, Vid = 10 mV,
windows 15-45 and 115-145 ns. Common mode of the sleeping copy, mV after vcmref:

| run | what | corner | pwr + 2 ns | window opens | 25 ns into it |
|---|---|---|---|---|---|
| A | drain switches, gates on the diodes | tt | +259 | -290 | -186 |
| C | held nets, fp and ns1 not isolated | tt | +116 | -3 | -14 |
| C | the same | ss_hot | +277 | +15 | -21 |
| E4 | held nets, output switches, k1 capacitor (the plan) | tt | +34 | -3 | -5 |
| E4 | the same | ss_hot | +68 | +1 | -11 |
| J | as built | ss_hot | -47 | -16 | -12 |
| J | as built | ss_cold | +14 | -8 | -12.5 |
