"""Known answers, signs, both orders and bad inputs for the behavioural model (model/)."""
import dataclasses
import json
import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, ROOT)
from model import ber, integrator, noise  # noqa: E402
from model.__main__ import main  # noqa: E402
from model.params import ModelError, from_dict, load, read_json  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "model")
SAMPLE = os.path.join(CASES, "params_sample.json")
AGREE_PARAMS = os.path.join(CASES, "params_agree.json")
AGREE_RECORD = os.path.join(CASES, "record_agree.json")
AGREE_WAVE = os.path.join(CASES, "wave_agree.txt")
NS = 1e-9


def ideal(**changes):
    """Parameters with no leakage, compression, offsets or circuit noise (Gm 375 uS, C 1 pF)."""
    table = read_json(SAMPLE)
    table.update(gm_eff_s=375e-6, c_f=1e-12, tau_s=1e3, pulse_error_150=0.0, zero0_v=0.0, zero1_v=0.0,
                 x_v=0.0)
    table["noise"].update(switch_ktc_v2=0.0, comparator_v2=0.0)
    table.update(changes)
    return from_dict(table)


def rectangle(level, t_open=10 * NS, t_close=40 * NS, points=301):
    time = np.concatenate(([0.0], np.linspace(t_open - 2 * NS, t_close + 2 * NS, points), [t_close + 10 * NS]))
    vid = np.where((time > 0) & (time < t_close + 10 * NS), level, 0.0)
    return time, vid


def sin2_pulse(peak, start, points=4001):
    time = np.linspace(0.0, 30 * NS, points)
    phase = (time - start) / (2 * NS)
    vid = np.where((phase >= 0) & (phase <= 1), peak * np.sin(np.pi * phase) ** 2, 0.0)
    return time, vid


def write_json(path, table):
    path.write_text(json.dumps(table))
    return str(path)


# INTEGRATOR

def test_rectangle_known_answer():
    time, vid = rectangle(0.020)
    assert integrator.window_voltage(ideal(), time, vid, 10 * NS, 40 * NS, 0.0) == pytest.approx(0.450, rel=1e-9)
    doubled_gm = ideal(gm_eff_s=750e-6)
    assert integrator.window_voltage(doubled_gm, time, vid, 10 * NS, 40 * NS, 0.0) == pytest.approx(0.900, rel=1e-9)
    doubled_c = ideal(c_f=2e-12)
    assert integrator.window_voltage(doubled_c, time, vid, 10 * NS, 40 * NS, 0.0) == pytest.approx(0.225, rel=1e-9)


def test_leakage_closed_form():
    tau = 100 * NS
    time, vid = rectangle(0.020, points=30001)
    expected = 2 * 375e-6 * 0.020 * tau / 1e-12 * (1 - math.exp(-30 * NS / tau))
    value = integrator.window_voltage(ideal(tau_s=tau), time, vid, 10 * NS, 40 * NS, 0.0)
    assert value == pytest.approx(expected, rel=1e-6)
    assert value < 0.440

    # A ramp weights the late samples, so leakage measured from the wrong edge is caught.
    time = np.linspace(0.0, 50 * NS, 50001)
    slope = 1e6
    vid = slope * np.clip(time - 10 * NS, 0.0, None)
    window = 30 * NS
    expected = 2 * 375e-6 / 1e-12 * slope * (tau * window - tau ** 2 * (1 - math.exp(-window / tau)))
    value = integrator.window_voltage(ideal(tau_s=tau), time, vid, 10 * NS, 40 * NS, 0.0)
    assert value == pytest.approx(expected, rel=1e-6)


def test_window_edges_between_samples():
    time = np.array([0.0, 7.3, 12.9, 26.0, 38.1, 41.7, 60.0]) * NS
    slope = 1e6
    vid = slope * time
    t_open, t_close = 10 * NS, 40 * NS
    expected = 2 * 375e-6 / 1e-12 * slope * (t_close ** 2 - t_open ** 2) / 2
    assert integrator.window_voltage(ideal(), time, vid, t_open, t_close, 0.0) == pytest.approx(expected, rel=1e-9)
    with pytest.raises(ModelError):
        integrator.window_voltage(ideal(), time, vid, t_close, t_open, 0.0)
    with pytest.raises(ModelError):
        integrator.window_voltage(ideal(), time, vid, 50 * NS, 80 * NS, 0.0)


def test_zero_terms_add_to_their_windows():
    params = ideal(zero0_v=0.004, zero1_v=-0.003)
    time, vid = rectangle(0.0)
    assert integrator.window_voltage(params, time, vid, 10 * NS, 40 * NS, params.zero0_v) == pytest.approx(0.004)
    assert integrator.window_voltage(params, time, vid, 10 * NS, 40 * NS, params.zero1_v) == pytest.approx(-0.003)


def test_swapped_half_frame_flips_sign():
    params = ideal()
    time = np.linspace(0.0, 200 * NS, 20001)
    phase = (time % (100 * NS) - 13 * NS) / (2 * NS)
    pulse = np.where((phase >= 0) & (phase <= 1), 0.05 * np.sin(np.pi * phase) ** 2, 0.0)
    results = []
    for half_frame in (0, 1):
        vid = np.where((time >= half_frame * 100 * NS) & (time < (half_frame + 1) * 100 * NS), pulse, 0.0)
        v0d = integrator.window_voltage(params, time, vid, 10 * NS, 40 * NS, 0.0)
        v1d = integrator.window_voltage(params, time, vid, 110 * NS, 140 * NS, 0.0)
        results.append(integrator.demod_voltage(v0d, v1d, params.x_v))
    assert results[0] < 0 < results[1]
    assert results[1] == pytest.approx(-results[0], rel=1e-9)
    assert list(integrator.decide(results)) == [0, 1]


def test_offset_sign():
    x = 0.012
    assert integrator.demod_voltage(0.100 + x, 0.100, x) == pytest.approx(0.0, abs=1e-15)
    v_demod = integrator.demod_voltage(0.105, 0.100, x)
    assert v_demod == pytest.approx(0.0035)
    assert integrator.decide(v_demod) == 1
    assert integrator.decide(integrator.demod_voltage(0.105, 0.100, -x)) == 0


# COMPRESSION

def test_compression_loses_pulse_error_at_150_mv():
    error = 0.057
    params = ideal(pulse_error_150=error)
    for peak, expected in ((0.150, error), (0.010, error * (0.010 / 0.150) ** 2)):
        time, vid = sin2_pulse(peak, 3 * NS)
        compressed = integrator.window_voltage(params, time, vid, 0.0, 30 * NS, 0.0)
        linear = integrator.window_voltage(ideal(), time, vid, 0.0, 30 * NS, 0.0)
        assert 1 - compressed / linear == pytest.approx(expected, rel=1e-3)
    assert error * (0.010 / 0.150) ** 2 < error / 100


# AGREEMENT

def agree(record_path):
    params = load(AGREE_PARAMS)
    time, vid = integrator.read_wave(AGREE_WAVE)
    return integrator.agreement(params, integrator.read_record(record_path), time, vid)


def test_agreement_known_answer():
    rows, worst = agree(AGREE_RECORD)
    # V_kd = 450 mV in the occupied window, X = 10 mV
    assert [row["model_v"] for row in rows] == pytest.approx([-0.220, 0.230], rel=1e-9)
    assert [row["transistors_v"] for row in rows] == pytest.approx([-0.245, 0.205], rel=1e-9)
    assert [row["error_pct"] for row in rows] == pytest.approx([2500 / 245, 2500 / 205], rel=1e-9)
    assert worst == pytest.approx(2500 / 205, rel=1e-9)


def test_agreement_worst_in_both_orders(tmp_path):
    record = read_json(AGREE_RECORD)
    record["symbols"].reverse()
    rows, worst = agree(write_json(tmp_path / "reversed.json", record))
    assert [row["sent"] for row in rows] == [1, 0]
    assert worst == pytest.approx(2500 / 205, rel=1e-9)


def test_agreement_zero_transistor_demod_fails(tmp_path):
    record = read_json(AGREE_RECORD)
    record["symbols"][0].update(v0d=0.010, v1d=0.0)
    with pytest.raises(ModelError):
        agree(write_json(tmp_path / "zero.json", record))


def test_agree_cli(capsys):
    assert main(["agree", "--params", AGREE_PARAMS, "--record", AGREE_RECORD, "--wave", AGREE_WAVE]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert all(line.startswith("#") for line in lines[:-1])
    assert lines[-1] == "agree_pct = 12.195"


# NOISE

def test_ota_noise_white_closed_form():
    # One-sided white S through no leakage: integral |W|^2 sin^2(pi f Th) df = T/4 for T < Th
    params = ideal()
    density = params.noise.ota_v2_per_hz[-1]
    white = dataclasses.replace(params.noise, ota_freq_hz=np.array([1.0, 1e11]),
                                ota_v2_per_hz=np.array([density, density]))
    expected = density * (2 * 375e-6 / 1e-12) ** 2 * 30 * NS / 4
    assert noise.ota_variance(dataclasses.replace(params, noise=white)) == pytest.approx(expected, rel=0.01)

    tau = 100 * NS
    leaky = dataclasses.replace(params, noise=white, tau_s=tau)
    expected = density * (2 * 375e-6 / 1e-12) ** 2 * tau / 8 * (1 - math.exp(-2 * 30 * NS / tau))
    assert noise.ota_variance(leaky) == pytest.approx(expected, rel=0.01)


def test_ota_noise_low_frequency_differenced():
    # Far below 1/T, |H|^2 -> (2 Gm / C)^2 T^2 (pi f Th)^2, so a flat band from f1 to f2 gives
    # S (2 Gm / C)^2 T^2 pi^2 Th^2 (f2^3 - f1^3) / 3, to 0.3 % at 300 kHz.
    params = ideal()
    density = 1e-14
    band = dataclasses.replace(params.noise, ota_freq_hz=np.array([1e5, 3e5]),
                               ota_v2_per_hz=np.array([density, density]))
    expected = (density * (2 * 375e-6 / 1e-12) ** 2 * (30 * NS) ** 2 * math.pi ** 2 * (100 * NS) ** 2
                * ((3e5) ** 3 - (1e5) ** 3) / 3)
    assert noise.ota_variance(dataclasses.replace(params, noise=band)) == pytest.approx(expected, rel=0.005)


def test_switch_and_total_noise():
    params = load(SAMPLE)
    parts = noise.circuit_noise(params)
    assert parts["switch_v2"] == 2 * 8.3e-9 / 4
    assert parts["comparator_v2"] == 4e-8
    assert parts["total_v2"] == pytest.approx(parts["ota_v2"] + parts["switch_v2"] + parts["comparator_v2"])
    assert parts["sigma_v"] == pytest.approx(math.sqrt(parts["total_v2"]))


# BER

def test_ideal_ebn0_at_1e3():
    # P = 294: quad of ncx2 pdf x chi2 sf gave 17.940 dB, and a Monte Carlo of the two windows'
    # energies (3e6 bits a point at 17.6 to 18.2 dB, seed 7) gave 17.943 dB.
    assert ber.degrees_of_freedom(30 * NS) == 294
    assert ber.ideal_ebn0_db(294) == pytest.approx(17.940, abs=0.002)
    assert ber.ideal_error_probability(17.940, 294) == pytest.approx(1e-3, rel=0.01)


def test_pulse_samples_peak_and_place():
    times = ber.sample_times(294)
    signal = ber.pulse_samples(times)
    occupied = times[signal > 0]
    assert occupied[0] >= 3 * NS and occupied[-1] < 5 * NS
    assert np.max(signal) == pytest.approx(1.0, abs=0.02)
    assert times[np.argmax(signal)] == pytest.approx(4 * NS, abs=0.06 * NS)


def test_ideal_model_has_no_loss():
    result = ber.ber_loss(ideal(), bits=100_000, seed=5, offsets_db=(-0.5, 0.0, 0.5, 1.0))
    assert abs(result["ber_loss_db"]) < 0.2


def test_offset_raises_loss():
    result = ber.ber_loss(ideal(x_v=0.010), bits=30_000, seed=5, offsets_db=(0.5, 1.0, 1.5, 2.0))
    assert result["ber_loss_db"] > 0.8


def test_crossing_known_answer_and_failures():
    grid = np.array([0.0, 1.0, 2.0, 3.0])
    assert ber.crossing_db(grid, np.array([1e-2, 1e-4, 1e-5, 0.0]), 10**6) == pytest.approx(0.5)
    assert ber.crossing_db(grid, np.array([1e-2, 1e-2, 1e-4, 2e-3]), 10**6) == pytest.approx(1.5)
    with pytest.raises(ModelError):
        ber.crossing_db(grid, np.array([1e-1, 1e-2, 5e-3, 2e-3]), 10**6)
    with pytest.raises(ModelError):
        ber.crossing_db(grid, np.array([1e-4, 1e-5, 0.0, 0.0]), 10**6)
    with pytest.raises(ModelError):
        ber.crossing_db(grid, np.array([1e-2, 0.0, 0.0, 0.0]), 10**6)


def test_ber_cli(tmp_path, capsys):
    out = tmp_path / "curve.csv"
    assert main(["ber", "--params", SAMPLE, "--bits", "20000", "--seed", "2", "--out", str(out)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("# noise: estimate from .noise")
    figures = dict(line.split(" = ") for line in lines if not line.startswith("#"))
    assert list(figures) == ["ebn0_ideal_db", "ebn0_model_db", "ber_loss_db"]
    assert float(figures["ebn0_ideal_db"]) == pytest.approx(17.940, abs=0.002)
    loss = float(figures["ebn0_model_db"]) - float(figures["ebn0_ideal_db"])
    assert float(figures["ber_loss_db"]) == pytest.approx(loss, abs=0.002)
    rows = out.read_text().splitlines()
    assert rows[0] == "ebn0_db,ber_model,ber_ideal"
    assert len(rows) == 1 + len(ber.SWEEP_DB)


def test_at_offset_sets_the_rows_figure():
    params = load(SAMPLE)
    part = ber.at_offset(params, 0.015)
    assert part.x_v == pytest.approx(params.zero0_v - params.zero1_v + 0.015)
    # with no input V_demod is half the offset: 7.5 mV, the decision leaning to 1
    v_demod = integrator.demod_voltage(part.zero0_v, part.zero1_v, part.x_v)
    assert v_demod == pytest.approx(0.0075)
    assert ber.at_offset(params, -0.015).x_v == pytest.approx(params.zero0_v - params.zero1_v - 0.015)
    assert params.x_v == load(SAMPLE).x_v


def test_ber_cli_at_the_offset_limit(tmp_path, capsys):
    out, limit = tmp_path / "curve.csv", tmp_path / "limit.csv"
    assert main(["ber", "--params", SAMPLE, "--bits", "20000", "--seed", "2", "--out", str(out),
                 "--offset-limit-mv", "15", "--out-limit", str(limit)]) == 0
    lines = capsys.readouterr().out.splitlines()
    figures = dict(line.split(" = ") for line in lines if not line.startswith("#"))
    assert list(figures) == ["ebn0_ideal_db", "ebn0_model_db", "ber_loss_db", "ber_loss_limit_db"]
    params = load(SAMPLE)
    assert f"# offset limit: 15 mV, X = {(params.zero0_v - params.zero1_v + 0.015) * 1e3:.3f} mV" in lines
    # 7.5 mV of V_demod against about 19 mV costs a few dB, far more than the nominal part
    assert 1.5 < float(figures["ber_loss_limit_db"]) < 4.0
    assert float(figures["ber_loss_limit_db"]) > float(figures["ber_loss_db"]) + 1.0
    rows = limit.read_text().splitlines()
    assert rows[0] == "ebn0_db,ber_model,ber_ideal"
    assert len(rows) == 1 + len(ber.LIMIT_SWEEP_DB)
    assert float(rows[1].split(",")[0]) == pytest.approx(float(figures["ebn0_ideal_db"]), abs=0.001)


def test_ber_cli_limit_curve_needs_the_limit(tmp_path):
    with pytest.raises(SystemExit):
        main(["ber", "--params", SAMPLE, "--out-limit", str(tmp_path / "limit.csv")])


# BAD INPUTS

@pytest.mark.parametrize("path", [("gm_eff_s",), ("tau_s",), ("x_v",), ("corner",), ("noise",),
                                  ("noise", "switch_ktc_v2"), ("noise", "ota_input_psd", "freq_hz")])
def test_missing_key_fails(tmp_path, path):
    table = read_json(SAMPLE)
    parent = table
    for key in path[:-1]:
        parent = parent[key]
    del parent[path[-1]]
    with pytest.raises(ModelError):
        load(write_json(tmp_path / "params.json", table))


@pytest.mark.parametrize("key, value", [("gm_eff_s", 0.0), ("c_f", -1e-12), ("tau_s", 0), ("window_s", -30e-9),
                                        ("gm_eff_s", "375e-6"), ("x_v", None), ("temp_c", True),
                                        ("window_s", 150e-9), ("pulse_error_150", 1.5)])
def test_bad_value_fails(tmp_path, key, value):
    table = read_json(SAMPLE)
    table[key] = value
    with pytest.raises(ModelError):
        load(write_json(tmp_path / "params.json", table))


def test_nan_fails(tmp_path):
    text = open(SAMPLE).read().replace('"gm_eff_s": 0.0003753', '"gm_eff_s": NaN')
    assert "NaN" in text
    path = tmp_path / "params.json"
    path.write_text(text)
    with pytest.raises(ModelError):
        load(str(path))


@pytest.mark.parametrize("freq, density", [([1e3, 1e2, 1e4], [1e-16] * 3), ([1e3, 1e4], [1e-16] * 3),
                                           ([0.0, 1e4], [1e-16] * 2), ([1e3, 1e4], [1e-16, -1e-16]),
                                           ([1e3, float("inf")], [1e-16] * 2)])
def test_bad_psd_fails(tmp_path, freq, density):
    table = read_json(SAMPLE)
    table["noise"]["ota_input_psd"] = {"freq_hz": freq, "v2_per_hz": density}
    with pytest.raises(ModelError):
        load(write_json(tmp_path / "params.json", table))


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(ModelError):
        load(str(tmp_path / "none.json"))
    garbled = tmp_path / "garbled.json"
    garbled.write_text(open(SAMPLE).read()[:-20])
    with pytest.raises(ModelError):
        load(str(garbled))
    with pytest.raises(ModelError):
        integrator.read_wave(str(tmp_path / "none.txt"))
    with pytest.raises(ModelError):
        integrator.read_record(str(tmp_path / "none.json"))


@pytest.mark.parametrize("line", ["1.0e-8 0.02x", "1.0e-8", "1.0e-8 0.02 0.03", "1.0e-8 nan", "time vid"])
def test_bad_wave_line_fails(tmp_path, line):
    lines = open(AGREE_WAVE).read().splitlines()
    lines.insert(3, line)
    path = tmp_path / "wave.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ModelError):
        integrator.read_wave(str(path))


def test_wave_header_is_optional(tmp_path):
    lines = open(AGREE_WAVE).read().splitlines()
    path = tmp_path / "wave.txt"
    path.write_text("\n".join(lines[1:]) + "\n")
    time, vid = integrator.read_wave(str(path))
    assert len(time) == len(lines) - 1 and vid[1] == 0.02


@pytest.mark.parametrize("change", [{"sent": 2}, {"v0d": None}, {"t_close1": "1e-7"}, {"sent": True}])
def test_bad_record_fails(tmp_path, change):
    record = read_json(AGREE_RECORD)
    record["symbols"][1].update(change)
    with pytest.raises(ModelError):
        integrator.read_record(write_json(tmp_path / "record.json", record))


def test_record_without_symbols_fails(tmp_path):
    for record in ({"symbols": []}, {"bits": []}, [1, 2]):
        with pytest.raises(ModelError):
            integrator.read_record(write_json(tmp_path / "record.json", record))


def test_cli_exits_non_zero_on_bad_input(tmp_path):
    bad_wave = tmp_path / "wave.txt"
    bad_wave.write_text(open(AGREE_WAVE).read() + "4.1e-7 zero\n")
    arguments = ["agree", "--params", AGREE_PARAMS, "--record", AGREE_RECORD, "--wave", str(bad_wave)]
    done = subprocess.run([sys.executable, "-m", "model"] + arguments, cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0
    assert "model:" in done.stderr and "agree_pct" not in done.stdout


@pytest.mark.parametrize("arguments", [
    ["agree", "--params", "none.json", "--record", AGREE_RECORD, "--wave", AGREE_WAVE],
    ["agree", "--params", AGREE_PARAMS, "--record", "none.json", "--wave", AGREE_WAVE],
    ["ber", "--params", "none.json"],
    ["ber", "--params", SAMPLE, "--bits", "0"]])
def test_cli_fails_on_missing_input(tmp_path, capsys, arguments):
    arguments = [str(tmp_path / a) if a == "none.json" else a for a in arguments]
    assert main(arguments) != 0
    out = capsys.readouterr().out
    assert "agree_pct" not in out and "ber_loss_db" not in out
