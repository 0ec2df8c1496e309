Design review
=============

The plan and every later change of the architecture were reviewed by reviewers who had no
part in them and got only the requirements, the plan and the netlists: the plan, the
common-mode loop, the layout and the sleeping transconductor before they were built, the
comparator's switched preamp tail and the whole IP after they were built. Their findings, with the failing case each was shown on, are below. Severity:
high means a row of the specification would miss, medium that a margin is eaten or a
check would fail, low that it costs something. Figures in the status column name their
run; "schematic" and "extracted" say which netlist of the core made them.

Plan of the demodulator (R1 to R12, S1, S2)
-------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 25 25 20

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covering test or run
     - status
   * - R1
     - Break-before-make at a window's start: inh opened at 10 ns, int0 closed at 15 ns, so
       the pulse charged Cp alone and a 30 ns ramp measured over 25 ns read 17% low.
     - high
     - int0/int1 close at 5 and 105 ns, half a clock before inh opens; break-before-make
       only at the window's end.
     - decode prints window0_ns and window1_ns from the analog switch edges; ramp times its
       window from the same edges; the logic bench checks every phase edge.
     - met: windows 30.035 / 30.031 ns at tt and 30.043 / 30.040 ns at ss_hot (decode, extracted); logic bench 0 failures
   * - R2
     - Inverted decision: for a '1', Vcin = (V0d - V1d)/2 < 0 and every bit flipped.
     - high
     - Signs fixed at the ports (current out of outp for inp > inn; cmp puts C1p, C0m on
       cinp).
     - gm prints a signed gm_us (a unit test reads a reversed polarity as negative);
       decode_tt.
     - met: gm_us +279.4 to +487.5 over the corners; decode 16 of 16 at every corner (extracted)
   * - R3
     - bpi_core had no cinp/cinm ports, so the comparator's gates floated and the extracted
       core could not be probed at the redistribution nodes.
     - high
     - cinp and cinm are ports of bpi_core, labelled in its layout's top cell.
     - decode on the top netlist; lvs of the core (signoff/core.toml).
     - met: lvs of the drawn core matches with cinp and cinm labelled (signoff/core.toml); decode 16 of 16 (extracted)
   * - R4
     - The pulse bench's 15 x 10 mV reference multiplied additive errors by 14: 0.6 mV of
       common offset read as a 10% error.
     - medium
     - Each pulse is read as half the difference of a +pulse and a -pulse.
     - pulse; tests/test_measure.py with a common offset in both orders.
     - met: err_pct 3.63 to 7.42 over the corners (extracted)
   * - R5
     - The comparator's input common mode is 0.81 V at ss_cold, below a plain pair's
       headroom.
     - high
     - lvt preamp pair in weak inversion with a low-voltage tail.
     - comparator bench at ss_cold with the real vcmref (row comparator_resolution);
       decode at ss_cold.
     - met: comparator_resolution 1 at ss_cold with its input common mode at 0.810 V from the bias block's vcmref, preamp gain 10.9; decode 16 of 16 at ss_cold
   * - R6
     - A 150 mV pulse takes the low gate to 0.825 V, and the tail may leave saturation at
       ss_cold.
     - medium
     - Each tail budgeted with its gate at 0.825 V at ss_cold.
     - pulse at ss_cold.
     - met: err_pct 5.21 at ss_cold (extracted)
   * - R7
     - The CMFB sense pairs steer fully at full swing, so the loop goes blind late in a
       window at ff_cold.
     - medium
     - Degenerated sense pairs, linear to +-350 mV a side.
     - cmfb prints pm_full_deg with the outputs held at Vod = 0.64 V.
     - met: pm_full_deg 78.0 (tt), 81.7 (ss_cold), 75.2 (ss_hot), 81.1 (ff_cold), with the loop opened at the sense gates (schematic)
   * - R8
     - The Gm budget left out the resistor and capacitor corners: 217 to 243 uS at ss_hot
       from a 330 uS design.
     - high
     - Gm_ota >= 350 uS at ss_hot.
     - gm at every corner on the extracted core; gm_core in signoff/core.toml.
     - met: gm_eff 279.4 uS at ss_hot, the lowest (extracted); gm_core 279.4 uS
   * - R9
     - The OTA current did not cover a 150 mV pulse at ff_cold (75 uA a side of signal).
     - medium
     - Tail and output branch each >= 1.2 x 75 uA.
     - pulse at ff_cold; power at tt.
     - met: err_pct 7.42 at ff_cold (extracted); power 0.484 mW at tt
   * - R10
     - A CMFB margin set on the integrating load collapses on the Cp-only load (70 deg
       became 14 deg).
     - high
     - Loop sized on the Cp-only load at ff_cold.
     - cmfb prints pm_inh_deg (inh on, no pair).
     - met: pm_inh_deg 84.7 at tt, 87.9 at ff_cold, 68.8 at ss_cold, 83.3 at ss_hot (schematic)
   * - R11
     - The offset budget missed the redistribution's 2.28 factor: a 2.0 to 2.25 mV
       comparator gives 15.1 to 16.6 mV.
     - high
     - Comparator sigma <= 1.8 mV at its input; preamp area and gain rules.
     - offset and offset_schematic (30 samples); make offset-200 (200 samples, in
       doc/offset200.md); the comparator's own offset run in doc/failures.md.
     - met: offset 11.49 mV (extracted), offset_schematic 9.37 mV, \|mean\| + 3 sigma of 30 samples (clean-clone run of commit 14053e5, 7-step search); the 200 samples in doc/offset200.md predate the sleeping core
   * - R12
     - The start-up row's preamp outputs move every bit while the clock runs, so "settled"
       had no meaning.
     - medium
     - The start-up bench holds the phase generator in reset while vdd ramps.
     - startup.
     - met: settle_ns 467.5 to 845.7 over the corners (extracted)
   * - R-minor
     - ramp and pulse must print magnitudes; save must close after cmp.
     - low
     - abs() of both errors; save closes half a clock after cmp.
     - unit tests; the logic bench.
     - met
   * - S1
     - The offset bench subtracted the integrator's own half-frame asymmetry: with window 1
       3 ns longer and 120 mV of common input the true offset is 22 mV, the bench printed
       10 mV.
     - high
     - vos = (V0d - V1d at the flip) - (the same sample's zero-input reading).
     - the project's row offset_window_asymmetry; offset and offset_schematic; a unit test
       with the case's numbers.
     - met: offset_case_s1 reads 11.27 mV at tt (extracted, same run), within its 9 to 15 mV
   * - S2
     - The model's offset term had the wrong sign: X = +12 mV and V1d - V0d = -5 mV decide
       1, a model with -X/2 decides 0.
     - medium
     - V_demod = (V1d - V0d)/2 + X/2.
     - tests/test_model.py, test_offset_sign: at X = 12 mV, V_demod is zero at V0d - V1d = X,
       and V1d - V0d = -5 mV decides 1.
     - met: the model (model/integrator.py) uses + X/2, and the test passes in make unit

Common-mode loop change (C1 to C6)
----------------------------------

The output common mode sat 108 mV under vcmref at ss_cold. The change that replaced the
proportional CMFB with a proportional-integral one (doc/cmfb.md) was reviewed in its
proposed form. The findings below are those of the proposal; the fixes are in the loop as
built.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 25 25 20

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covering test or run
     - status
   * - C1
     - Start-up missed its row at 6 of 8 corners (1399 ns at tt, over 3100 ns at ff, 1.98 V,
       125 C, high): the integrator's capacitor held ni at 0 V while the supply rose, the PMOS
       slow share came fully on, and 1.25 uA copies recharged 3.4 pF.
     - high
     - A steering pair with a bounded range (0 to 30 uA a side) takes the slow share; the 0.5 pF
       integrator is split between vdd and vss, so ni comes up near its operating point.
     - startup at every corner (extracted core).
     - met: startup 467.5 (ff_cold) to 845.7 ns (ss_cold)
   * - C2
     - Tian's formula on the outp side alone is wrong at full swing (loop gain 1 against 678 at
       tt; no crossover at ss_hot).
     - medium
     - The cmfb bench breaks both sense gates (senp, senm) with one common injection and reads
       the mean return.
     - cmfb at every corner, three loads.
     - met: pm_deg 68.8 to 81.1 over the corners
   * - C3
     - At full swing at ss_cold the low side's sense tail collapses (Vds 40 mV) and the
       integrator moved the CM by +38.9 mV.
     - medium
     - Partly fixed: sense tails four times wider, and both paths read cms, so the margin holds
       (75.6 deg at full swing). An output 350 mV under vcmref at ss_cold is at 0.46 V, under
       the sense device's Vgs, so the CM still moves there (-68 mV at Vod = 0.64 V, -11 mV at
       the 0.44 V the ramp reaches); another sense structure would be needed.
     - ramp and pulse at ss_cold; scratch operating points (doc/cmfb.md).
     - open, no row missed: ramp_linearity 2.30% and pulse_linearity 5.62% at ss_cold (extracted)
   * - C4
     - XND and XNI not cascoded: a 29 nA copy imbalance, 7.5 mV of CM error at ss_cold, 14.5 mV
       at ff, 1.98 V, 125 C, high.
     - medium
     - Both cascoded on ib (XNDC, XNIC).
     - the project's row cm_error at every corner; gm at the crossings (doc/crossings.md).
     - met: cm_error -10.62 to 1.16 mV at the corners (extracted); the crossings in doc/crossings.md predate the sleeping transconductor
   * - C5
     - ni ran out of range at 1.98 V and hot (slow share down to 5.9 uA).
     - low
     - ni drives the steering pair against ib: 0.74 to 1.35 V over 13 corners and crossings.
     - scratch operating points (doc/cmfb.md); cm_error.
     - met
   * - C6
     - The PMOS slow share ran in triode at every corner, losing 1.7% of the signal current.
     - low
     - Replaced by the NMOS steering pair in saturation.
     - gm at every corner.
     - met


Layout plan of the core (L1 to L6)
----------------------------------

The floorplan and matching plan (doc/layout_plan.md) were reviewed before drawing.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 25 25 20

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covering test or run
     - status
   * - L1
     - outp and outm as an adjacent pair: the coupling counts twice on each side (60 um at
       minimum spacing is 16 fF a side), and the joins inside the ota were not budgeted.
     - medium
     - The output spines run 1.8 um apart in bpnet with vss lines beside them, and 2.8 um apart
       in the ota with a supply line between; every wire is counted in the extracted Gm.
     - signoff extract of the core (doc/layout_plan.md, As drawn); gm and gm_core on the
       extracted core.
     - budget missed (about 55 fF a side against 15 fF); gm_eff met at 280.5 uS at ss_hot after the degeneration resistor was widened from 2 to 2.5 um
   * - L2
     - The plate nets' wire was not budgeted: a met4 bus over the met3 sheet is 11.6 fF per 60 um,
       and the two nets of a pair coupled differentially.
     - medium
     - The sheet lies only under the units, buses are narrow, a vss line sits beside each bus,
       and the four nets run over the same span.
     - signoff extract (plates 100.6 to 101.0 fF, pair coupling under 0.9 fF); gm on the
       extracted core.
     - budget missed (101 fF a net against 25 fF); pair coupling met; gm_eff as L1
   * - L3
     - int1's cell mirrored about the line between outp and outm turns a p/m asymmetry into +d
       in one window and -d in the other (1 fF of one-sided coupling gives 3.2 mV).
     - medium
     - As drawn, outp and outm are vertical spines and int1's window is int0's flipped about the
       inh switch, which keeps each switch on the same output, so p and m are not exchanged; a
       translated copy crossed both spines with int1's input and was not kept (doc/layout_plan.md).
     - offset on the extracted core against offset_schematic; offset_window_asymmetry.
     - met: offset 11.49 mV extracted against 9.37 mV schematic; offset_window_asymmetry 11.27 mV (same run)
   * - L4
     - cmp's gate lines were not shielded: 1 fF of one-sided coupling into cinp or cinm is
       1.8 mV referred to one half-frame.
     - medium
     - A vss line separates every gate net from the plate, output and cin nets in the switch
       column.
     - signoff extract (dump_gb into each plate 0.76 to 0.79 fF, alike); offset extracted.
     - met: offset 11.49 mV extracted (same run)
   * - L5
     - A single met4 bus per net cannot join the common-centroid array (A's diagonal corners cut
       D's apart).
     - medium
     - Buses enter between unit rows in a staircase, one per column, and join met3 trunks beside
       the switch column.
     - lvs of the core (signoff/core.toml).
     - met: lvs matches
   * - L6
     - Unequal plate routes for c0 and c1, phase inputs crossing the outputs in one window only,
       and nine-finger pairs that cannot be interleaved ABBA.
     - low
     - All four trunks over one span; drivers beside their switches; nine-finger pairs in two
       cross-coupled rows.
     - signoff extract (plates within 0.4 fF); lvs.
     - met

Comparator's switched preamp tail (P1 to P5)
--------------------------------------------

For the stretch row energy_per_bit the preamp's tail runs only while clamp, save or latch is
high (145 to 185 ns), with an L=1 tail mirror, 1.6 pF on vcmi and 70 kohm loads (doc/failures.md).
The change was reviewed after it was built, against the comparator before it, on the
comparator alone with the bias block. The reviewer found no case where a row misses: every
decision of +-10 and +-1 mV was right at nine corners, with the phase edges skewed by up to
3 ns, after reset and at power-up.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 25 25 20

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covering test or run
     - status
   * - P1
     - At ss, -40 C, 1.62 V the preamp's own offset term builds up from 145 ns on a starved
       tail and settles again after save, so at 169 ns the input-referred offset differs from
       the settled one by sd 0.21 mV (max 0.43 mV, 12 samples), against 0.04 mV before.
     - low
     - None: about 1% on a comparator sigma of 1.4 to 1.6 mV. A 1 to 2 uA trickle tail would
       remove it.
     - offset at tt (30 samples, extracted) and comparator_resolution at every corner.
     - accepted: offset 11.49 mV at tt (same run); the 30-sample offset at ss_cold was not run
   * - P2
     - vcmi now recovers with about 215 ns against 30 ns: 10 to 13 mV above vdd/2 at 140 ns and
       29 to 32 mV below at 155 ns in steady running, and within 20 mV of vdd/2 about 480 ns
       after the supply reaches 90% (100 ns before).
     - low
     - None: it is common mode on the pair's gates, which take the source's common mode from
       155 ns.
     - startup at every corner (preamp outputs within 20 mV); decode at every corner.
     - met: startup 587.5, 845.7, 752.5, 467.5 ns; decode 16 of 16
   * - P3
     - The L=1 mirror doubles the tail's mismatch: preamp gain at ss, -40 C, 1.62 V is
       9.82 - 3 x 0.56 = 8.14 over 30 samples (before 8.94), against the plan's 8.
     - low
     - None: the latch's offset is divided a little less (about 0.3 mV at the input).
     - comparator at every corner; make crossings (comparator gain 8.46 to 13.8).
     - accepted
   * - P4
     - The comparator bench searches on its first bit, where vcmi starts at vdd/2 (the offset
       benches likewise run one bit from their start); in steady running the offset at ss,
       -40 C differs by sd 0.12 mV (max 0.25 mV), at tt by 0.001 mV.
     - low
     - None: the offset rows are stated at tt.
     - offset and offset_schematic at tt.
     - accepted
   * - P5
     - The saving, 15.4 uA, is 2.8% of the 1.0 mW limit, against P1 to P4 and about 200 um2
       of decoupling.
     - low
     - Kept: energy per bit goes from 189.0 to 183.5 pJ and power from 0.945 to 0.918 mW, and
       every row holds.
     - decode (power, energy_per_bit) at tt.
     - met

Review of the built IP (V1 to V5)
---------------------------------

The signed-off IP was read from its netlists, benches and documents by a reviewer with no
part in it. V3 belongs to the drawing of the whole IP and stays open.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 25 25 20

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covering test or run
     - status
   * - V1
     - Windows opened through one path (inh) but closed through two (int0, int1: two flops,
       pins and wires of the routed generator), and every analog bench saw ideal phases. A
       routed int1 1 ns after int0 at the squarer's DC pedestal near sensitivity gives about
       3 mV of offset.
     - medium
     - One int phase and a select hsel that changes only while int is low. bpnet makes
       int0_g = int AND NOT hsel and int1_g = int AND hsel with two NAND2 and inverter gates
       drawn at two heights as one drawing, never flipped, with their gate nets over equal
       spans. The decode clock gained a breakpoint past each crossing, because the logic's
       input bridge moved every phase edge by up to one time step (doc/failures.md).
     - Project row window_match on the decode bench at every corner (extracted): the largest
       \|window1 - window0\| of the 16 bits at most 0.02 ns; the logic bench checks that hsel
       changes only while int is low.
     - met: window_diff_ns 0.0035, 0.0072, 0.0044, 0.0028 at tt, ss_cold, ss_hot, ff_cold (decode, extracted), 0.00012 at tt on the schematic; logic bench 0 failures
   * - V2
     - The power row counted the analog top only: with the generator's 220 uW the IP drew
       1.138 mW at tt against 1.0 mW.
     - high
     - The transconductor sleeps between windows (doc/sleep.md), and the generator runs on
       three clock gates with no clock buffers (flow/README.md).
     - Project row phasegen_power on the flow bench (at most 120 uW); power and
       energy_per_bit on decode; README and datasheet state the total with both runs.
     - met: generator 103.9 uW (flow); analog top 0.484 mW at tt (decode, extracted); the IP 0.588 mW, 117.6 pJ a bit
   * - V3
     - The CMFB margin is judged on the schematic alone, and the loop break also takes the
       sense gates' load off the outputs, so about 55 fF a side of output wiring never enters
       the margin.
     - medium
     - A drawn variant of the core with the sense-gate straps left out.
     - cmfb_stability on that variant at every corner.
     - open: not built yet (signoff/pending, review_v3); cmfb still runs on the schematic
   * - V4
     - model_ber_loss used the corner's nominal X; a part at the 15 mV offset limit shifts
       V_demod by X/2 against about 19 mV of signal, and its loss was not reported.
     - low
     - The model bench also prints ber_loss_limit_db, with X at the offset row's limit; the
       datasheet shows it beside the nominal loss, and the BER plot has its curve.
     - model bench at every corner (no row); tests/test_model.py and tests/test_model_bench.py.
     - met: ber_loss_limit_db 2.84, 2.93, 5.37, 1.98 dB against 0.20, 0.17, 0.25, 0.20 dB nominal at tt, ss_cold, ss_hot, ff_cold (model bench, extracted)
   * - V5
     - cinp and cinm floated between comparisons and kept about 1.5% of the last Vcin.
     - low
     - cmp stays on through dump (150 to 200 ns), so the comparator's inputs return to vcmref
       with the pairs every bit.
     - decode prints residual_mv, the largest \|Vcin\| just before cmp closes (bits 1 to 15).
     - met: residual_mv 4.42, 4.00, 3.47, 5.37 (extracted), 0.0006 on the schematic at tt. It follows the bit's own symbol, not the bit before: the floating cinp and cinm take coupling from the plates; shared into the 2 pF at cmp it is about 0.04 mV (estimated)

Sleeping transconductor (W1 to W8)
----------------------------------

The plan of the sleeping transconductor (doc/sleep.md) and its first cut were reviewed by a
reviewer who got only the specification, the plan and the netlists, and who ran about 40
scratch decks, each with a copy that sleeps and one that never does. The reviewer's ids S1 to
S8 are entered here as W1 to W8, since S1 and S2 name the second review of the plan. The first
cut still had switches between the output cascodes and the outputs, which were gone before the
review was read.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 25 25 20

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covering test or run
     - status
   * - W1
     - The series switches take headroom from the fold nodes and the common-mode integrator
       had no range left: in the reviewer's ss_cold deck the output common mode sat 609 mV
       under vcmref in reset, and Gm_eff read 168 to 304 uS.
     - high
     - Partly applies. With the project's corner settings the common mode is within 4.4 mV in
       reset and no node rails, but at ss_cold the steering pair keeps only 2.4 uA a side
       (49 mV across the fold switch). A wider fold switch is the likely fix and was not tried.
     - cm_error, startup, gm_eff and decode at every corner (extracted).
     - met: the steering pair is gone; the loop's range is the control pair's (X1, X2 below)
   * - W2
     - The two wakes start from different states: dump pulls vcmref down, and window 0 wakes
       right after it. One mismatch sample at tt slid over 15 bits to an offset 3.8 mV worse.
     - high
     - Applies. After a short reset from the bench's operating point (the transconductor
       asleep there) vcmref read 0.722 and 0.841 V at the two wakes of bit 3. With the decode
       bench's reset at 1.2 us and a settled start, the output common mode stays within 10 mV
       and vcmref within 12 mV of vdd/2 at tt (doc/failures.md). A reference for the park and
       the loop that dump does not load is left for later.
     - offset and offset_schematic (30 samples, each searched over eight successive bits of
       continuous operation); decode at every corner.
     - met: dump and park now go to vdmp, which the loop does not use (X1, X2 below)
   * - W3
     - The output switches add about 75 fF to each output, not 8 fF: -5.2% of Gm_eff at
       ss_hot.
     - medium
     - The output switches are gone.
     - gm_eff at every corner (extracted).
     - met: gm_eff 279.4 uS at ss_hot (280.5 before the sleep), extracted
   * - W4
     - pwr and int fall on the same clock edge, and the cut starts only 53 to 95 ps after
       int0_g falls (as built). A pwr 0.3 ns ahead of int adds 4.4% to the window's output.
     - medium
     - None yet. Both edges come from flops of the generator's one window clock gate, and a
       skew between the two pins moves both windows alike, so it changes the gain and not the
       offset. An OR of pwr and int ahead of the transconductor would build the order in.
     - ramp_linearity and gm_eff at every corner, with ideal phases.
     - accepted; an int arriving nanoseconds after pwr was seen to discharge the pair before
       its window closed, so the datasheet (Use) asks for int and pwr as a matched pair
   * - W5
     - The PMOS and NMOS switch edges do not cross together (83 to 128 ps apart at wake), so
       the common mode jumps 9 to 52 mV for 2 ns after the wake.
     - low
     - None: it is gone by the time the window opens.
     - wake at every corner; cm_error.
     - accepted
   * - W6
     - The first window after reset has no wake (pwr is high in reset), so bit 0's two windows
       differ: +3.04 mV against +0.22 mV of V0d - V1d at ss_hot for a 20 mV input.
     - low
     - None: the first bit after reset only.
     - decode at every corner (bit 0 decided right).
     - accepted
   * - W7
     - The plan's energy holds but the 90 pJ aim is missed: 95.9 pJ a bit at tt.
     - low
     - None yet; a 5 ns wake or the bias block's 50 uA are the next places to look.
     - energy_per_bit on decode at tt.
     - open: energy_per_bit 96.8 pJ at tt (the row's 120 pJ met, the 90 pJ aim not)
   * - W8
     - ngspice stopped at ff on bpnet's unit switch NMOS ("Pclm is not positive") in the
       reviewer's decks.
     - low
     - Does not apply with the project's model sections: every ff_cold run completes.
     - decode and the block benches at ff_cold.
     - does not apply: decode 16 of 16 and every block bench at ff_cold (extracted)

Sleeping IP under mismatch (X1 to X6)
-------------------------------------

X3 to X6 are not built yet and stand in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 25 25 20

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covering test or run
     - status
   * - X1, X2
     - ss_cold mismatch: loop out of range, 3 of 10 parts misdecode; dumps walk vcmref.
     - high
     - DDA integral path, centred control pair, vdmp for dump and park.
     - loop rows, 30 samples a corner; make decode-mismatch.
     - met (README)
