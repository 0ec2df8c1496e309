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
- ni is held: asleep, the two outputs of the integral path's DDA are joined to each other
  instead of ni, so the DDA keeps its state, the joined node stays near ni, and ni keeps its
  charge. ni only drives the control pair's gate,
  whose source does not move at the cut.

| switch | where | device | cut |
|---|---|---|---|
| XST1, XST2 | drain of the input tails | nfet_01v8_lvt W=10 | 2 x 90 uA |
| XSK1, XSK2 | drain of the output sinks | nfet_01v8_lvt W=10 | 2 x 90 uA |
| XSF1, XSF2 | joined drains of the fixed folding sources and the share, to fp, fm | pfet_01v8 W=32 | 2 x 180 uA |
| XSM1, XSM2 | drain of the input pair, to fm, fp | pfet_01v8_lvt W=10 | none; the rising tail node does not draw on the fold nodes |
| XKP, XKM | outp, outm to vdmp | nfet_01v8_lvt W=2 | on while asleep |
| XIH1 to XIH4 | DDA outputs to ni, or joined to each other while asleep | smallest lvt | none; hold ni |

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
nets reconnect. The output common mode first moves for the 5 ns the outputs see only Cp, by as
much as the fold sources and the sinks restart apart, snaps back when int joins the dumped
pair, and then settles with the loop. psw's pull-down (XDN3) is sized so that the two restart
together on the drawn core (doc/failures.md).

wake_ns comes from benches/wake.sp: the time from pwr crossing vdd/2 until the output common
mode stays within 3 mV of its settled value and the differential current, read as the voltage
across the inhibit switch, within 2% of its own. The window opens 40 ns after pwr, so the
whole wake is seen, and the settled values are the means over the last 4 ns before it opens.
The common mode must also move by less than half its band over those 4 ns. A twin of the
circuit whose pwr stays high gives ref_ns by the same rule from the same edge, and twin_cm_mv
and twin_vd_pct are what the sleep leaves when the window opens.

| corner | wake_ns | ref_ns | common mode, ns | differential, ns | peak CM, mV | twin_cm_mv | twin_vd_pct |
|---|---|---|---|---|---|---|---|
| tt | 30.3 | 20.5 | 30.3 | 24.1 | -28.9 | +7.9 | +2.6 |
| ss_cold | 21.3 | 19.1 | 7.9 | 21.3 | +88.6 | +9.1 | +7.1 |
| ss_hot | 30.2 | 24.0 | 30.2 | 25.8 | +38.5 | +6.9 | +2.1 |
| ff_cold | no figure | | | | | | |

Run: `signoff sim signoff/sawgrass.toml wake --corner tt,ss_cold,ss_hot,ff_cold`, extracted
core. At ff_cold the common mode still moves by more than half its band over the last 4 ns
before the window opens, so the bench gives no figure there: after each wake the common mode
drifts through the window (doc/cmfb.md, Known limits). The wake bench holds no row and runs
outside CI.

## Risks and open points

- The wake misses its 10 ns aim at ss_cold and ss_hot even in the twin that never sleeps
  (ref_ns): int joins the dumped pair 5 ns after pwr, and the inhibit switch's RC on C/2 then
  sets the differential current's settling.
- While asleep the held nets leak through their transmission gates (about 40 pA each at
  ss_hot, estimated), 2.4 fC over a half-frame.
- The first window after reset has no wake (pwr is high in reset), so the first bit sees the
  wake's gain difference times the integrated ota offset.
- pwr and int fall on the same edge and the circuit does not order them (design review W4):
  the datasheet asks for int and pwr as a matched pair.
- The driver switches about 0.3 pF of gates twice a bit, about 2 pJ at tt (estimated, and
  inside the measured ota current).
