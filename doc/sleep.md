# Sleeping transconductor

The ota draws 447 uA for the whole bit, although its outputs are used only from 5 to 40 and
105 to 140 ns. With the phase pwr (high 0-40 and 100-140 ns, and throughout reset) it cuts
every main branch while pwr is low and wakes 10 ns before each window opens. The bias stack,
the CMFB sense pairs, their replica and the integrator copies stay on (24 uA).

## Plan

A current source whose gate keeps its bias can only stop by losing its drain voltage, and
its channel charge then changes. On a shared gate net that charge is a kick which the diode
recovers slowly (about 8 ns on nbg, 60 ns on pbg and pbc). A scratch cut with drain switches
alone kicked nbg by +48 mV and pbc by +105 mV at wake, and the output common mode fell to
-758 mV (scratch run A below). We therefore keep three rules:

- Every cut device has its gate on a held net, a copy of its bias net joined to the diode
  by a small lvt transmission gate that opens before the cut and closes at wake. The charge
  a held net takes while asleep comes back when its devices resume, so each wake ends where
  the last window ended, and both windows see the same wake.
- Each switch sits in the drain of its source, so the source's own Vgs never moves. A
  source-side switch also moves the held gate by Cgs (pbh -188 mV in a scratch run).
- The nodes between the sources and the outputs (fp, fm, ns1, ns2) are isolated on every
  side, so they keep their operating voltage while asleep and need no charge at wake.

| switch | where | type | cut |
|---|---|---|---|
| input tails | drain of XT1, XT2 | nfet_01v8_lvt | 2 x 90 uA |
| output sinks | drain of XNS1, XNS2 | nfet_01v8_lvt | 2 x 90 uA |
| steering tails | drain of XTL1, XTL2 | nfet_01v8_lvt | 2 x 30 uA (XLR's 40 uA from vdd with them) |
| folding sources | joined drains of XP1 and XPS1 (XP2, XPS2) to fp (fm) | pfet_01v8 | 2 x 190 uA |
| input pair | drain of XM1, XM2 to the fold node | pfet_01v8_lvt | none; keeps fp from feeding the rising tail node |
| output cascodes | between each cascode drain and its output | one pfet_01v8_lvt and one nfet_01v8_lvt a side | none; isolates fp and ns1 from the parked output |
| park | outp and outm to vcmref | nfet_01v8_lvt | on while asleep |

Held nets: nbh (tails, sinks, steering tails), ibh (NMOS cascodes and XLR), pbh (XP1, XP2),
pch (PMOS cascodes) and csh (the proportional share). pch and ibh carry a MOS decoupling
capacitor, because otherwise the cascode's floating source lifts its held gate through Cgs
(ibh rose by 0.53 V in a scratch run). csh is inside the common-mode loop, so its gate is
wider than the others, to keep its pole above 100 MHz.

ni is not switched. The parked outputs sit at vcmref, so both sense pairs are balanced, cms
carries what the replica carries, and the copies put no net charge on ni. Cutting the copies
would change their state and kick cmz and cms, and a switch on ni injects and leaks onto a
node where 1 mV moves the output common mode by about 0.85 mV. The steering pair's channel
charge (ni rises 15 to 20 mV while asleep) returns at wake.

A small driver makes the phases in the ota. pwr goes through two inverters to the hold
gates, then splits: one inverter to the PMOS switches and two to the NMOS switches, sized so
that both edges cross together, since any skew puts the output branch's full current onto
Cp alone (about 0.3 pF) for the skew. The park follows one inverter after the NMOS switches,
so at sleep it closes about five inverter delays after pwr falls, after bpnet's own two-stage
driver has opened int.

## Wake and its budget

The fold drain node q1 rises to vdd while asleep and returns about 55 fC into fp at wake,
while the sink drain node k1 falls to 0 V and draws about a fifth of that. A capacitor on k1
and k2 balances the two, and a standard-threshold fold switch keeps fp from leaking up while
asleep. In scratch run E4 the output common mode then rises 34 mV (tt) and 68 mV (ss_hot) in
the first 2 ns, is within 3 mV of vcmref when the window opens 10 ns after pwr, and drifts
to -5 mV (tt) and -11 mV (ss_hot) 25 ns into the window as the loop recovers. Window 1 (after
a wake) integrates 0.2% (tt) and 0.6% (ss_hot) more than an ota that never sleeps.

wake_ns is measured by benches/wake.sp: the time from pwr crossing vdd/2 until the output
common mode stays within 3 mV of its settled value and the differential current, read as the
voltage across the inhibit switch, stays within 2% of its settled value. The window opens
40 ns after pwr, so the whole wake is seen, and the settled values are the means over the
last 4 ns before it opens.

Currents at tt: 447 uA (plus about 6 uA of driver switching) for 80 ns of the bit and
24 uA for 120 ns, about 199 uA on average, or 72 pJ a bit. With bias, comparator and drivers
(about 22 pJ today) the analog top comes to about 94 pJ, against the 120 pJ row and the
90 pJ aim. A 5 ns wake would take about 8 pJ off.

## Risks

- ss_cold: the wake from parked outputs is the slowest there (the CMFB's proportional path
  is slowest at ss_cold, cm_settle 130 ns). The surge must be small because the loop cannot
  remove it within 10 ns.
- ss_hot: the held nets leak through their transmission gates (about 10 pA each, 0.6 fC over
  a half-frame). On csh 1 mV is about 3% of the share current.
- The k1 capacitor balances a charge that depends on corner. Its size comes from the first
  runs at the four corners.
- Equal wakes: the held charge makes every wake alike, but the first window after reset has
  no wake (pwr is high in reset), so the first bit sees the wake's gain difference times the
  integrated ota offset.
- Injection of the park and cut switches lands while inh is on, so it is common mode, and the
  park closes only after int has opened. Its margin is the driver's delay against bpnet's.
- Every added junction on outp (cascode switches, park, about 8 fF) lowers Gm_eff by about
  0.6%, against 12% of margin at ss_hot.

## Scratch runs

Decks in build/scratch/sleep (not kept): bias, ota, bpnet and comparator from the
schematics, one copy that sleeps from 45 to 105 ns and one that never sleeps, Vid = 10 mV,
windows 15-45 and 115-145 ns. Common mode of the sleeping copy, mV after vcmref:

| run | what | corner | pwr + 2 ns | window opens | 25 ns into it |
|---|---|---|---|---|---|
| A | drain switches, gates on the diodes | tt | +259 | -290 | -186 |
| C | held nets, fp and ns1 not isolated | tt | +116 | -3 | -14 |
| C | the same | ss_hot | +277 | +15 | -21 |
| E4 | held nets, isolated nodes, k1 capacitor | tt | +34 | -3 | -5 |
| E4 | the same | ss_hot | +68 | +1 | -11 |
