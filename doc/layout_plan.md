# bpi_core layout

The core is drawn by one Magic batch script, layout/bpi_core.tcl, from the kit's device
generators (sky130::*), with every wire an explicit path. It holds two subcells, ota and
bpnet, placed side by side and joined in the top cell, where every port of
cells/bpi_core.spice is labelled on metal. GDS goes to build/layout/, never into git.

## Floorplan

```
       y ^  vdd (met1 rail, joined by met3 straps)        pwr int hsel inh cmp dump (top edge)
         |  +--------------------------------+ +----------+---------------------------+
         |  | PMOS: folding sources + share, | | drivers  |  dummy ring of MIM units  |
         |  |   fold switches, cascodes      | | (5 alike)|   +---+---+---+---+       |
         |  |---------- axis x = xc ---------| |          |   | A | B | C | D |       |
         |  | bias,   | NMOS: cascodes, | CS | | int0 TGs |   | C | D | A | B |       |
     inp |  | hold    | input pair,     | CT |=| inh TG   |   | B | A | D | C |       |--> cinp, cinm
     inn |  | gates   | tails and XRS,  |    | | int1 TGs |   | D | C | B | A |       |
      ib |  |---------| sinks           | drv| | cmp TGs  |   +---+---+---+---+       |
 ib_cmfb |  | QL, XRT |                 |    | | dump TGs |                           |
  vcmref |  |====== CMFB bus (met2) =========|-|          |                           |
    vdmp |  | QN (XCI over it)   | QP  | rst | +----------+---------------------------+
         |  +--------------------------------+
         |   vss (met1 rail)                            A = C0p, B = C0m, C = C1p, D = C1m
         +--------------------------------------------------------------------------------> x
```

- The ota's main rows are symmetric about its vertical axis. PMOS devices sit in one n-well
  at the top, NMOS devices below, each row with its own substrate or well taps.
- The ota's left band holds the bias units and resistors, the hold gates and, just above
  the CMFB bus, the control row QL with XRT. Its right band holds the sense row CS (with
  the DDA's input pairs), the sense resistors and their leads, the sense tails CT and the
  sleep driver.
- The rest of the CMFB sits in two rows under its own bus at the bottom of the ota: QN
  (the DDA's tails with their reset boost, the keep-alives, XND and XNI) and QP (the sense
  diodes, the DDA's loads and the hold switches XIH1/XIH2). The integrator capacitor XCI
  (18 x 18 um) lies over the right half of QN, where no link rises. The reset logic (rst)
  stands in the corner right of QP, under the bus.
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
- The folding sources XP1/XP2 (25 fingers each) and the share XPS1/XPS2 (12 each) fill
  the rows PF1 and PF2 (ota::fold). A row is a left half, one centre finger and the left
  half mirrored with A and B, C and D exchanged; PF2 is PF1 with the same exchange, so the
  centre finger is XP1's in one row and XP2's in the other and every centroid lies on the
  axis. XPB (2 fingers) ends PF1, and XPBC (2 fingers) stands in row ZR left of the PMOS
  cascodes.
- XNB and its copy XNP, the PMOS stack's reference, are side by side in row BN, and their
  cascodes XNBC and XNPC in the same order in row BC above them.
- The DDA's input pairs sit in CS beside the sense pairs, after a dummy: XIA1 XIA2 XIB1
  XIB2, pair B a translated copy of pair A, with a dummy at the row's end. Its tails, their
  reset boost and the keep-alives stand together in QN as XBTA XTIA XBTA XKX XKY XBTB XTIB
  XBTB, every finger the same W = 0.84, L = 4 unit in the same orientation. Each boost
  tail has its centroid on its own pair's tail, and the two sides mirror about XKX XKY.
  XND and XNI follow, then the boost switches XBSA XBSB. The loads stand in QP as XQX XQ1
  XQY XQ2 (one mirror a translated copy of the other). These devices set the loop's zero.
- The control pair is drawn ABBA in QL, XLT XLU XLU XLT with one 8 um finger each, and
  its tails XTT1/XTT2 stand side by side at the row's start.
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
| met2 | horizontal signals: outp/outm (a parallel pair of equal length, ota to the switch column), the plate nets from the switches to the array, the ota's row tracks and its CMFB bus, inp/inn/ib/ib_cmfb at the west edge |
| met3 | vertical straps of vdd and vss; vertical links between the ota's tracks, one column a net; the vcmref and vdmp ports; the MIM bottom plates (in bpnet one sheet tied to vss) |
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
- vcmref and vdmp enter at the ota's west edge on the CMFB bus and stay apart. vcmref is
  the quiet reference of the sense pairs and the DDA: it runs between iy and vdd on the
  bus and up the ota's east edge to the gates of CS. vdmp takes the dump's and the park's
  charge: it runs beside ni on the bus, up the ota's west side to the park switches in
  N4a, and leaves the bus at the ota's east edge for the dump switches, up the gap on met3.
  Their ports are met3 stubs behind a via2 at the core's west edge, so that an abstract
  view takes the stub alone as the pin and not the bus track up to its first via.
- ix and iy, the DDA's load nodes, run side by side on every stretch, with like
  neighbours (vss and vcmref on the bus, sia and sib in CS), and cross the same lines. No
  phase net runs beside them: psw and awake leave QP at its east end on the driver's
  links, and their links from CS down to the bus stand left of the right band's rows,
  away from the sense resistors' ends.
- The DDA's nets lie high on the CMFB bus, so that their links down from CS cross few of
  its tracks. The links stand over the east end of QN, where only XCI's bottom-plate tab
  rises, and it stops at vdmp.

## Review

The plan was reviewed before drawing. Its findings (L1 to L6) and the changes above are in
doc/design_review.rst.

## Checks

Each subcell is first matched alone (`signoff extract` on a scratch configuration), then the
core by `signoff extract signoff/core.toml bpi_core`, and by `signoff run signoff/core.toml`
(KLayout and Magic DRC, lvs, pex, gm_core at every corner).

## As drawn

The drawing departs from the plan where the rules or the wire budget asked for it; each
departure is given here with its reason.

- The ota is 126.4 x 190 um and bpnet 132 x 175 um, 8 um apart, bpnet placed by its origin
  (its west lane lies left of it). The core is 51,104 um2 (`signoff run
  signoff/core.toml`, figure bpi_core.area_um2). outp and outm cross the gap as straight
  met2, vdmp on met3, and met1 bars join the supplies.
- The ota's width is set by the rows under the bus: QN, QP, and the reset logic with the
  links at the right edge. The main rows stay centred at W/2, and the driver keeps its
  place from the right edge, so that awake's link still comes down past QP's east end.
- Every ota transistor is drawn finger by finger (nf = 1 generator cells), with met2 tracks
  horizontal and met3 links vertical. The pairs with nine fingers (tails, sinks, NMOS
  cascodes) sit in two cross-coupled rows, so their centroids meet on the axis exactly.
- The CMFB block's rows QN and QP lie side by side, each with its links to the bus at its
  west end. QN comes first, so that the control row QL above the bus takes its links down
  at x = 13 to 23 um, clear of QN's (x = 4.5 to 12.5 um). XCI covers QN's devices east of
  those links; its bottom plate (vdmp) lies between them and its top plate (ni).
- Each res_high_po strip in series adds a head and 0.25 um of body to the model, about
  0.96 kohm at tt. Resistors whose drop sets a bias are drawn in few strips: XRPB (30 um,
  its 10 uA drop is pbc) as 2 x 15 and XRNB as 2 x 12.5, about 3% high. XRT (55 um) is
  4 x 13.75 to fit the control row, about 5% high, and the sense resistors XRCA/XRCB
  (200 um) are 16 x 12.5, about 7% high.
- In bpnet the switch column holds, top down, the inh driver, int0's window (driver and two
  switches), the inh switch, int1's window, then the cmp and dump switches with their
  drivers. int1's window is int0's flipped about the inh switch. The flip keeps each
  switch on the same output (the outp switch is the outer one in both windows), so p and m
  are not exchanged and the window-symmetry fault L3 does not arise: what differs between
  the two windows is the devices' vertical orientation only. A translated copy would run
  int1's input across both output spines with no vss line between them (0.37 fF into outm,
  in window 1 only).
- The plate buses enter between unit rows rather than columns, one bus per column in a
  staircase, so that no met4 bus crosses another, with a vss met4 line above each bus. The
  four trunks are met3 lines beside the switch column, vss between them; met5 is not used.
  The met3 vss sheet lies in a band under each row of units only, out of the bus channels.
- Phase lines run down on met3 at the west side of the column, away from the plates.

### Sleep devices

The sleeping transconductor (doc/sleep.md) is drawn in the same script, in the same rows
where it could be.

- The tail and sink switches (XST1/2, XSK1/2, lvt, L = 0.15) are one finger at each end of
  the rows N1a/N1b and N0a/N0b, at the rows' finger pitch and cross-coupled (C D ... D C), so
  each switch's centroid is on the axis. Their drains k1, k2, t1 and t2 have tracks and
  links of their own, and the held nbh and nsw run as the rows' gate tracks.
- The fold switches XSF1/XSF2 (ABBA, L = 0.15) share one row PS with the input pair's drain
  switches XSM1/XSM2 (lvt, L = 0.35) at its ends, cross-coupled, between PC and PF1.
- The park switches XKP and XKM are the end fingers of N4a, mirror images on outp and outm.
  vdmp is N4a's farthest track, and park shares the cascodes' gate channel with ibh.
- The hold gates of nbh, ibh, pbh and pch are one NMOS and one PMOS row in the left band, above
  the control row QL and below the bias stack, facing each other on one channel. Their
  fingers are 1.68 um wide for start-up at ss_cold (doc/failures.md). The share's hold gate
  (csh) is a column of the driver. The driver itself is an NMOS and a PMOS row in the right
  band, above the bus, with one column a stage.
- The hold switches of ni are fingers of the block's rows: XIH1/XIH2 in QP, XIH3/XIH4 in
  QL. The 40 fF leads XCLA and XCLB sit under RCA and RCB, between the columns of their two
  nets.
- pwr comes up on met3 from the driver to the top edge, where bpi_core labels it beside the
  phases of bpnet. The same column goes down through the bus to the reset logic.
- Held nets are kept off the lines that move at each sleep and wake: csh lies beside cm
  with a vdd line on its other side, pbs runs nearest PF1 with a vdd line between it and
  q1/q2, a vss line separates ibh from pbc, and in the PF gate channels a vdd line keeps csh
  off pbh and pbg. On the extracted core such couplings moved the common mode after each
  wake by 20 to 40 mV (doc/failures.md).

### Reset boost

The DDA's reset boost (two more tail units a pair while pwr and dump are high) is drawn in
the CMFB block, with its logic in the corner under the bus, so that neither net that
switches at every reset (dump, rst) passes a held or sensitive net of the ota.

- The boost tails XBTA/XBTB are fingers of the DDA's tail unit in QN (see Matching). Their
  switches XBSA/XBSB (lvt, L = 0.15) stand at QN's east end, under XCI. A row's dummies take
  the shortest L of the row's own kind, so QN's dummies stay at L = 4 beside the lvt
  switches. bta and btb run between vss and sia, away from nd and i2d.
- The NAND of pwr and dump (XRN1/XRN2, XRP1/XRP2) and the inverter XRN3/XRP3 are an NMOS
  row LN and a PMOS row LP on one gate channel, one column a stage, right of psw's link.
- dump is an ota pin on LN's gate track at the east edge (y = 7.0 um). bpi_core joins it
  to the foot of bpnet's dump line by met3 down that line's column and met2 under bpnet,
  clear of vdmp's column in the gap.
- rst leaves LN on a met2 line along the foot of the cell (y = 1.2 um, over the vss rail
  and 0.7 um under QP's gate tracks) and steps up between QN and QP to the lowest of QN's
  gate tracks, which reaches the two switches alone.

### Extracted wire capacitance

C only. Core: `signoff extract signoff/core.toml bpi_core`; ota: `signoff extract` of the
ota alone on a scratch configuration.

| net | ota | core | budget |
|---|---|---|---|
| outp | 38.7 fF | 60.4 fF | 15 fF |
| outm | 43.2 fF | 63.5 fF | 15 fF |
| outp to outm | 2.6 fF | 6.5 fF | |
| c0p, c0m, c1p, c1m | | 102.1 to 102.6 fF each; about 50 fF of it is the MIM units' own met4 edges | 25 fF |
| plate to plate | | at most 0.9 fF for any pair | |
| park to outp, outm | 0.27, 0.22 fF | | |
| pwr | 38.9 fF | 39.0 fF | |
| pbh (held) | 110 fF, of which 14 fF to pbg, 10 fF each to q1 and q2, 6.6 fF to csh | | |
| ni | 63 fF, of which 42 fF to vdmp (XCI's edges) | | |
| ix, iy | 60.8 and 62.6 fF, of which 22.8 fF between them | | |
| vcmref | 38.6 fF | 38.8 fF | |
| vdmp | 103.3 fF | 144.4 fF | |
| vcmref to vdmp | | 0.18 fF | |
| dump | 1.8 fF, none to ni, vcmref, csh, pbh, ix, iy or the outputs | 35.3 fF | |
| rst | 13.6 fF, of which 1.1 fF to psw and 0.41 fF to cmx, 0.07 and 0.01 fF to ix and iy, 0.006 fF to ni, none to vcmref, csh, pbh or the outputs | | |
| bta, btb | 10.9 and 8.1 fF, at most 0.23 fF to nd or i2d | | |

Both budgets are missed. The cascodes' own drains give about 10 fF of each output's total,
and the units' edges half of each plate's. Gm is sized for it: the degeneration resistor
XRS is 2.5 um wide (at 2 um gm_eff read 255.5 uS at ss_hot on the extracted core). On the
extracted core gm_core reads 373.4, 355.6, 279.1 and 485.3 uS at tt, ss_cold, ss_hot and
ff_cold (`signoff run signoff/core.toml`).
