"""Known answers and bad inputs for the model bench's readings (benches/model_bench.py)."""
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import model_bench as mb  # noqa: E402
from measure import MeasureError  # noqa: E402

NS = 1e-9
VDD = 1.8


def write_columns(path, names, columns):
    with open(path, "w") as f:
        f.write(" ".join(["time"] + names) + "\n")
        for row in zip(*columns):
            f.write(" ".join(f"{x:.12e}" for x in row) + "\n")


def gate_wave(t, falls, rises):
    """A logic net, high at the start, with 200 ps edges at the given times."""
    level = np.full_like(t, VDD)
    for a in sorted([(x, -1) for x in falls] + [(x, 1) for x in rises]):
        edge = np.clip((t - a[0]) / (0.2 * NS), 0, 1)
        level = level + a[1] * VDD * edge
    return np.clip(level, 0, VDD)


# WINDOW FIT

def gm_case(folder, gm, tau, vid=10e-3, open_at=30 * NS):
    t = np.arange(0, 60 * NS, 0.02 * NS)
    s = np.clip(t - open_at, 0, None)
    vod = 2 * gm * vid * tau / 1e-12 * -np.expm1(-s / tau) + 1e-3
    inh = gate_wave(t, [open_at - 0.1 * NS], [])
    write_columns(folder / "gm_meas.txt", ["v(xcore.xbp_c0p)", "v(xcore.xbp_c0m)", "v(xcore.xbp_inh_g)"],
                  [t, 0.9 + vod / 2, 0.9 - vod / 2, inh])
    (folder / "run.log").write_text(f"gm_vid {vid}\n")


@pytest.mark.parametrize("gm, tau", [(375e-6, 800e-9), (250e-6, 300e-9), (500e-6, 5e-6)])
def test_window_fit_known_answer(tmp_path, gm, tau):
    gm_case(tmp_path, gm, tau)
    fit = mb.window_fit(str(tmp_path), VDD)
    assert fit["gm_eff_s"] == pytest.approx(gm, rel=0.01)
    assert fit["tau_s"] == pytest.approx(tau, rel=0.05)


def test_window_fit_sign_follows_the_input(tmp_path):
    gm_case(tmp_path, 375e-6, 800e-9, vid=-10e-3)
    # a negative Vid that still gives a positive Vod is a polarity slip: Gm comes out negative
    (tmp_path / "run.log").write_text("gm_vid 0.01\n")
    assert mb.window_fit(str(tmp_path), VDD)["gm_eff_s"] == pytest.approx(-375e-6, rel=0.01)


def test_window_fit_without_leakage_stops_at_the_bound(tmp_path):
    gm_case(tmp_path, 375e-6, 1e3)
    fit = mb.window_fit(str(tmp_path), VDD)
    assert fit["gm_eff_s"] == pytest.approx(375e-6, rel=0.01)
    assert fit["tau_s"] > 1e-4


def test_window_fit_missing_vid_fails(tmp_path):
    gm_case(tmp_path, 375e-6, 800e-9)
    (tmp_path / "run.log").write_text("nothing here\n")
    with pytest.raises(MeasureError):
        mb.window_fit(str(tmp_path), VDD)


# PULSE COMPRESSION

def pulse_case(folder, v150, v10, offset=2e-3):
    t = np.arange(0, 60 * NS, 0.1 * NS)
    close = gate_wave(t, [55 * NS], [])
    names, cols = [], []
    for copy, v in (("p150", v150), ("n150", -v150), ("p10", v10), ("n10", -v10)):
        names += [f"v(xcore_{copy}.xbp_c0p)", f"v(xcore_{copy}.xbp_c0m)"]
        cols += [0.9 + (v + offset) / 2 + 0 * t, 0.9 - (v + offset) / 2 + 0 * t]
    write_columns(folder / "pulse_meas.txt", names + ["v(xcore_p150.xbp_int0_g)"], [t] + cols + [close])


def test_pulse_error_known_answer_and_sign(tmp_path):
    pulse_case(tmp_path, 0.94 * 15 * 8e-3, 8e-3)
    assert mb.pulse_error(str(tmp_path), VDD) == pytest.approx(0.06, abs=1e-9)
    pulse_case(tmp_path, 1.03 * 15 * 8e-3, 8e-3)
    assert mb.pulse_error(str(tmp_path), VDD) == pytest.approx(-0.03, abs=1e-9)


def test_pulse_error_missing_column_fails(tmp_path):
    pulse_case(tmp_path, 0.1, 8e-3)
    text = (tmp_path / "pulse_meas.txt").read_text().replace("v(xcore_n10.xbp_c0m)", "v(other)")
    (tmp_path / "pulse_meas.txt").write_text(text)
    with pytest.raises(MeasureError):
        mb.pulse_error(str(tmp_path), VDD)


# OFFSET TERMS

SEARCH_LOG = ("offset_zero_parts 0.0031 0.0021\n"
              "offset_step 0 0.001 1\n"
              "offset_step 0.000625 0.0154 0\n"
              "offset_step 0.0003125 0.0082 0\n"
              "offset_step 0.00015625 0.0046 0\n"
              "offset_step 7.8125e-05 0.0028 1\n"
              "offset_step 0.000117188 0.0037 0\n"
              "offset_step 9.76563e-05 0.0032 1\n")


def test_offset_terms_known_answer(tmp_path):
    # X is the mean of V0d - V1d on either side of the flip, not the zero-input reading
    (tmp_path / "run.log").write_text(SEARCH_LOG)
    terms = mb.offset_terms(str(tmp_path))
    assert terms["zero0_v"] == pytest.approx(3.1e-3)
    assert terms["zero1_v"] == pytest.approx(2.1e-3)
    assert terms["x_v"] == pytest.approx(3.45e-3)


def test_offset_terms_without_parts_fail(tmp_path):
    (tmp_path / "run.log").write_text(SEARCH_LOG.split("\n", 1)[1])
    with pytest.raises(MeasureError):
        mb.offset_terms(str(tmp_path))


def test_offset_terms_without_a_flip_fail(tmp_path):
    (tmp_path / "run.log").write_text(
        "offset_zero_parts 0.0031 0.0021\noffset_step 0 0.001 1\noffset_step 0.000625 0.0154 1\n")
    with pytest.raises(MeasureError):
        mb.offset_terms(str(tmp_path))


# OFFSET LIMIT

def test_offset_limit_from_the_row(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "gm_eff"\nmin = 250\n\n[[spec]]\nname = "offset"\nmin = -15\nmax = 15\n')
    assert mb.offset_limit_mv(str(path)) == 15.0


def test_offset_limit_of_the_locked_file():
    root = os.path.join(os.path.dirname(__file__), "..")
    assert mb.offset_limit_mv(os.path.join(root, mb.LIMITS)) == 15.0


@pytest.mark.parametrize("text", ['[[spec]]\nname = "offset"\nmin = -15\n', '[[spec]]\nname = "offset"\nmax = "15"\n',
                                  '[[spec]]\nname = "gm_eff"\nmax = 15\n', '[[spec\nname = "offset"\n'])
def test_offset_limit_missing_or_garbled_fails(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(mb.BenchError):
        mb.offset_limit_mv(str(path))
    with pytest.raises(mb.BenchError):
        mb.offset_limit_mv(str(tmp_path / "none.toml"))


# NOISE TERMS

def noise_case(folder, gain=10.0, total=2e-3, inh=1e-4):
    freq = np.logspace(3, 10, 141)
    density = np.full_like(freq, 15e-9)
    write_columns(folder / "noise_core.txt", ["inoise_spectrum", "onoise_spectrum"], [freq, density, density])
    (folder / "run.log").write_text(f"noise_inh_total {inh}\nnoise_cmp_gain {gain}\nnoise_cmp_total {total}\n")


def test_noise_terms_known_answer(tmp_path):
    noise_case(tmp_path)
    terms = mb.noise_terms(str(tmp_path), 0.8)
    assert terms["switch_ktc_v2"] == pytest.approx(1e-8)
    assert terms["comparator_v2"] == pytest.approx((2e-3 / 10 / 0.8) ** 2)
    assert max(terms["ota_input_psd"]["freq_hz"]) <= 1e9
    assert terms["ota_input_psd"]["v2_per_hz"][0] == pytest.approx(2.25e-16)


def test_noise_terms_dead_preamp_fails(tmp_path):
    noise_case(tmp_path, gain=0.5)
    with pytest.raises(mb.BenchError):
        mb.noise_terms(str(tmp_path), 0.8)


def test_noise_terms_missing_total_fails(tmp_path):
    noise_case(tmp_path)
    (tmp_path / "run.log").write_text("noise_inh_total 1e-4\nnoise_cmp_gain 10\n")
    with pytest.raises(MeasureError):
        mb.noise_terms(str(tmp_path), 0.8)


# DECODE RECORD

def decode_case(folder, root, sent, t0=400 * NS, window=30 * NS, v=20e-3):
    bit = 200 * NS
    t = np.arange(0, t0 + len(sent) * bit + 20 * NS, 0.1 * NS)
    inh_falls, inh_rises, int0_falls, int0_rises, int1_falls, int1_rises = [], [], [], [], [], []
    v0d, v1d, vcin = np.zeros_like(t), np.zeros_like(t), np.zeros_like(t)
    for k, s in enumerate(sent):
        start = t0 + k * bit
        inh_falls += [start + 10 * NS, start + 110 * NS]
        inh_rises += [start + 45 * NS, start + 145 * NS]
        int0_rises.append(start + 5 * NS)
        int0_falls.append(start + 10 * NS + window)
        int1_rises.append(start + 105 * NS)
        int1_falls.append(start + 110 * NS + window)
        here = (t >= start) & (t < start + bit)
        v0d[here] = 0 if s else v
        v1d[here] = v if s else 0
        vcin[here] = 0.85 * ((v1d[here] - v0d[here]) / 2)
    inh = gate_wave(t, inh_falls, inh_rises)
    int0 = VDD - gate_wave(t, int0_rises, int0_falls)
    int1 = VDD - gate_wave(t, int1_rises, int1_falls)
    write_columns(folder / "decode_meas.txt",
                  ["v(xcore.xbp_inh_g)", "v(xcore.xbp_int0_g)", "v(xcore.xbp_int1_g)"], [t, inh, int0, int1])
    write_columns(folder / "decode_waves.txt",
                  ["v(inp)-v(inn)", "v(xcore.xbp_c0p)-v(xcore.xbp_c0m)", "v(xcore.xbp_c1p)-v(xcore.xbp_c1m)",
                   "v(cinp)-v(cinm)"], [t, 0 * t, v0d, v1d, vcin])
    word = sum(s << k for k, s in enumerate(sent))
    stim = root / "build" / "stim"
    stim.mkdir(parents=True, exist_ok=True)
    (stim / "decode_bits.inc").write_text(
        f".csparam t0 = {t0}\n.csparam nbits = {len(sent)}\n.csparam sent_word = {word}\n")


def test_decode_record_known_answer(tmp_path):
    sent = [0, 1, 1, 0]
    decode_case(tmp_path, tmp_path, sent)
    symbols, (t, vid), att = mb.decode_record(str(tmp_path), VDD, str(tmp_path))
    assert [s["sent"] for s in symbols] == sent
    assert symbols[1]["v1d"] == pytest.approx(20e-3)
    assert symbols[1]["v0d"] == pytest.approx(0)
    assert symbols[0]["v0d"] == pytest.approx(20e-3)
    assert symbols[2]["t_open1"] - symbols[2]["t_open0"] == pytest.approx(100 * NS, abs=0.2 * NS)
    assert symbols[3]["t_close0"] - symbols[3]["t_open0"] == pytest.approx(30 * NS, abs=0.2 * NS)
    assert att == pytest.approx(0.85)


def test_decode_record_short_window_fails(tmp_path):
    decode_case(tmp_path, tmp_path, [0, 1], window=20 * NS)
    with pytest.raises(mb.BenchError):
        mb.decode_record(str(tmp_path), VDD, str(tmp_path))


# DECKS AND LOGS

def test_flat_probes_are_rewritten(tmp_path):
    root = tmp_path
    (root / "benches").mkdir()
    (root / "benches" / "body.inc").write_text("save v(xcore.xbp.c0p) v(xcore_p10.xota.x)\n")
    (root / "benches" / "deck.sp").write_text(
        "title\n.include cells/bpi_core.spice\n.include benches/body.inc\n.include $ROOT/build/x.inc\n")
    deck = mb.write_deck("benches/deck.sp", str(root / "run"), "h.spice", "n.spice", "flat", str(root))
    text = open(deck).read().splitlines()
    assert text[:3] == ["title", ".include h.spice", ".include n.spice"]
    assert "save v(xcore.xbp_c0p) v(xcore_p10.xota_x)" in text
    assert f".include {root}/build/x.inc" in text
    assert not any("cells/" in line for line in text)


def test_netlist_style(tmp_path):
    flat = tmp_path / "flat.spice"
    flat.write_text(".subckt bpi_core a b\nC1 xbp_c0p 0 1f\n.ends\n")
    nested = tmp_path / "nested.spice"
    nested.write_text(".subckt bpi_core a b\nxbp a b bpnet\n.ends\n")
    assert mb.probes_for(str(flat)) == "flat"
    assert mb.probes_for(str(nested)) == "nested"
    other = tmp_path / "other.spice"
    other.write_text(".subckt bias a b\n.ends\n")
    with pytest.raises(mb.BenchError):
        mb.probes_for(str(other))


@pytest.mark.parametrize("line, bad", [
    ("Error: no such vector v(x)", True),
    ("doAnalyses: TRAN:  Timestep too small; time = 1e-9", True),
    ("Note: Starting dynamic gmin stepping", False),
    ("Warning: singular matrix", False),
])
def test_error_lines(line, bad):
    assert bool(mb.ERROR_LINE.search("Circuit: x\n" + line + "\n")) is bad
