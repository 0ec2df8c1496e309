# bpi_core layout

The core is drawn by one Magic batch script, layout/bpi_core.tcl, from the kit's device
generators (sky130::*), with every wire an explicit path. It holds two subcells, ota and
bpnet, placed side by side and joined in the top cell, where every port of
cells/bpi_core.spice is labelled on metal. GDS goes to build/layout/, never into git.

## Floorplan

```
  y ^   vdd (met1 rail, joined by met3 straps)                  int0 int1 inh cmp dump (top edge)
    |  +---------------------------+ +----------+-------------------------------+
    |  | PMOS: bias stack, folding | | drivers  |  dummy ring of MIM units       |
    |  |  sources + CMFB share,    | | (5 alike)|   +---+---+---+---+          |
    |  |  PMOS cascodes, CMFB diodes| |          |   | A | B | C | D |          |
    |  |------- axis x = xc -------| | int0 TGs |   | C | D | A | B |          |
 inp|  | NMOS: input pair ABBA x 2  |=outp/outm=| inh TG   |   | B | A | D | C |--> cinp cinm
 inn|  |  rows, tails, degeneration| | int1 TGs |   | D | C | B | A |          |
  ib|  |  R on the axis, sinks,    | | cmp TGs  |   +---+---+---+---+          |
    |  |  NMOS cascodes, CMFB pairs| | dump TGs |                               |
    |  +---------------------------+ +----------+-------------------------------+
    |   vss (met1 rail)                                  A = C0p, B = C0m, C = C1p, D = C1m
    +--------------------------------------------------------------------------> x
```

- The ota is symmetric about its vertical axis. PMOS devices sit in one n-well at the top,
  NMOS devices below, each row with its own substrate or well taps.
- bpnet holds the 13 transmission gates and the five phase drivers in one column beside
  the ota, and the 4 x 4 MIM array with its dummy ring to the right.

## Matching

- Input pair (XM1 = A, XM2 = B, 8 fingers each): two rows, ABBA ABBA over BAAB BAAB,
  one dummy finger at each end of each row (gate, source and drain on vss). The split
  tails XT1/XT2 are interleaved the same way in the row below, and the degeneration
  resistor XRS lies on the axis between them, so s1 and s2 have equal lengths.
- Every other p/m pair (folding sources with their CMFB share, PMOS and NMOS cascodes,
  NMOS sinks, CMFB sense pairs) is interdigitated ABBA, so each net's centroid lies on the
  axis, with a dummy finger at each row end. A pair with an odd finger count (nf = 9) is
  drawn in two rows, cross-coupled (A B A B ... A over B A B A ... B), at its own finger
  width: halving the fingers to make the count even would move the device into another
  model bin and break its ratio to the bias unit.
- Capacitors: 16 units of 250 fF (cap_mim_m3_1 W = L = 11.03) in the common-centroid
  pattern of the figure. Each of C0p, C0m, C1p and C1m appears once in every row and every
  column, and its four units have their centroid at the array's centre. A ring of 20 dummy
  units surrounds the array (top and bottom plates on vss).
- int0's and int1's switches and drivers are drawn as one cell placed twice as a translated
  copy (never mirrored), so that any p/m asymmetry inside the cell is the same in both
  windows and drops out of V1d - V0d. A mirrored copy would turn it into +d in one window
  and -d in the other, which doubles. outp and outm run as a vertical spine past both
  cells, both cells on the same side of it, and inh sits between them on the spine.
- The cmp and dump switches are drawn per window in the same way (the c0 set and the c1
  set as translated copies), so c0x and c1x plate routes have equal lengths.
- Phase inputs enter the column symmetrically: int0's and int1's lines have equal lengths
  and cross outp/outm the same number of times.

## Routing and metals

| metal | carries |
|---|---|
| li, met1 | device terminals, short local wiring, vdd and vss rails along each row |
| met2 | horizontal signals: outp/outm (a parallel pair of equal length, ota to the switch column), the plate nets from the switches to the array, inp/inn/ib/ib_cmfb/vcmref at the edges |
| met3 | vertical straps of vdd and vss; the MIM bottom plates, one sheet tied to vss |
| met4 | the MIM top plates and the four plate buses inside the array |
| met5 | not used |

- Wire on outp, outm and the four plate nets is budgeted, because it adds to C + Cp on
  the integration node and Gm_eff = Gm_ota C/(C + Cp + Cwire). At the slowest corner
  (cap high, C = 1.134 pF, device Cp about 0.23 pF) every 10 fF costs about 0.7% of Gm_eff.
  Budget: at most 15 fF of wire on each of outp and outm (the join inside the ota, the run
  to the switch column and the spine there, together) and at most 25 fF on each plate net.
- outp and outm run at least 1 um apart, or with a vss line between them, because the
  coupling between the two counts twice for a differential signal (60 um of min-spaced
  met2 gives 6.8 fF of coupling, 16 fF of load a side). They have the same neighbours on
  both sides, from the ota's cascode drains to the switch column.
- Inside the array only met4 and met5 are free (met3 is the vss sheet). A single met4
  bus per net cannot join the Latin square (A's two diagonal corners cut D's apart), so
  each net's units are joined by met5 trunks over the channels, with via4 drops onto each
  unit's met4 plate, drawn alike for all four nets so that every net has the same trunk
  length and the same neighbours. The two nets of a pair (c0p/c0m, c1p/c1m) are never
  adjacent without a vss line between them. Any met3 that is not the sheet stays at
  least 1.34 um from every capm (capm.11), and no via2 comes within 0.1 um of a capm
  (capm.8), so the via stacks from met2 up to met4/met5 sit outside the array.
- Phase lines come down from the top edge on met2 to their drivers and never cross the
  array or run beside outp/outm. A vss line separates every gate net (int0, int1, inh,
  cmp and dump, both polarities) from the plate nets, outp/outm and cinp/cinm in the
  switch column. cmp's gate lines matter most: a charge they couple into cinp or cinm
  stays on the 2 pF redistribution node (1 fF of one-sided coupling is 1.8 mV referred to
  one half-frame).
- vcmref runs on met2 from the ota's edge to the dump switches, with vss on both sides.

## Review

The plan was reviewed before drawing. Its findings (L1 to L6) and the changes above are in
doc/design_review.rst.

## Checks

Each subcell is first matched alone (`signoff extract` on a scratch configuration), then the
core by `signoff extract signoff/core.toml bpi_core`, and by `signoff run signoff/core.toml`
(KLayout and Magic DRC, lvs, pex, gm_core at every corner).

## As drawn

The plan above is what was reviewed. The drawing departs from it where the rules or the
wire budget asked for it; each departure is listed here with the reason.

- The ota is 94 x 156 um and bpnet 130 x 155 um, 8 um apart; the core is 38,974 um2
  (`signoff run signoff/core.toml`, figure bpi_core.area_um2). outp and outm cross the gap
  as straight met2, vcmref on met3, and met1 bars join the supplies.
- Every ota transistor is drawn finger by finger (nf = 1 generator cells), with met2 tracks
  horizontal and met3 links vertical. The pairs with nine fingers (tails, sinks, NMOS
  cascodes) sit in two cross-coupled rows, so their centroids meet on the axis exactly. The
  CMFB's integral path sits in a block of small rows at the bottom of the ota, its two
  250 fF MIM units beside it.
- In bpnet the switch column holds, top down, the inh driver, int0's window (driver and two
  switches), the inh switch, int1's window, then the cmp and dump switches with their
  drivers. int1's window is int0's flipped about the inh switch. The flip keeps each
  switch on the same output (the outp switch is the outer one in both windows), so p and m
  are not exchanged and the window-symmetry fault L3 does not arise: what differs between
  the two windows is the devices' vertical orientation only. A translated copy was tried; it
  passed DRC and LVS but ran int1's input across both output spines with no vss line between
  them (0.37 fF into outm, in window 1 only), and was not kept.
- The plate buses enter between unit rows rather than columns, one bus per column in a
  staircase, so that no met4 bus crosses another, with a vss met4 line above each bus. The
  four trunks are met3 lines beside the switch column, vss between them; met5 is not used.
  The met3 vss sheet lies in a band under each row of units only, out of the bus channels.
- Phase lines run down on met3 at the west side of the column, away from the plates.

Extracted wire capacitance (`signoff extract signoff/core.toml bpi_core`, C only):

| net | wire capacitance | budget |
|---|---|---|
| c0p, c0m, c1p, c1m | 100.6 to 101.0 fF each, within 0.4 fF of each other; about 50 fF of it is the MIM units' own met4 edges | 25 fF |
| outp, outm | 34.2 and 38.4 fF in the ota, 20.8 and 19.3 fF in bpnet | 15 fF |
| plate to plate | at most 0.9 fF for any pair | |

Both budgets are missed. The cascodes' own drains give about 10 fF of each output's total,
and the units' edges half of each plate's. Gm was raised to make up for it: the degeneration
resistor XRS went from W = 2 to W = 2.5 um (same length, so the drawn ends stay put), which
took gm_eff at ss_hot from 255.5 to 280.5 uS on the extracted core (`signoff sim
signoff/sawgrass.toml gm --corner ss_hot`) and pulse_linearity at ff_cold from 6.1 to 7.8%.

### Sleep devices

The sleeping transconductor (doc/sleep.md) is drawn in the same script, in the same rows
where it could be. The ota is now 104 x 194 um, bpnet is placed by its origin (its west
lane lies left of it), and the core is 47,929 um2 (from 38,974).

- The tail and sink switches (XST1/2, XSK1/2, lvt, L = 0.15) are one finger at each end of
  the rows N1a/N1b and N0a/N0b, at the rows' finger pitch and cross-coupled (C D ... D C), so
  each switch's centroid is on the axis. Their drains k1, k2, t1 and t2 have tracks and
  links of their own, and the held nbh and nsw run as the rows' gate tracks.
- The fold switches XSF1/XSF2 (ABBA, L = 0.15) share one row PS with the input pair's drain
  switches XSM1/XSM2 (lvt, L = 0.35) at its ends, cross-coupled, between PC and PF1.
- The park switches XKP and XKM are the end fingers of N4a, mirror images on outp and outm.
  vcmref is N4a's farthest track, and park shares the cascodes' gate channel with ibh.
- The hold gates of nbh, ibh, pbh and pch are one NMOS and one PMOS row in the left band, above
  the integrator's capacitors and below the bias stack, facing each other on one channel.
  Their fingers are 1.68 um wide, widened from 0.42 um for start-up at ss_cold
  (doc/failures.md); the rows moved 0.6 um up for it and the core kept its size. The
  share's hold gate (csh) is a column of the driver. The driver itself is an NMOS and a PMOS
  row in the right band, above the bus, with one column a stage.
- The integrator's hold switches XIH1 to XIH4 and the steering switches XSL1/XSL2 are fingers
  of the block's rows QP and QL. The 40 fF leads XCLA and XCLB sit under RCA and RCB, between
  the columns of their two nets.
- pwr comes up on met3 from the driver to the top edge, where bpi_core labels it beside the
  phases of bpnet.

Three couplings in the first drawing moved the common mode after each wake by 20 to 40 mV
on the extracted core (doc/failures.md): the held csh between two phase columns, pbs beside
q2 in PF1, and ibh beside pbc in the left band. csh now lies beside cm with a vdd line on
its other side, pbs runs nearest PF1 with a vdd line between it and q1/q2, a vss line
separates ibh from pbc, and in the PF gate channels a vdd line keeps csh off pbh and pbg.

Extracted wire capacitance (`signoff extract signoff/core.toml bpi_core`, C only):

| net | ota | core | before the sleep devices (ota, core) |
|---|---|---|---|
| outp | 35.9 fF | 57.6 fF | 34.2, 55.0 fF |
| outm | 40.6 fF | 60.8 fF | 38.4, 57.7 fF |
| outp to outm | 2.2 fF | 6.2 fF | |
| park to outp, outm | 0.27, 0.22 fF | | |
| pwr | 30.4 fF | 30.5 fF | |
| pbh (held, 1 mV is 35 mV of output common mode) | 125 fF, of which 14 fF to pbg, 12 fF each to q1 and q2, 6.5 fF to csh | | |

The outputs gained 1.7 and 2.2 fF: the park fingers and the longer tracks of N4a, and the
8 um that the cell grew in width, which the output tracks cross to their pins. At ss_hot that
is about 0.15% of Gm_eff.
