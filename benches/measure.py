#!/usr/bin/env python3
"""Figures of the sawgrass-ppm benches, from what their decks wrote.

Run by signoff as a bench's post step (`python3 benches/measure.py BENCH`, in
the project root, with the run folder in $SIGNOFF_DIR and the corner's supply
in $SIGNOFF_VDD). Each deck writes its raw waveforms (wrdata, one time column)
or its raw readings; this module turns them into the figures that the rows
judge and prints them as `name = number`. It exits non-zero, printing no
figure, on a missing file, a garbled line or a result it cannot decide.
"""
import math
import os
import re
import sys

BIT = 200e-9


class MeasureError(Exception):
    """A figure that cannot be made from what the deck wrote."""


# ---- reading ---------------------------------------------------------------------------

def _plain(name):
    return name.lower().replace(".", "_")


def read_columns(path, names):
    """Columns of a wrdata file (wr_singlescale, wr_vecnames) in the order of `names`.

    The first column is time; `names` are the wanted header names after it. A missing
    file, a missing name, a short or unparsed row fails. Inside an extracted block the deck's
    probe v(x1.x2.n) comes out as v(x1.x2_n), so a name matches with '.' and '_' alike.
    """
    try:
        with open(path) as f:
            lines = [line.split() for line in f if line.strip()]
    except OSError as err:
        raise MeasureError(f"cannot read {path}: {err.strerror}") from None
    if len(lines) < 3:
        raise MeasureError(f"{path}: no data")
    head = [_plain(h) for h in lines[0]]
    index = []
    for name in names:
        if _plain(name) not in head:
            raise MeasureError(f"{path}: no column {name} (has {' '.join(lines[0])})")
        index.append(head.index(_plain(name)))
    cols = [[] for _ in range(len(names) + 1)]
    for number, row in enumerate(lines[1:], start=2):
        if len(row) != len(head):
            raise MeasureError(f"{path}:{number}: {len(row)} values, {len(head)} names")
        try:
            values = [float(x) for x in row]
        except ValueError:
            raise MeasureError(f"{path}:{number}: unparsed line") from None
        cols[0].append(values[0])
        for k, i in enumerate(index):
            cols[k + 1].append(values[i])
    if any(b <= a for a, b in zip(cols[0], cols[0][1:])):
        raise MeasureError(f"{path}: time does not rise")
    return cols


def read_params(path, names):
    """`.csparam name = value` lines of a generated include file."""
    try:
        with open(path) as f:
            text = f.read()
    except OSError as err:
        raise MeasureError(f"cannot read {path}: {err.strerror}") from None
    found = dict(re.findall(r"(?m)^\.csparam\s+(\w+)\s*=\s*([-+0-9.eE]+)\s*$", text))
    missing = [n for n in names if n not in found]
    if missing:
        raise MeasureError(f"{path}: no {' '.join(missing)}")
    return {n: float(found[n]) for n in names}


# ---- waveform arithmetic ---------------------------------------------------------------

def value_at(t, v, when):
    """v at time `when`, linearly interpolated; outside the run fails."""
    if not t[0] <= when <= t[-1]:
        raise MeasureError(f"{when:.4g} s is outside the run ({t[0]:.4g} to {t[-1]:.4g} s)")
    lo, hi = 0, len(t) - 1
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if t[mid] <= when:
            lo = mid
        else:
            hi = mid
    if t[hi] == t[lo]:
        return v[lo]
    return v[lo] + (v[hi] - v[lo]) * (when - t[lo]) / (t[hi] - t[lo])


def crossing(t, v, level, edge, after=None):
    """First time after `after` that v crosses `level`, rising or falling, interpolated."""
    if edge not in ("rise", "fall"):
        raise ValueError(edge)
    for k in range(1, len(t)):
        if after is not None and t[k] <= after:
            continue
        a, b = v[k - 1] - level, v[k] - level
        if (edge == "rise" and a < 0 <= b) or (edge == "fall" and a > 0 >= b):
            return t[k - 1] + (t[k] - t[k - 1]) * a / (a - b)
    raise MeasureError(f"no {edge} through {level:g} after {after}")


def average(t, v, start, stop):
    """Time average of v over [start, stop] by the trapezoid rule on the run's own steps."""
    if not t[0] <= start < stop <= t[-1]:
        raise MeasureError("averaging window outside the run")
    pts = [(start, value_at(t, v, start))]
    pts += [(a, b) for a, b in zip(t, v) if start < a < stop]
    pts.append((stop, value_at(t, v, stop)))
    area = sum((t2 - t1) * (v1 + v2) / 2 for (t1, v1), (t2, v2) in zip(pts, pts[1:]))
    return area / (stop - start)


# ---- benches -------------------------------------------------------------------------

C_DRAWN = 1e-12      # one integration capacitor as drawn


def fit_slope(t, v, start, stop):
    """Least-squares slope and intercept of v(t) over [start, stop] (the run's own points)."""
    pts = [(a, b) for a, b in zip(t, v) if start <= a <= stop]
    if len(pts) < 3:
        raise MeasureError("fewer than three points in the fitting window")
    n = len(pts)
    mt = sum(a for a, _ in pts) / n
    mv = sum(b for _, b in pts) / n
    stt = sum((a - mt) ** 2 for a, _ in pts)
    slope = sum((a - mt) * (b - mv) for a, b in pts) / stt
    return slope, mv - slope * mt


def gm_figures(cols, vdd, vid):
    """cols: time, C0p, C0m, inh gate, int0 gate. The window runs from inh's gate falling to
    int0's gate falling (vdd/2). Signed Gm_eff of the whole window, wake included: the charge
    on the pair at its end, (C/2) Vod, over Vid and the window's length. gm_slope_us is the
    same from the slope of Vod fitted over 5 to 25 ns after the window opens."""
    if vid == 0:
        raise MeasureError("Vid is zero")
    t, c0p, c0m, inh, int0 = cols
    t_open = crossing(t, inh, vdd / 2, "fall")
    t_close = crossing(t, int0, vdd / 2, "fall", after=t_open)
    vod = [a - b for a, b in zip(c0p, c0m)]
    slope, _ = fit_slope(t, vod, t_open + 5e-9, t_open + 25e-9)
    window = t_close - t_open
    return {"gm_us": C_DRAWN / 2 * value_at(t, vod, t_close) / (vid * window) * 1e6,
            "gm_slope_us": C_DRAWN / 2 * slope / vid * 1e6, "window_ns": window * 1e9}


def cm_error(cols, vdd):
    """cols: time, outp, outm, vcmref, inh gate. Output common mode minus vcmref, averaged
    over the same span as the Gm fit (5 to 25 ns after the window opens)."""
    t, outp, outm, vcmref, inh = cols
    t_open = crossing(t, inh, vdd / 2, "fall")
    error = [(a + b) / 2 - c for a, b, c in zip(outp, outm, vcmref)]
    return {"cm_err_mv": average(t, error, t_open + 5e-9, t_open + 25e-9) * 1e3}


def cm_step_figures(cols, t_step, band=1e-3):
    """cols: time, outp, outm, vcmref. Settling and overshoot of the output common mode
    after a step of vcmref at t_step; the final values are the run's last."""
    t, outp, outm, vcmref = cols
    cm = [(a + b) / 2 for a, b in zip(outp, outm)]
    before, final = value_at(t, cm, t_step), cm[-1]
    step = final - before
    if abs(step) < 5 * band:
        raise MeasureError(f"the common mode moved {step * 1e3:.2f} mV: no step to judge")
    if abs(vcmref[-1] - final) > 0.05:
        raise MeasureError("the common mode did not follow vcmref")
    after = [(a, x) for a, x in zip(t, cm) if a >= t_step]
    if t[-1] - t_step < 500e-9:
        raise MeasureError("the run ends less than 500 ns after the step")
    peak = max((x - final) * (1 if step > 0 else -1) for _, x in after)
    last = max((a for a, x in after if abs(x - final) > band), default=t_step)
    return {"cm_settle_ns": (last - t_step) * 1e9, "cm_overshoot_pct": max(peak, 0.0) / abs(step) * 100}


def loop_figures(cols, vdd, reset, t0, nbits):
    """cols: time, outp, outm, vcmref, ni, inh gate. reset: the span (s) read in reset, ending
    where pwr first falls. The bits start at t0, each with one window in each half-frame,
    opening where inh's gate falls through vdd/2.

    cm_reset_mv is the output common mode minus vcmref averaged over the reset span, cm_run_mv
    the same from 5 to 25 ns after each window opens, and vcmref_walk_mv vcmref at each opening
    against its value at the end of reset; each of the last two is the signed value of largest
    magnitude over the windows. ni_margin_v is min(ni, vdd - ni) over the whole run."""
    t, outp, outm, vcmref, ni, inh = cols
    if nbits < 1:
        raise MeasureError("no bit to read")
    if not reset[0] < reset[1] <= t0:
        raise MeasureError("the reset span does not end before the first bit")
    falls = sum(1 for a, b in zip(inh, inh[1:]) if a > vdd / 2 >= b)
    if falls != 2 * nbits:
        raise MeasureError(f"inh opens {falls} times, not {2 * nbits}")
    opens = []
    for k in range(2 * nbits):
        start = t0 + k * BIT / 2
        t_open = crossing(t, inh, vdd / 2, "fall", after=start)
        if t_open >= start + BIT / 2:
            raise MeasureError(f"bit {k // 2}: no window opens in half-frame {k % 2}")
        opens.append(t_open)
    cm = [(a + b) / 2 - c for a, b, c in zip(outp, outm, vcmref)]
    ref_reset = value_at(t, vcmref, reset[1])
    cm_run = [average(t, cm, a + 5e-9, a + 25e-9) for a in opens]
    walk = [value_at(t, vcmref, a) - ref_reset for a in opens]
    windows = [(a * 1e9, c * 1e3, w * 1e3) for a, c, w in zip(opens, cm_run, walk)]
    return {"cm_reset_mv": average(t, cm, *reset) * 1e3,
            "cm_run_mv": max(cm_run, key=abs) * 1e3,
            "vcmref_walk_mv": max(walk, key=abs) * 1e3,
            "ni_margin_v": min(min(x, vdd - x) for x in ni)}, windows


def ramp_figures(cols, vdd):
    """cols: time, C0p, C0m, inh gate, int0 gate. The window runs from inh falling to int0
    falling (vdd/2). Error of Vod at the window's end against the line fitted from 3 to 10 ns
    after it opens, as a share of that line's rise over the whole window."""
    t, c0p, c0m, inh, int0 = cols
    t_open = crossing(t, inh, vdd / 2, "fall")
    t_close = crossing(t, int0, vdd / 2, "fall", after=t_open)
    vod = [a - b for a, b in zip(c0p, c0m)]
    slope, cept = fit_slope(t, vod, t_open + 3e-9, t_open + 10e-9)
    ideal = slope * (t_close - t_open)
    if ideal == 0:
        raise MeasureError("the early slope is zero")
    v_end = value_at(t, vod, t_close)
    line = slope * t_close + cept
    return {"err_pct": abs(v_end - line) / abs(ideal) * 100,
            "window_ns": (t_close - t_open) * 1e9, "vod_end_mv": v_end * 1e3}


def pulse_figures(vp150, vn150, vp10, vn10):
    """Each pulse read as half the difference of its + and - runs (offsets and common
    injection drop out); error of the 150 mV reading against 15 x the 10 mV one."""
    v150 = (vp150 - vn150) / 2
    v10 = (vp10 - vn10) / 2
    if v10 == 0:
        raise MeasureError("the 10 mV pulse reads zero")
    return {"err_pct": abs(v150 - 15 * v10) / abs(15 * v10) * 100,
            "v150_mv": v150 * 1e3, "v10_mv": v10 * 1e3}


def phase_margin(freq, t_re, t_im):
    """Phase margin of a loop from its return ratio T (positive real at DC for negative
    feedback): 180 + the phase of T, unwrapped from DC, where |T| first falls through 1.
    Positive feedback at the lowest frequency gives -180; no crossing fails."""
    if not freq:
        raise MeasureError("no frequency points")
    if t_re[0] <= 0:
        return -180.0
    mags = [math.hypot(a, b) for a, b in zip(t_re, t_im)]
    phases, last = [], 0.0
    for a, b in zip(t_re, t_im):
        ph = math.degrees(math.atan2(b, a))
        while ph - last > 180:
            ph -= 360
        while ph - last < -180:
            ph += 360
        phases.append(ph)
        last = ph
    for k in range(1, len(freq)):
        if mags[k - 1] >= 1 > mags[k]:
            # interpolate on log|T| against log f
            la, lb = math.log(mags[k - 1]), math.log(mags[k])
            w = la / (la - lb)
            return 180 + phases[k - 1] + w * (phases[k] - phases[k - 1])
    raise MeasureError("the loop gain never falls through 1: no crossover")


def cmfb_figures(margins):
    """The worst (lowest) phase margin of the cases, and each case's own."""
    if not margins:
        raise MeasureError("no loop case")
    return {"pm_deg": min(margins.values()), **{f"pm_{k}_deg": v for k, v in margins.items()}}


# comparator bench: the seven bits (ns of the run) and the +1/-1 mV pair of bits 5 and 6
CMP_DECIDE = {3: 780e-9, 4: 980e-9, 5: 1180e-9, 6: 1380e-9}
CMP_EXPECT = {3: 0, 4: 1, 5: 1, 6: 0}
CMP_VIN_STEP = 2e-3          # vin5 - vin6 at the source


def comparator_figures(cols, vdd):
    """cols: time, inp, inn, dec, decb, latch, vcmref, preamp op, preamp om, i(vdd of the cell).

    res_ok: bits 3-6 (-1, +1, +1, -1 mV) decided 0 1 1 0 at 180 ns of each bit (a repeat and
    a change each way). gain and att from bits 5 and 6 at 169 ns, as differences, so offsets
    drop out. delay: latch rising to the later of dec rising and decb falling, bit 1 (+10 mV).
    kick: the largest excursion of v(inp) - v(inn) during regeneration (970-980 ns, bit 4)
    from its value at 969.9 ns. idd: the cell's supply current over bits 1-6."""
    t, inp, inn, dec, decb, latch, vcmref, op, om, idd = cols
    half = vdd / 2
    got = {k: int(value_at(t, dec, when) > half) for k, when in CMP_DECIDE.items()}
    res_ok = int(got == CMP_EXPECT)
    at5, at6 = 1169e-9, 1369e-9

    def diff(a, b, when):
        return value_at(t, a, when) - value_at(t, b, when)
    d_in = diff(inp, inn, at5) - diff(inp, inn, at6)
    if d_in == 0:
        raise MeasureError("no input difference between bits 5 and 6")
    gain = (diff(op, om, at5) - diff(op, om, at6)) / d_in
    t_latch = crossing(t, latch, half, "rise", after=369e-9)
    t_dec = crossing(t, dec, half, "rise", after=369e-9)
    t_decb = crossing(t, decb, half, "fall", after=369e-9)
    delay = max(t_dec, t_decb) - t_latch
    vd = [a - b for a, b in zip(inp, inn)]
    v0 = value_at(t, vd, 969.9e-9)
    window = [v for a, v in zip(t, vd) if 970e-9 <= a <= 980e-9]
    if not window:
        raise MeasureError("no points in the kickback window")
    kick = max(max(window) - v0, v0 - min(window))
    return {"res_ok": res_ok, "gain": gain, "att": d_in / CMP_VIN_STEP,
            "delay_ns": delay * 1e9, "kick_mv": kick * 1e3,
            "idd_ua": -average(t, idd, 200e-9, 1400e-9) * 1e6,
            "vcm_in_v": value_at(t, vcmref, 969e-9)}


def bisection_flip(steps, vdd, lo, hi):
    """The flip of a bisection from its steps (vin, decision level): between the highest vin
    decided 0 and the lowest decided 1. A flip outside [lo, hi] (every step alike) fails."""
    low = [v for v, d in steps if d <= vdd / 2]
    high = [v for v, d in steps if d > vdd / 2]
    if not low or not high:
        raise MeasureError(f"the decision does not flip between {lo * 1e3:g} and {hi * 1e3:g} mV")
    a, b = max(low), min(high)
    if a >= b:
        raise MeasureError("the decisions are not monotonic in vin")
    return (a + b) / 2


# Vcin is read 169 ns into a bit. cmp and save have joined the pairs to the preamp since 150 and
# 155 ns, and the clamp holds the latch until 170 ns, when it regenerates and kicks its inputs.
VCIN_AT = 169e-9


def decode_figures(cols, sent, t0, vdd):
    """Figures of the 16-symbol decode.

    cols: time, bit_out, bit_valid, inh_g, int0_g, int1_g, cinp, cinm, i(vdd) (into the
    source's +). A bit counts as correct when, 185 ns into it (bit_out is registered at 180 ns),
    bit_valid is high and bit_out equals the symbol sent. Each bit's windows run from inh_g
    falling to int0_g (int1_g) falling, through vdd/2; window0_ns and window1_ns are the first
    bit's, window_diff_ns the largest |window1 - window0| of any bit. residual_mv is the largest
    |V(cinp) - V(cinm)| just before cmp closes (149.5 ns into each bit after the first), what the
    comparator's inputs keep of the bit before. vcin_margin_mv is the smallest V(cinp) - V(cinm)
    at VCIN_AT over the bits, signed so that it is positive toward the symbol sent (Vcin > 0
    decides a 1): a bit heading for the wrong decision reads negative.
    """
    t, out, valid, inh, int0, int1, cinp, cinm, ivdd = cols
    half = vdd / 2
    decided = []
    for k in range(len(sent)):
        when = t0 + k * BIT + 185e-9
        ok_valid = value_at(t, valid, when) > half
        decided.append(int(value_at(t, out, when) > half) if ok_valid else None)
    correct = sum(1 for s, d in zip(sent, decided) if d == s)
    windows = []
    for k in range(len(sent)):
        start = t0 + k * BIT
        open0 = crossing(t, inh, half, "fall", after=start)
        close0 = crossing(t, int0, half, "fall", after=open0)
        open1 = crossing(t, inh, half, "fall", after=start + BIT / 2)
        close1 = crossing(t, int1, half, "fall", after=open1)
        if not close0 < start + BIT / 2 < open1 < close1 < start + BIT:
            raise MeasureError(f"bit {k}: the windows are not one in each half-frame")
        windows.append((close0 - open0, close1 - open1))
    residual = max(abs(value_at(t, cinp, t0 + k * BIT + 149.5e-9) - value_at(t, cinm, t0 + k * BIT + 149.5e-9))
                   for k in range(1, len(sent)))
    margin = min((1 if s else -1) * (value_at(t, cinp, t0 + k * BIT + VCIN_AT)
                                     - value_at(t, cinm, t0 + k * BIT + VCIN_AT))
                 for k, s in enumerate(sent))
    power = -average(t, ivdd, t0, t0 + len(sent) * BIT) * vdd
    return {
        "correct": correct,
        "window0_ns": windows[0][0] * 1e9,
        "window1_ns": windows[0][1] * 1e9,
        "window_diff_ns": max(abs(b - a) for a, b in windows) * 1e9,
        "residual_mv": residual * 1e3,
        "vcin_margin_mv": margin * 1e3,
        "power_mw": power * 1e3,
        "energy_pj": power * BIT * 1e12,
    }, decided


def offset_search(steps):
    """The zero-input reading and the two readings about the flip, from the search's bits.

    steps: (vid, V0d - V1d, decision) of each bit in run order, the first with no input. Each
    bit's vid must move the way the decision before it asks (up after a 1, which says that
    window 0 needs more), so the search followed the decisions read here. Sorted by vid the
    decisions must change exactly once; the bits on either side of the change bracket the flip.
    """
    if len(steps) < 2:
        raise MeasureError(f"the search left {len(steps)} bits, at least two are needed")
    if abs(steps[0][0]) > 1e-9:
        raise MeasureError(f"the first bit has {steps[0][0] * 1e3:g} mV of input, not none")
    for k, (before, after) in enumerate(zip(steps, steps[1:]), start=1):
        if (after[0] > before[0]) != (before[2] == 1):
            raise MeasureError(f"bit {k} of the search moved against the decision before it")
    order = sorted(steps)
    if any(a[0] == b[0] for a, b in zip(order, order[1:])):
        raise MeasureError("the search tried one input twice")
    changes = [k for k in range(len(order) - 1) if order[k][2] != order[k + 1][2]]
    if not changes:
        raise MeasureError(f"no flip: every bit decided {order[0][2]} from {order[0][0] * 1e3:g} "
                           f"to {order[-1][0] * 1e3:g} mV")
    if len(changes) > 1:
        raise MeasureError("the decisions are not monotonic in vid")
    return steps[0][1], order[changes[0]:changes[0] + 2]


def offset_figures(zero, bracket):
    """Decision offset from the deck's search (all in volts of V0d - V1d).

    zero: (V0d - V1d) with no input in either window, of this sample.
    bracket: two (vid, V0d - V1d, decision) readings on either side of the flip, in
    either order. The flip is the mean of their V0d - V1d, and the offset is what the
    signal itself adds: flip - zero.
    """
    if len(bracket) != 2:
        raise MeasureError("the search must leave two readings about the flip")
    (va, fa, da), (vb, fb, db) = bracket
    if da == db:
        raise MeasureError("no flip: both ends of the search decided alike")
    flip = (fa + fb) / 2
    return {"vos_mv": (flip - zero) * 1e3, "zero_mv": zero * 1e3, "flip_mv": flip * 1e3,
            "vid_flip_mv": (va + vb) / 2 * 1e3, "bracket_mv": abs(fa - fb) * 1e3}


def settle_time(t, signals, t_from, band):
    """Time after t_from until every signal stays within `band` of its last value."""
    last = t_from
    for v in signals:
        final = v[-1]
        for a, x in zip(t, v):
            if abs(x - final) > band and a > last:
                last = a
    return last - t_from


def startup_figures(cols, vdd):
    """cols: time, vdd, outp, outm, preamp op, preamp om. From vdd reaching 90%."""
    t, supply, outp, outm, op, om = cols
    t90 = crossing(t, supply, 0.9 * vdd, "rise")
    cm = [(a + b) / 2 for a, b in zip(outp, outm)]
    if t[-1] - t90 < 2e-6:
        raise MeasureError("the run ends less than 2 us after the supply reached 90%")
    return {"settle_ns": settle_time(t, [cm, op, om], t90, 0.02) * 1e9, "cm_final_v": cm[-1]}


# ---- the post steps ------------------------------------------------------------------

def log_matches(folder, pattern, count=None):
    """Matches of a deck's own reading lines in its run.log; a wrong count fails."""
    with open(os.path.join(folder, "run.log")) as f:
        found = re.findall(pattern, f.read(), re.M)
    if count is not None and len(found) != count:
        raise MeasureError(f"run.log: {len(found)} lines like {pattern!r}, not {count}")
    return found


def offset_readings(folder):
    """The offset search's zero-input reading and its two readings about the flip, from the
    deck's `offset_step vid V0d-V1d decision` lines."""
    steps = []
    for line in log_matches(folder, r"^offset_step\b(.*)$"):
        fields = line.split()
        try:
            if len(fields) != 3 or fields[2] not in ("0", "1"):
                raise ValueError
            steps.append((float(fields[0]), float(fields[1]), int(fields[2])))
        except ValueError:
            raise MeasureError(f"run.log: garbled line 'offset_step{line}'") from None
    return offset_search(steps)


def pulse_readings(folder, vdd):
    """Vod of the four pulse copies (+150, -150, +10, -10 mV) as int0 opens."""
    names = [f"v(xcore_{c}.xbp.c0{s})" for c in ("p150", "n150", "p10", "n10") for s in "pm"]
    cols = read_columns(os.path.join(folder, "pulse_meas.txt"), names + ["v(xcore_p150.xbp.int0_g)"])
    t = cols[0]
    t_close = crossing(t, cols[9], vdd / 2, "fall")
    return [value_at(t, cols[1 + 2 * k], t_close) - value_at(t, cols[2 + 2 * k], t_close)
            for k in range(4)]


def _env(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"${name} is not set: run as signoff's post step")
    return value


def run(bench):
    folder = _env("SIGNOFF_DIR")
    vdd = float(_env("SIGNOFF_VDD"))
    if bench == "decode":
        cols = read_columns(os.path.join(folder, "decode_meas.txt"),
                            ["v(bit_out)", "v(bit_valid)", "v(xcore.xbp.inh_g)",
                             "v(xcore.xbp.int0_g)", "v(xcore.xbp.int1_g)", "v(cinp)", "v(cinm)",
                             "i(vdd)"])
        p = read_params(os.path.join("build", "stim", "decode_bits.inc"), ["t0", "nbits", "sent_word"])
        word, n = int(p["sent_word"]), int(p["nbits"])
        sent = [(word >> k) & 1 for k in range(n)]
        figures, decided = decode_figures(cols, sent, p["t0"], vdd)
        for k, (s, d) in enumerate(zip(sent, decided)):
            print(f"bit {k} sent {s} decided {'-' if d is None else d}")
    elif bench in ("offset", "offset_sch", "offset_case_s1"):
        figures = offset_figures(*offset_readings(folder))
    elif bench in ("gm", "gm_core"):
        names = ["v(xcore.xbp.c0p)", "v(xcore.xbp.c0m)", "v(xcore.xbp.inh_g)", "v(xcore.xbp.int0_g)",
                 "v(outp)", "v(outm)", "v(vcmref)"]
        t, c0p, c0m, inh, int0, outp, outm, vcmref = read_columns(os.path.join(folder, f"{bench}_meas.txt"), names)
        vid = log_matches(folder, r"^gm_vid ([-+0-9.eE]+)$", 1)
        figures = gm_figures([t, c0p, c0m, inh, int0], vdd, float(vid[0]))
        figures.update(cm_error([t, outp, outm, vcmref, inh], vdd))
    elif bench == "cm_step":
        cols = read_columns(os.path.join(folder, "cm_step_meas.txt"), ["v(outp)", "v(outm)", "v(vcmref)"])
        figures = cm_step_figures(cols, 100e-9)
    elif bench == "loop":
        cols = read_columns(os.path.join(folder, "loop_meas.txt"),
                            ["v(outp)", "v(outm)", "v(vcmref)", "v(xcore.xota.xl.ni)", "v(xcore.xbp.inh_g)"])
        p = read_params(os.path.join("build", "stim", "loop.inc"),
                        ["loop_reset_read", "loop_reset_end", "loop_t0", "loop_bits"])
        figures, windows = loop_figures(cols, vdd, (p["loop_reset_read"], p["loop_reset_end"]),
                                        p["loop_t0"], int(p["loop_bits"]))
        for k, (at, cm, walk) in enumerate(windows):
            print(f"window {k} opens {at:.3f} ns: cm {cm:.3f} mV, vcmref walk {walk:.3f} mV")
    elif bench == "ramp":
        cols = read_columns(os.path.join(folder, "ramp_meas.txt"),
                            ["v(xcore.xbp.c0p)", "v(xcore.xbp.c0m)", "v(xcore.xbp.inh_g)",
                             "v(xcore.xbp.int0_g)"])
        figures = ramp_figures(cols, vdd)
    elif bench == "pulse":
        figures = pulse_figures(*pulse_readings(folder, vdd))
    elif bench == "cmfb":
        margins = {}
        for case in ("inh", "int", "full"):
            freq, t_re, t_im = read_columns(os.path.join(folder, f"cmfb_{case}.txt"), ["t_re", "t_im"])
            margins[case] = phase_margin(freq, t_re, t_im)
        figures = cmfb_figures(margins)
    elif bench == "comparator":
        cols = read_columns(os.path.join(folder, "comparator_meas.txt"),
                            ["v(inp)", "v(inn)", "v(dec)", "v(decb)", "v(latch)", "v(vcmref)",
                             "v(xdut.op)", "v(xdut.om)", "i(vddc)"])
        figures = comparator_figures(cols, vdd)
        steps = [(float(a), float(b)) for a, b in
                 log_matches(folder, r"^cmp_step ([-+0-9.eE]+) ([-+0-9.eE]+)$", 12)]
        vos = bisection_flip(steps, vdd, -16e-3, 16e-3)
        figures["vos_mv"] = vos * 1e3
        figures["vos_in_mv"] = vos * 1e3 * figures["att"]
    elif bench == "startup":
        cols = read_columns(os.path.join(folder, "startup_meas.txt"),
                            ["v(vdd)", "v(xdut.outp)", "v(xdut.outm)", "v(xdut.xcmp.op)", "v(xdut.xcmp.om)"])
        figures = startup_figures(cols, vdd)
    elif bench == "wake":
        cols = read_columns(os.path.join(folder, "wake_meas.txt"),
                            ["v(pwr)", "v(xcore.xbp.inh_g)", "v(outp)", "v(outm)", "v(vcmref)", "i(vdd)",
                             "v(routp)", "v(routm)", "v(rvcmref)"])
        figures = wake_figures(cols, vdd)
    else:
        raise MeasureError(f"no bench {bench}")
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not a number")
        print(f"{name} = {value:.6g}")


def main(argv):
    if len(argv) != 2:
        print("usage: measure.py BENCH", file=sys.stderr)
        return 2
    try:
        run(argv[1])
    except (MeasureError, OSError) as err:
        print(f"measure: {err}", file=sys.stderr)
        return 1
    return 0



# ---- wake ------------------------------------------------------------------------------

WAKE_CM_BAND = 3e-3      # common mode, V about its settled value
WAKE_VD_BAND = 0.02      # differential, share of its settled value
WAKE_SETTLED = 5e-9      # settled values: mean from this long before the window opens ...
WAKE_GAP = 1e-9          # ... until this long before it


def last_exit(t, v, final, band, start, stop):
    """Time after which v stays within band of final, searched over [start, stop]; start if it
    never leaves. The exit is interpolated between the last sample outside and the next."""
    last = None
    for k, a in enumerate(t):
        if start <= a <= stop and abs(v[k] - final) > band:
            last = k
    if last is None:
        return start
    if last + 1 >= len(t) or t[last + 1] > stop:
        raise MeasureError("not settled before the window opens")
    over = abs(v[last] - final) - band
    under = abs(v[last + 1] - final) - band
    return t[last] + (t[last + 1] - t[last]) * over / (over - under)


def settle_times(t, cm, vd, start, span):
    """When cm stays within WAKE_CM_BAND of its mean over span and vd within WAKE_VD_BAND of
    its own, both from start; with the settled values. A signal that moves by more than half
    its band across span has not settled."""
    cm_final = average(t, cm, *span)
    vd_final = average(t, vd, *span)
    if abs(vd_final) < 0.2e-3:
        raise MeasureError(f"Vd settles at {vd_final * 1e3:.3f} mV: no differential current")
    for name, v, band in (("common mode", cm, WAKE_CM_BAND), ("Vd", vd, WAKE_VD_BAND * abs(vd_final))):
        if abs(value_at(t, v, span[1]) - value_at(t, v, span[0])) > band / 2:
            raise MeasureError(f"the {name} still moves when the window opens")
    t_cm = last_exit(t, cm, cm_final, WAKE_CM_BAND, start, span[1])
    t_vd = last_exit(t, vd, vd_final, WAKE_VD_BAND * abs(vd_final), start, span[1])
    if max(t_cm, t_vd) > span[0]:
        raise MeasureError("not settled before the span of the settled values")
    return t_cm, t_vd, cm_final, vd_final


def wake_figures(cols, vdd):
    """cols: time, pwr, inh gate, outp, outm, vcmref, i(vdd) (into the source's +), and the
    twin's outp, outm and vcmref (the same circuit with pwr held high).

    wake_ns runs from pwr rising through vdd/2 until the output common mode stays within
    WAKE_CM_BAND of its settled value and Vd = outp - outm (the differential current across
    the inhibit switch) within WAKE_VD_BAND of its own, the later of the two. Settled values
    are means over the span that ends WAKE_GAP before inh's gate falls through vdd/2. ref_ns
    is the twin's time by the same rule from the same edge, and twin_cm_mv and twin_vd_pct what
    is left over that span of the difference between the two cores."""
    t, pwr, inh, outp, outm, vcmref, idd, routp, routm, rvcmref = cols
    t_sleep = crossing(t, pwr, vdd / 2, "fall")
    t_wake = crossing(t, pwr, vdd / 2, "rise", after=t_sleep)
    t_open = crossing(t, inh, vdd / 2, "fall", after=t_wake)
    span = (t_open - WAKE_SETTLED, t_open - WAKE_GAP)
    if span[0] - t_wake < 20e-9:
        raise MeasureError("the window opens less than 25 ns after pwr rises")
    if t_wake - t_sleep < 20e-9:
        raise MeasureError("the ota sleeps less than 20 ns")
    cm = [(a + b) / 2 - c for a, b, c in zip(outp, outm, vcmref)]
    vd = [a - b for a, b in zip(outp, outm)]
    rcm = [(a + b) / 2 - c for a, b, c in zip(routp, routm, rvcmref)]
    rvd = [a - b for a, b in zip(routp, routm)]
    t_cm, t_vd, cm_final, vd_final = settle_times(t, cm, vd, t_wake, span)
    r_cm, r_vd, _, rvd_final = settle_times(t, rcm, rvd, t_wake, span)
    dcm = [a - b for a, b in zip(cm, rcm)]
    dvd = [a - b for a, b in zip(vd, rvd)]
    woken = [x for a, x in zip(t, cm) if t_wake <= a <= span[0]]
    peak = max(woken, key=abs)
    return {"wake_ns": (max(t_cm, t_vd) - t_wake) * 1e9,
            "cm_settle_ns": (t_cm - t_wake) * 1e9, "vd_settle_ns": (t_vd - t_wake) * 1e9,
            "ref_ns": (max(r_cm, r_vd) - t_wake) * 1e9,
            "cm_peak_mv": peak * 1e3, "cm_rest_mv": cm_final * 1e3, "vd_mv": vd_final * 1e3,
            "twin_cm_mv": average(t, dcm, *span) * 1e3,
            "twin_vd_pct": average(t, dvd, *span) / rvd_final * 100,
            "idd_sleep_ua": -average(t, idd, t_sleep + 10e-9, t_wake - WAKE_GAP) * 1e6,
            "idd_awake_ua": -average(t, idd, *span) * 1e6}

if __name__ == "__main__":
    sys.exit(main(sys.argv))
