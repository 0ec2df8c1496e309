"""Known answers, both orders and bad inputs for the benches' figures (benches/measure.py)."""
import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure as m  # noqa: E402

NS = 1e-9


def grid(stop, step=0.1 * NS):
    n = int(round(stop / step))
    return [k * step for k in range(n + 1)]


def gate(t, t_fall, vdd=1.8, t_rise=None):
    """A logic gate net: high, falling at t_fall (200 ps), rising again at t_rise."""
    out = []
    for a in t:
        v = vdd
        if a >= t_fall:
            v = max(0.0, vdd * (1 - (a - t_fall) / (0.2 * NS)))
        if t_rise is not None and a >= t_rise:
            v = min(vdd, vdd * (a - t_rise) / (0.2 * NS))
        out.append(v)
    return out


# ---- primitives --------------------------------------------------------------------------

def test_crossing_edges_are_told_apart():
    t = grid(10 * NS)
    v = gate(t, 3 * NS, t_rise=6 * NS)
    assert m.crossing(t, v, 0.9, "fall") == pytest.approx(3.1 * NS, abs=1e-12)
    assert m.crossing(t, v, 0.9, "rise") == pytest.approx(6.1 * NS, abs=1e-12)
    with pytest.raises(m.MeasureError):
        m.crossing(t, v, 0.9, "fall", after=4 * NS)


def test_value_at_and_average():
    t = [0.0, 1.0, 2.0]
    v = [0.0, 2.0, 2.0]
    assert m.value_at(t, v, 0.5) == pytest.approx(1.0)
    assert m.average(t, v, 0.0, 2.0) == pytest.approx(1.5)
    with pytest.raises(m.MeasureError):
        m.value_at(t, v, 3.0)


def test_fit_slope_known_line():
    t = grid(20 * NS)
    slope, cept = m.fit_slope(t, [3e6 * a + 0.1 for a in t], 2 * NS, 12 * NS)
    assert slope == pytest.approx(3e6) and cept == pytest.approx(0.1)


# ---- gm ------------------------------------------------------------------------------------

def gm_cols(gm, vid, t_open=85 * NS, t_close=115 * NS, wake=0.0):
    # each plate moves by i/C with i = gm vid: dVod/dt = 2 gm vid / C; with a wake, the rate
    # rises linearly from zero over the first `wake` seconds of the window
    t = grid(120 * NS)
    rate = gm * vid / 1e-12

    def charge(a):
        x = min(max(0.0, a - t_open - 0.1 * NS), t_close - t_open)
        if wake and x < wake:
            return rate * x * x / (2 * wake)
        return rate * (x - wake / 2)
    c0p = [0.9 + charge(a) for a in t]
    c0m = [0.9 - charge(a) for a in t]
    return [t, c0p, c0m, gate(t, t_open), gate(t, t_close)]


def test_gm_known_answer_and_sign():
    f = m.gm_figures(gm_cols(300e-6, 0.01), 1.8, 0.01)
    assert f["gm_us"] == pytest.approx(300, rel=2e-3)
    assert f["gm_slope_us"] == pytest.approx(300, rel=1e-3)
    assert f["window_ns"] == pytest.approx(30, abs=1e-3)
    # a polarity slip (current into outp for inp > inn) reads negative
    assert m.gm_figures(gm_cols(-300e-6, 0.01), 1.8, 0.01)["gm_us"] == pytest.approx(-300, rel=2e-3)


def test_gm_counts_the_wake():
    # a wake ramping over the first 6 ns of 30 loses 3 ns of charge: 10% of the window's Gm,
    # which the mid-window slope does not see
    f = m.gm_figures(gm_cols(300e-6, 0.01, wake=6 * NS), 1.8, 0.01)
    assert f["gm_us"] == pytest.approx(270, rel=5e-3)
    assert f["gm_slope_us"] == pytest.approx(300, rel=1e-3)


def test_gm_no_window_fails():
    t, c0p, c0m, inh, int0 = gm_cols(300e-6, 0.01)
    with pytest.raises(m.MeasureError):
        m.gm_figures([t, c0p, c0m, [1.8] * len(t), int0], 1.8, 0.01)
    with pytest.raises(m.MeasureError):
        m.gm_figures([t, c0p, c0m, inh, [1.8] * len(t)], 1.8, 0.01)
    with pytest.raises(m.MeasureError):
        m.gm_figures(gm_cols(300e-6, 0.01), 1.8, 0.0)


def test_cm_error_known_answer_both_signs():
    t, _, _, inh, _ = gm_cols(300e-6, 0.01, t_open=25 * NS, t_close=55 * NS)
    ref = [0.9] * len(t)
    high = m.cm_error([t, [0.915 + 0.001 * k / len(t) for k in range(len(t))], [0.915] * len(t), ref, inh], 1.8)
    assert high["cm_err_mv"] == pytest.approx(15.25, abs=0.1)
    low = m.cm_error([t, [0.88] * len(t), [0.89] * len(t), ref, inh], 1.8)
    assert low["cm_err_mv"] == pytest.approx(-15, abs=1e-6)


def test_cm_error_no_window_fails():
    t = gm_cols(300e-6, 0.01)[0]
    flat = [0.9] * len(t)
    with pytest.raises(m.MeasureError):
        m.cm_error([t, flat, flat, flat, [1.8] * len(t)], 1.8)


# ---- ramp ----------------------------------------------------------------------------------

def ramp_cols(tau, t_open=25 * NS, t_close=55 * NS):
    t = grid(60 * NS)
    rate = 1e7  # V/s of Vod at the start
    vod = []
    for a in t:
        x = min(max(0.0, a - t_open - 0.1 * NS), t_close - t_open)
        vod.append(rate * x if tau is None else rate * tau * (1 - math.exp(-x / tau)))
    c0p = [0.9 + v / 2 for v in vod]
    c0m = [0.9 - v / 2 for v in vod]
    return [t, c0p, c0m, gate(t, t_open), gate([0.0] + t[1:], t_close)]


def test_ramp_ideal_is_zero_and_leakage_reads_t_over_2tau():
    assert m.ramp_figures(ramp_cols(None), 1.8)["err_pct"] == pytest.approx(0, abs=0.05)
    # leakage with tau = 300 ns: the line fitted over 3-10 ns already carries the early droop,
    # so the end reads 2.99% off (worked by hand from v = R tau (1 - exp(-x/tau)): the line
    # through x = 6.5 ns with slope R exp(-6.5/300) gives 29.426 R at 30 ns against 28.548 R,
    # over an ideal 29.357 R); T / (2 tau) = 5% is the first-order bound on it
    err = m.ramp_figures(ramp_cols(300 * NS), 1.8)["err_pct"]
    assert err == pytest.approx(2.99, abs=0.1)
    assert m.ramp_figures(ramp_cols(300 * NS), 1.8)["window_ns"] == pytest.approx(30, abs=0.05)


def test_ramp_without_closing_edge_fails():
    t, c0p, c0m, inh, _ = ramp_cols(None)
    with pytest.raises(m.MeasureError):
        m.ramp_figures([t, c0p, c0m, inh, [1.8] * len(t)], 1.8)


# ---- pulse ---------------------------------------------------------------------------------

def test_pulse_offsets_drop_out():
    off = 0.01
    assert m.pulse_figures(0.1 + off, -0.1 + off, 0.1 / 15 + off, -0.1 / 15 + off)["err_pct"] == pytest.approx(0, abs=1e-9)


def test_pulse_compression_and_slips():
    # 150 mV reading 10% low
    assert m.pulse_figures(0.09, -0.09, 0.1 / 15, -0.1 / 15)["err_pct"] == pytest.approx(10)
    # a factor of 2 on the small pulse
    assert m.pulse_figures(0.1, -0.1, 0.2 / 15, -0.2 / 15)["err_pct"] == pytest.approx(50)
    # a sign slip between the two readings is a 200% error, not a pass
    assert m.pulse_figures(0.1, -0.1, -0.1 / 15, 0.1 / 15)["err_pct"] == pytest.approx(200)
    with pytest.raises(m.MeasureError):
        m.pulse_figures(0.1, -0.1, 0.01, 0.01)


# ---- cmfb ----------------------------------------------------------------------------------

def loop(poles, gain, fmin=1e3, fmax=1e10, n=400):
    freq = [fmin * (fmax / fmin) ** (k / (n - 1)) for k in range(n)]
    t = []
    for f in freq:
        z = complex(gain)
        for p in poles:
            z /= 1 + 1j * f / p
        t.append(z)
    return freq, [z.real for z in t], [z.imag for z in t]


def test_phase_margin_two_poles():
    # A = 1000, poles at 1 kHz and fp2: crossing near 1 MHz; choose fp2 = 1 MHz -> pm ~ 51.8
    freq, re_, im_ = loop([1e3, 1e6], 1000)
    fc = None
    # exact: |T| = 1 solved numerically
    lo, hi = 1e5, 1e8
    for _ in range(200):
        mid = math.sqrt(lo * hi)
        mag = 1000 / abs((1 + 1j * mid / 1e3) * (1 + 1j * mid / 1e6))
        lo, hi = (mid, hi) if mag > 1 else (lo, mid)
    fc = lo
    exact = 180 - math.degrees(math.atan(fc / 1e3) + math.atan(fc / 1e6))
    assert m.phase_margin(freq, re_, im_) == pytest.approx(exact, abs=0.5)


def test_phase_margin_one_pole_is_90():
    freq, re_, im_ = loop([1e4], 100)
    assert m.phase_margin(freq, re_, im_) == pytest.approx(90.6, abs=0.3)


def test_phase_margin_no_crossing_and_positive_feedback():
    freq, re_, im_ = loop([1e4], 0.5)
    with pytest.raises(m.MeasureError):
        m.phase_margin(freq, re_, im_)
    freq, re_, im_ = loop([1e4], -100)
    assert m.phase_margin(freq, re_, im_) == -180.0


def test_cmfb_worst_in_both_orders():
    a = m.cmfb_figures({"inh": 62.0, "int": 80.0, "full": 71.0})
    b = m.cmfb_figures({"full": 71.0, "int": 80.0, "inh": 62.0})
    assert a["pm_deg"] == b["pm_deg"] == 62.0
    assert m.cmfb_figures({"inh": 90.0, "int": 55.0})["pm_deg"] == 55.0
    with pytest.raises(m.MeasureError):
        m.cmfb_figures({})


# ---- offset --------------------------------------------------------------------------------

def test_offset_subtracts_the_zero_input_reading():
    # a sample whose windows differ gives V0d - V1d = -12 mV with no input (window 1 longer);
    # the flip is at +10 mV: the signal must add 22 mV
    f = m.offset_figures(-0.012, [(-0.001, 0.0099, 1), (-0.0009, 0.0101, 0)])
    assert f["vos_mv"] == pytest.approx(22.0)
    g = m.offset_figures(-0.012, [(-0.0009, 0.0101, 0), (-0.001, 0.0099, 1)])
    assert g["vos_mv"] == pytest.approx(22.0)
    assert m.offset_figures(0.0, [(0, -0.002, 1), (0, -0.001, 0)])["vos_mv"] == pytest.approx(-1.5)


def test_offset_without_flip_fails():
    with pytest.raises(m.MeasureError):
        m.offset_figures(0.0, [(0.01, 0.1, 1), (-0.01, -0.1, 1)])
    with pytest.raises(m.MeasureError):
        m.offset_figures(0.0, [(0.01, 0.1, 1)])


def search(flip_v, zero_v, gain=23.0, span=1.25e-3, steps=7):
    """The bits of a successive approximation on a circuit with V0d - V1d = gain vid + zero_v
    that decides 1 below flip_v: (vid, V0d - V1d, decision), the zero-input bit first."""
    out, code, trial = [], 1 << 9, 1 << 9
    for _ in range(steps):
        vid = span * (code / 512 - 1)
        diff = gain * vid + zero_v
        decision = int(diff < flip_v)
        out.append((vid, diff, decision))
        code = (code if decision else code & ~trial) | (trial >> 1)
        trial >>= 1
    return out


def test_offset_search_known_answer():
    # window 1 longer: -12 mV with no input, flip at +10.1 mV, so the signal adds 22.1 mV; the
    # last step is 19.5 uV of vid, 0.45 mV of V0d - V1d here
    steps = search(0.0101, -0.012)
    zero, bracket = m.offset_search(steps)
    assert zero == pytest.approx(-0.012)
    assert [v for v, _, _ in bracket] == pytest.approx([0.95703125e-3, 0.9765625e-3])
    f = m.offset_figures(zero, bracket)
    assert f["vos_mv"] == pytest.approx(22.1, abs=0.23)
    assert f["bracket_mv"] == pytest.approx(0.449, abs=0.001)


def test_offset_search_negative_flip_and_sign():
    f = m.offset_figures(*m.offset_search(search(-0.004, 0.002)))
    assert f["vos_mv"] == pytest.approx(-6.0, abs=0.23)
    assert f["vid_flip_mv"] < 0


def test_offset_search_bad_runs_fail():
    steps = search(0.0101, -0.012)
    with pytest.raises(m.MeasureError, match="of input, not none"):
        m.offset_search(steps[1:])
    with pytest.raises(m.MeasureError, match="no flip"):
        m.offset_search(search(0.05, 0.0))
    with pytest.raises(m.MeasureError, match="at least two"):
        m.offset_search(steps[:1])
    with pytest.raises(m.MeasureError, match="against the decision"):
        m.offset_search([steps[0], steps[2], steps[1]] + steps[3:])
    flipped = [(v, f, 1 - d) if k == 3 else (v, f, d) for k, (v, f, d) in enumerate(steps)]
    with pytest.raises(m.MeasureError):
        m.offset_search(flipped)
    with pytest.raises(m.MeasureError, match="not monotonic"):
        m.offset_search([(0.0, -0.012, 1), (0.625e-3, 0.002, 0), (0.3125e-3, -0.005, 1), (0.7e-3, 0.004, 1)])
    with pytest.raises(m.MeasureError, match="twice"):
        m.offset_search([(0.0, -0.012, 1), (0.625e-3, 0.002, 0), (0.0, -0.012, 1)])


def test_offset_readings_from_the_log(tmp_path):
    lines = [f"offset_step {v:.6g} {f:.6g} {d}" for v, f, d in search(0.0101, -0.012)]
    (tmp_path / "run.log").write_text("offset_zero_parts 0.1 0.112\n" + "\n".join(lines) + "\n")
    zero, bracket = m.offset_readings(str(tmp_path))
    assert zero == pytest.approx(-0.012) and len(bracket) == 2
    (tmp_path / "run.log").write_text("\n".join(lines[:3] + ["offset_step 0.001 abc 1"] + lines[3:]) + "\n")
    with pytest.raises(m.MeasureError, match="garbled"):
        m.offset_readings(str(tmp_path))
    (tmp_path / "run.log").write_text("\n".join(lines[:3] + ["offset_step 0.001 0.01 2"]) + "\n")
    with pytest.raises(m.MeasureError, match="garbled"):
        m.offset_readings(str(tmp_path))
    (tmp_path / "run.log").write_text("offset_zero_parts 0.1 0.112\n")
    with pytest.raises(m.MeasureError):
        m.offset_readings(str(tmp_path))


# ---- decode ---------------------------------------------------------------------------------

def decode_cols(decided, valid=None, ivdd=-1e-3, t0=400 * NS, late1=None, vcin=None, compared=None):
    """late1: {bit: ns} by which int1 closes late in that bit; vcin: {bit: V} held on
    cinp - cinm before that bit's comparison; compared: {bit: V} on cinp - cinm from cmp closing
    (150 ns) until the latch regenerates (170 ns), after which the latch kicks it 0.2 V the
    other way."""
    n = len(decided)
    late1, vcin, compared = late1 or {}, vcin or {}, compared or {}
    t = grid(t0 + n * 200 * NS + 20 * NS)
    out, val, inh, i0, i1, cp, cm = [], [], [], [], [], [], []
    for a in t:
        k = int((a - t0) // (200 * NS)) if a >= t0 else -1
        x = (a - t0) - k * 200 * NS
        inside = 0 <= k < n and 180 * NS <= x < 190 * NS
        out.append(1.8 * decided[k] if 0 <= k < n and x >= 180 * NS else 0.0)
        val.append(1.8 if inside and (valid is None or valid[k]) else 0.0)
        inh.append(0.0 if k >= 0 and (10 * NS <= x < 45 * NS or 110 * NS <= x < 145 * NS) else 1.8)
        i0.append(1.8 if k >= 0 and 5 * NS <= x < 40 * NS else 0.0)
        i1.append(1.8 if k >= 0 and 105 * NS <= x < (140 + late1.get(k, 0)) * NS else 0.0)
        held = vcin.get(k, 0.0) if x < 150 * NS else compared.get(k, 0.0)
        if k in compared and x >= 170 * NS:
            held = -math.copysign(0.2, compared[k])
        cp.append(0.9 + held / 2)
        cm.append(0.9 - held / 2)
    return [t, out, val, inh, i0, i1, cp, cm, [ivdd] * len(t)]


def test_decode_counts_and_windows():
    sent = [1, 0, 1, 1]
    f, decided = m.decode_figures(decode_cols([1, 0, 0, 1], late1={0: 0.5}), sent, 400 * NS, 1.8)
    assert decided == [1, 0, 0, 1] and f["correct"] == 3
    assert f["window0_ns"] == pytest.approx(30, abs=0.01)
    assert f["window1_ns"] == pytest.approx(30.5, abs=0.01)     # int1 drawn 0.5 ns longer
    assert f["window_diff_ns"] == pytest.approx(0.5, abs=0.01)
    assert f["power_mw"] == pytest.approx(1.8)
    assert f["energy_pj"] == pytest.approx(360)


def test_decode_window_difference_worst_of_the_bits_and_sign():
    # a later bit with window 1 short counts as much as one with it long
    f, _ = m.decode_figures(decode_cols([0, 0, 0], late1={1: 0.1, 2: -0.3}), [0, 0, 0], 400 * NS, 1.8)
    assert f["window_diff_ns"] == pytest.approx(0.3, abs=0.01)
    g, _ = m.decode_figures(decode_cols([0, 0, 0], late1={1: -0.3, 2: 0.1}), [0, 0, 0], 400 * NS, 1.8)
    assert g["window_diff_ns"] == pytest.approx(0.3, abs=0.01)


def test_decode_residual_is_the_largest_held_vcin_after_the_first_bit():
    cols = decode_cols([0, 0, 0], vcin={0: 0.050, 1: -0.004, 2: 0.001})
    f, _ = m.decode_figures(cols, [0, 0, 0], 400 * NS, 1.8)
    assert f["residual_mv"] == pytest.approx(4.0, abs=1e-6)      # bit 0 comes from reset
    cols = decode_cols([0, 0, 0], vcin={1: 0.001, 2: -0.002})
    assert m.decode_figures(cols, [0, 0, 0], 400 * NS, 1.8)[0]["residual_mv"] == pytest.approx(2.0, abs=1e-6)


def test_decode_vcin_margin_known_answer_and_sign():
    # sent 1 0 1 1: the third bit is the closest call, 12 mV toward its 1
    cols = decode_cols([1, 0, 1, 1], compared={0: 0.030, 1: -0.020, 2: 0.012, 3: 0.025})
    f, _ = m.decode_figures(cols, [1, 0, 1, 1], 400 * NS, 1.8)
    assert f["vcin_margin_mv"] == pytest.approx(12.0, abs=1e-6)
    # a sent 0 with Vcin above zero is heading for a 1: the margin goes negative
    cols = decode_cols([1, 1], compared={0: 0.030, 1: 0.005})
    assert m.decode_figures(cols, [1, 0], 400 * NS, 1.8)[0]["vcin_margin_mv"] == pytest.approx(-5.0, abs=1e-6)


def test_decode_vcin_margin_smallest_in_both_orders():
    a = decode_cols([0, 0, 0], compared={0: -0.040, 1: -0.007, 2: -0.019})
    b = decode_cols([0, 0, 0], compared={0: -0.040, 1: -0.019, 2: -0.007})
    assert m.decode_figures(a, [0, 0, 0], 400 * NS, 1.8)[0]["vcin_margin_mv"] == pytest.approx(7.0, abs=1e-6)
    assert m.decode_figures(b, [0, 0, 0], 400 * NS, 1.8)[0]["vcin_margin_mv"] == pytest.approx(7.0, abs=1e-6)


DECODE_NAMES = ["v(bit_out)", "v(bit_valid)", "v(xcore.xbp.inh_g)", "v(xcore.xbp.int0_g)",
                "v(xcore.xbp.int1_g)", "v(cinp)", "v(cinm)", "i(vdd)"]


def write_decode_run(root, cols, sent, names=DECODE_NAMES, garble=None):
    """A run folder and build/stim/decode_bits.inc under root, as the deck and stim/gen.py
    write them; garble = (row, column) puts an unparsed value there."""
    run = root / "run"
    run.mkdir()
    lines = [" ".join(["time"] + names)]
    for r, row in enumerate(zip(*cols)):
        values = [f"{x:.9g}" for x in row[:len(names) + 1]]
        if garble and garble[0] == r:
            values[garble[1]] = "0.9x"
        lines.append(" ".join(values))
    (run / "decode_meas.txt").write_text("\n".join(lines) + "\n")
    stim = root / "build" / "stim"
    stim.mkdir(parents=True)
    word = sum(b << k for k, b in enumerate(sent))
    (stim / "decode_bits.inc").write_text(f".csparam t0 = 4e-07\n.csparam nbits = {len(sent)}\n"
                                          f".csparam sent_word = {word}\n")
    return run


def test_decode_post_step_prints_the_margin(tmp_path, monkeypatch, capsys):
    cols = decode_cols([1, 0], compared={0: 0.030, 1: -0.009})
    run = write_decode_run(tmp_path, cols, [1, 0])
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(run))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert m.main(["measure.py", "decode"]) == 0
    out = capsys.readouterr().out
    assert "correct = 2\n" in out and "vcin_margin_mv = 9\n" in out


@pytest.mark.parametrize("case", ["no_cinm", "garbled_cinp"])
def test_decode_post_step_without_a_good_vcin_fails(tmp_path, monkeypatch, capsys, case):
    cols = decode_cols([1, 0], compared={0: 0.030, 1: -0.009})
    if case == "no_cinm":
        run = write_decode_run(tmp_path, cols[:7] + cols[8:], [1, 0],
                               names=[n for n in DECODE_NAMES if n != "v(cinm)"])
    else:
        run = write_decode_run(tmp_path, cols, [1, 0], garble=(5000, 6))
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(run))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert m.main(["measure.py", "decode"]) == 1
    assert "vcin_margin_mv" not in capsys.readouterr().out


def test_decode_needs_bit_valid():
    f, decided = m.decode_figures(decode_cols([1, 0], valid=[1, 0]), [1, 0], 400 * NS, 1.8)
    assert f["correct"] == 1 and decided == [1, None]


def test_decode_missing_window_fails():
    cols = decode_cols([0, 0])
    cols[5] = [0.0] * len(cols[0])                               # int1 never switches
    with pytest.raises(m.MeasureError):
        m.decode_figures(cols, [0, 0], 400 * NS, 1.8)


# ---- startup --------------------------------------------------------------------------------

def test_settle_time_known_and_late_signal_wins():
    t = [k * 10 * NS for k in range(400)]                      # 0 .. 3.99 us
    early = [1.0 if a < 1.2e-6 else 0.9 for a in t]
    late = [0.5 if a < 1.6e-6 else 0.8 for a in t]
    assert m.settle_time(t, [early, late], 0.9e-6, 0.02) == pytest.approx(0.69e-6, abs=1e-12)
    assert m.settle_time(t, [late, early], 0.9e-6, 0.02) == pytest.approx(0.69e-6, abs=1e-12)
    assert m.settle_time(t, [[0.9] * len(t)], 0.9e-6, 0.02) == 0


# ---- reading ----------------------------------------------------------------------------------

def test_read_columns_good_and_bad(tmp_path):
    good = tmp_path / "a.txt"
    good.write_text(" time v(a) v(b)\n0 1 2\n1e-9 3 4\n2e-9 5 6\n")
    t, b = m.read_columns(str(good), ["v(b)"])
    assert t == [0, 1e-9, 2e-9] and b == [2, 4, 6]
    bad = tmp_path / "b.txt"
    bad.write_text(" time v(a)\n0 1\n1e-9 x\n2e-9 3\n")
    with pytest.raises(m.MeasureError):
        m.read_columns(str(bad), ["v(a)"])
    with pytest.raises(m.MeasureError):
        m.read_columns(str(good), ["v(c)"])
    with pytest.raises(m.MeasureError):
        m.read_columns(str(tmp_path / "none.txt"), ["v(a)"])
    back = tmp_path / "c.txt"
    back.write_text(" time v(a)\n0 1\n2e-9 2\n1e-9 3\n")
    with pytest.raises(m.MeasureError):
        m.read_columns(str(back), ["v(a)"])


def test_post_step_without_signoff_environment_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert m.main(["measure.py", "gm"]) == 1
    assert m.main(["measure.py"]) == 2


# ---- comparator ------------------------------------------------------------------------------

def ramp_up(a, t_edge, vdd=1.8):
    return vdd * min(1.0, max(0.0, (a - t_edge) / (0.2 * NS)))


def comparator_cols(decisions=(0, 1, 1, 0), gain=10.0, att=0.8, offset=0.003, kick=0.5e-3,
                    dec_at=371.2, decb_at=371.0):
    t = grid(1400 * NS, 0.1 * NS)
    vin = {5: 1e-3, 6: -1e-3}
    cols = [[] for _ in range(9)]
    for a in t:
        k = int(a // (200 * NS))
        x = a - k * 200 * NS
        d = att * vin.get(k, 0.0) + offset          # pin differential, with a common offset
        if k == 4 and 970 * NS <= a <= 980 * NS:
            d += kick
        dec = 1.8 if (k in (3, 4, 5, 6) and decisions[k - 3] and 172 * NS <= x < 199 * NS) else 0.0
        decb = 1.8
        if k == 1:                                   # bit 1: +10 mV, latch at 370 ns
            dec = ramp_up(a, dec_at * NS)            # dec rises 1.2 ns after the latch
            decb = 1.8 - ramp_up(a, decb_at * NS)    # decb falls 1.0 ns after it
        latch = ramp_up(x, 170 * NS) if x < 185 * NS else 0.0
        pre = gain * d + 0.02                      # preamp with its own offset
        for col, v in zip(cols, (a, 0.9 + d / 2, 0.9 - d / 2, dec, decb, latch, 0.9,
                                 1.2 + pre / 2, 1.2 - pre / 2)):
            col.append(v)
    cols.append([-24e-6] * len(t))
    return cols


def test_comparator_known_answers():
    f = m.comparator_figures(comparator_cols(), 1.8)
    assert f["res_ok"] == 1
    assert f["gain"] == pytest.approx(10.0, rel=1e-6)
    assert f["att"] == pytest.approx(0.8, rel=1e-6)
    assert f["delay_ns"] == pytest.approx(1.2, abs=0.02)       # the later of dec and decb
    assert f["kick_mv"] == pytest.approx(0.5, rel=1e-3)
    assert f["idd_ua"] == pytest.approx(24.0)
    assert f["vcm_in_v"] == pytest.approx(0.9)


def test_comparator_delay_is_the_later_edge_in_both_orders():
    swapped = m.comparator_figures(comparator_cols(dec_at=371.0, decb_at=371.2), 1.8)
    assert swapped["delay_ns"] == pytest.approx(1.2, abs=0.02)


def test_comparator_wrong_or_stuck_decisions():
    assert m.comparator_figures(comparator_cols(decisions=(0, 1, 0, 0)), 1.8)["res_ok"] == 0
    assert m.comparator_figures(comparator_cols(decisions=(1, 1, 1, 1)), 1.8)["res_ok"] == 0
    assert m.comparator_figures(comparator_cols(decisions=(1, 0, 0, 1)), 1.8)["res_ok"] == 0
    assert m.comparator_figures(comparator_cols(gain=-10.0), 1.8)["gain"] == pytest.approx(-10.0)


def test_bisection_flip_in_both_orders_and_out_of_range():
    steps = [(0.0, 0.0), (8e-3, 1.8), (4e-3, 1.8), (2e-3, 0.0), (3e-3, 1.8)]
    assert m.bisection_flip(steps, 1.8, -16e-3, 16e-3) == pytest.approx(2.5e-3)
    assert m.bisection_flip(list(reversed(steps)), 1.8, -16e-3, 16e-3) == pytest.approx(2.5e-3)
    with pytest.raises(m.MeasureError):
        m.bisection_flip([(0.0, 0.0), (8e-3, 0.0), (12e-3, 0.0)], 1.8, -16e-3, 16e-3)
    with pytest.raises(m.MeasureError):
        m.bisection_flip([(0.0, 1.8), (4e-3, 0.0)], 1.8, -16e-3, 16e-3)


def test_log_matches_counts(tmp_path):
    (tmp_path / "run.log").write_text("offset_zero 0.001\noffset_end 0 1e-3 1\nnoise\n")
    assert m.log_matches(str(tmp_path), r"^offset_zero ([-+0-9.eE]+)$", 1) == ["0.001"]
    with pytest.raises(m.MeasureError):
        m.log_matches(str(tmp_path), r"^gm_vid ([-+0-9.eE]+)$", 1)
    with pytest.raises(OSError):
        m.log_matches(str(tmp_path / "none"), r"^x$", 1)


# ---- cm_step ---------------------------------------------------------------------------------

def cm_step_cols(sign):
    # the common mode rises 25 mV (a 5 mV overshoot on a 20 mV step) over 100-150 ns, falls
    # back to +20 mV at 200 ns and stays; a downward step mirrors it
    t = grid(700 * NS)
    cm = []
    for a in t:
        if a <= 100 * NS:
            d = 0.0
        elif a <= 150 * NS:
            d = 0.025 * (a - 100 * NS) / (50 * NS)
        elif a <= 200 * NS:
            d = 0.025 - 0.005 * (a - 150 * NS) / (50 * NS)
        else:
            d = 0.020
        cm.append(0.9 + sign * d)
    ref = [0.9 + (sign * 0.02 if a > 100 * NS else 0.0) for a in t]
    return [t, [c + 0.1 for c in cm], [c - 0.1 for c in cm], ref]


@pytest.mark.parametrize("sign", [1, -1])
def test_cm_step_known_answer_both_directions(sign):
    f = m.cm_step_figures(cm_step_cols(sign), 100 * NS)
    assert f["cm_overshoot_pct"] == pytest.approx(25, abs=0.5)
    assert f["cm_settle_ns"] == pytest.approx(90, abs=1)


def test_cm_step_without_step_fails():
    t, p, n, ref = cm_step_cols(1)
    flat = [0.9] * len(t)
    with pytest.raises(m.MeasureError):
        m.cm_step_figures([t, [x + 0.1 for x in flat], [x - 0.1 for x in flat], flat], 100 * NS)


def test_cm_step_short_run_fails():
    t, p, n, ref = cm_step_cols(1)
    cut = [k for k, a in enumerate(t) if a <= 400 * NS]
    with pytest.raises(m.MeasureError):
        m.cm_step_figures([[t[k] for k in cut], [p[k] for k in cut], [n[k] for k in cut],
                           [ref[k] for k in cut]], 100 * NS)


def test_read_columns_extracted_names(tmp_path):
    # the deck asks for v(xcore.xbp.c0p); an extracted core writes v(xcore.xbp_c0p)
    f = tmp_path / "ext.txt"
    f.write_text("time v(xcore.xbp_c0p) v(xcore.xbp_c0m)\n0 1 2\n1e-9 3 4\n2e-9 5 6\n")
    t, p, n = m.read_columns(str(f), ["v(xcore.xbp.c0p)", "v(xcore.xbp.c0m)"])
    assert (p, n) == ([1.0, 3.0, 5.0], [2.0, 4.0, 6.0])
    with pytest.raises(m.MeasureError):
        m.read_columns(str(f), ["v(xcore.xbp.c1p)"])


# ---- loop ------------------------------------------------------------------------------------

def loop_cols(cm_reset, cm_win, walk, ni_at=None, t0=80 * NS, vdd=1.8, skip=None):
    """Two half-frames a bit from t0, a window 10 to 45 ns into each (inh's gate falling over
    200 ps). The output common mode about vcmref is cm_reset over 9.5 to 20.5 ns, cm_win[j]
    around 5 to 25 ns into window j and 50 mV elsewhere; vcmref is 0.903 V until 15 ns, 0.9 V
    until 20.5 ns, 0.9 + walk[j] for 40 ns from half-frame j's start and 0.902 V elsewhere. ni is 0.9 V but
    for {time: V} held 1 ns. skip: a window left shut."""
    t = grid(t0 + len(cm_win) * 100 * NS)
    ni_at = ni_at or {}
    outp, outm, ref, ni, inh = [], [], [], [], []
    for a in t:
        j = min(int((a - t0) // (100 * NS)), len(cm_win) - 1) if a >= t0 else -1
        x = a - t0 - j * 100 * NS
        if j < 0:
            cm = cm_reset if 9.5 * NS <= a < 20.5 * NS else 0.05
            v = 0.903 if a < 15 * NS else 0.9 if a < 20.5 * NS else 0.902
        else:
            cm = cm_win[j] if 14.5 * NS <= x <= 35.6 * NS else 0.05
            v = 0.9 + walk[j] if x < 40 * NS else 0.902
        vd = 0.2 * math.sin(a / (7 * NS))
        outp.append(v + cm + vd / 2)
        outm.append(v + cm - vd / 2)
        ref.append(v)
        ni.append(next((w for at, w in ni_at.items() if abs(a - at) <= 0.5 * NS), 0.9))
        shut = j < 0 or j == skip or x >= 45 * NS
        inh.append(vdd if shut else vdd * min(1.0, max(0.0, (10.2 * NS - x) / (0.2 * NS))))
    return [t, outp, outm, ref, ni, inh]


def loop_figures(cols, nbits=2, reset=(10 * NS, 20 * NS)):
    return m.loop_figures(cols, 1.8, reset, 80 * NS, nbits)


def test_loop_known_answers():
    f, windows = loop_figures(loop_cols(-0.012, [0.005, -0.020, 0.012, -0.003], [0.001, -0.004, 0.003, 0.002],
                                        ni_at={150 * NS: 0.35, 300 * NS: 1.55}))
    assert f["cm_reset_mv"] == pytest.approx(-12, abs=1e-6)
    assert f["cm_run_mv"] == pytest.approx(-20, abs=1e-6)
    assert f["vcmref_walk_mv"] == pytest.approx(-4, abs=1e-6)
    assert f["ni_margin_v"] == pytest.approx(0.25)
    assert [w[0] for w in windows] == pytest.approx([90.1, 190.1, 290.1, 390.1], abs=1e-3)


def test_loop_worst_in_both_orders():
    f, _ = loop_figures(loop_cols(0.007, [0.020, -0.005, -0.012, 0.003], [0.004, -0.001, 0.002, -0.003],
                                  ni_at={150 * NS: 1.55, 300 * NS: 0.35}))
    assert f["cm_reset_mv"] == pytest.approx(7, abs=1e-6)
    assert f["cm_run_mv"] == pytest.approx(20, abs=1e-6)
    assert f["vcmref_walk_mv"] == pytest.approx(4, abs=1e-6)
    assert f["ni_margin_v"] == pytest.approx(0.25)
    # the rail nearer to ni counts: 0.3 V from ground against 0.4 V from vdd, in both orders
    for at in ({150 * NS: 0.3, 300 * NS: 1.4}, {150 * NS: 1.4, 300 * NS: 0.3}):
        g, _ = loop_figures(loop_cols(0, [0] * 4, [0] * 4, ni_at=at))
        assert g["ni_margin_v"] == pytest.approx(0.3)


def test_loop_missing_or_extra_window_fails():
    with pytest.raises(m.MeasureError):
        loop_figures(loop_cols(0, [0] * 4, [0] * 4, skip=3))
    with pytest.raises(m.MeasureError):
        loop_figures(loop_cols(0, [0] * 4, [0] * 4), nbits=3)
    with pytest.raises(m.MeasureError):
        loop_figures(loop_cols(0, [0] * 6, [0] * 6), nbits=2)
    with pytest.raises(m.MeasureError):
        loop_figures(loop_cols(0, [0] * 4, [0] * 4), reset=(20 * NS, 90 * NS))


LOOP_NAMES = "time v(outp) v(outm) v(vcmref) v(xcore.xota_xl_ni) v(xcore.xbp_inh_g)"


def loop_run(tmp_path, monkeypatch, rows, params=True):
    tmp_path.mkdir(parents=True, exist_ok=True)
    (tmp_path / "loop_meas.txt").write_text(LOOP_NAMES + "\n" + "\n".join(rows) + "\n")
    if params:
        (tmp_path / "build" / "stim").mkdir(parents=True)
        (tmp_path / "build" / "stim" / "loop.inc").write_text(
            ".csparam loop_reset_read = 1e-08\n.csparam loop_reset_end = 2e-08\n"
            ".csparam loop_t0 = 8e-08\n.csparam loop_bits = 2\n")
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    return m.main(["measure.py", "loop"])


def loop_rows():
    cols = loop_cols(-0.012, [0.005, -0.020, 0.012, -0.003], [0.001, -0.004, 0.003, 0.002])
    return [" ".join(f"{c[k]:.12g}" for c in cols) for k in range(len(cols[0]))]


def test_loop_post_step(tmp_path, monkeypatch, capsys):
    assert loop_run(tmp_path, monkeypatch, loop_rows()) == 0
    out = capsys.readouterr().out
    assert "cm_run_mv = -20" in out and "vcmref_walk_mv = -4" in out


def test_loop_post_step_garbled_or_missing_input_fails(tmp_path, monkeypatch):
    rows = loop_rows()
    rows[500] = rows[500].replace(" ", " x", 1)
    assert loop_run(tmp_path / "a", monkeypatch, rows) == 1
    assert loop_run(tmp_path / "b", monkeypatch, loop_rows(), params=False) == 1
    assert loop_run(tmp_path / "c", monkeypatch, loop_rows()[:2]) == 1
