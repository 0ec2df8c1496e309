#!/usr/bin/env python3
"""The model bench: the behavioural model's parameters from block runs at the corner, the
same 16-symbol decode on transistors, and the model against it.

Run by signoff as a command bench, once a corner, from the project root with
$SIGNOFF_HEADER (models, temperature, parameters), $SIGNOFF_NETLIST (the blocks, the
drawn core extracted) and $SIGNOFF_DIR (the run folder). Each deck runs in its own folder
under $SIGNOFF_DIR; a failed simulation or a missing reading exits non-zero.
"""
import json
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor

import numpy as np
from scipy.optimize import curve_fit

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

import measure  # noqa: E402
from measure import MeasureError, crossing, log_matches, read_columns, read_params, value_at  # noqa: E402
from model import __main__ as model_cli  # noqa: E402
from model.params import ModelError  # noqa: E402

C_DRAWN = measure.C_DRAWN
WINDOW = 30e-9
HALF_FRAME = 100e-9
HOLD_READ = 4e-9          # a pair is read this long after its int switch opens, as in the offset search
TAU_MAX = 1.0             # a fit that finds no leakage in the window leaves tau here
LIMITS = "signoff/sawgrass.limits.toml"
ERROR_LINE = re.compile(r"(?im)^\s*error\b|timestep too small|simulation interrupted|"
                        r"run simulation\(s\) aborted|fatal error")


class BenchError(Exception):
    """A step of the model bench that failed."""


# DECKS

def inline(path, root):
    """Lines of a deck with its benches/*.inc includes written in, cells dropped (the
    netlist brings them) and $ROOT made absolute."""
    lines = []
    with open(os.path.join(root, path)) as f:
        for line in f:
            line = line.rstrip("\n").replace("$ROOT", root)
            m = re.match(r"(?i)^\s*\.include\s+(\S+)", line)
            if m and m.group(1).startswith("cells/"):
                continue
            if m and m.group(1).startswith("benches/"):
                lines += inline(m.group(1), root)
                continue
            lines.append(line)
    return lines


def probes_for(netlist):
    """How a probe into the core is spelled: x.xbp.n in the schematic, x.xbp_n once the
    core comes extracted and flat."""
    with open(netlist) as f:
        text = f.read()
    core = re.search(r"(?ims)^\.subckt\s+bpi_core\b.*?^\.ends", text)
    if not core:
        raise BenchError(f"{netlist}: no bpi_core")
    return "flat" if re.search(r"(?m)\bxbp_\w+", core.group(0)) else "nested"


def write_deck(source, folder, header, netlist, style, root):
    lines = inline(source, root)
    deck = [lines[0], f".include {header}", f".include {netlist}"] + lines[1:]
    text = "\n".join(deck) + "\n"
    if style == "flat":
        text = re.sub(r"\b(xcore\w*)\.(xbp|xota)\.", r"\1.\2_", text)
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, "run.sp")
    with open(path, "w") as f:
        f.write(text)
    return path


def simulate(name, source, env, root):
    folder = os.path.join(env["dir"], name)
    deck = write_deck(source, folder, env["header"], env["netlist"], env["style"], root)
    with open(os.path.join(folder, "run.log"), "w") as log:
        done = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=log,
                              stderr=subprocess.STDOUT)
    with open(os.path.join(folder, "run.log")) as f:
        text = f.read()
    bad = ERROR_LINE.search(text)
    if done.returncode != 0 or bad:
        why = bad.group(0).strip() if bad else f"exit {done.returncode}"
        raise BenchError(f"{name}: ngspice failed ({why}); see {folder}/run.log")
    return folder


# PARAMETERS

def window_fit(folder, vdd):
    """Gm_eff and tau from a constant Vid over one window: Vod = V_a + (2 Gm Vid tau / C)
    (1 - exp(-(t - t_a)/tau)) fitted from 3 to 28 ns after inh opens."""
    t, c0p, c0m, inh = read_columns(os.path.join(folder, "gm_meas.txt"),
                                    ["v(xcore.xbp.c0p)", "v(xcore.xbp.c0m)", "v(xcore.xbp.inh_g)"])
    vid = float(log_matches(folder, r"^gm_vid ([-+0-9.eE]+)$", 1)[0])
    t_open = crossing(t, inh, vdd / 2, "fall")
    t = np.asarray(t)
    vod = np.asarray(c0p) - np.asarray(c0m)
    pick = (t >= t_open + 3e-9) & (t <= t_open + 28e-9)
    if pick.sum() < 10:
        raise BenchError("gm: too few points in the fitting window")
    s = t[pick] - t_open
    v = vod[pick]

    def ramp(s, v_a, slope, tau):
        return v_a + slope * tau * -np.expm1(-s / tau)

    start = [v[0], (v[-1] - v[0]) / (s[-1] - s[0]), 1e-6]
    try:
        (v_a, slope, tau), _ = curve_fit(ramp, s, v, p0=start, bounds=([-1, -1e9, 10e-9], [1, 1e9, TAU_MAX]))
    except (RuntimeError, ValueError) as err:
        raise BenchError(f"gm: the window fit did not converge ({err})") from None
    return {"gm_eff_s": C_DRAWN / 2 * slope / vid, "tau_s": float(tau)}


def pulse_error(folder, vdd):
    """Signed compression of the 150 mV pulse against 15 x the 10 mV one."""
    figures = measure.pulse_figures(*measure.pulse_readings(folder, vdd))
    return 1 - figures["v150_mv"] / (15 * figures["v10_mv"])


def offset_limit_mv(path):
    """The limit of the offset row (its max) in the locked limits."""
    try:
        with open(path, "rb") as f:
            rows = tomllib.load(f).get("spec", [])
    except OSError as err:
        raise BenchError(f"cannot read {path}: {err.strerror}") from None
    except tomllib.TOMLDecodeError as err:
        raise BenchError(f"{path}: {err}") from None
    found = [row.get("max") for row in rows if row.get("name") == "offset"]
    if len(found) != 1 or isinstance(found[0], bool) or not isinstance(found[0], (int, float)) or found[0] <= 0:
        raise BenchError(f"{path}: no row offset with a positive max")
    return float(found[0])


def offset_terms(folder):
    """Zero-input V0d and V1d, and X = V0d - V1d at the decision's flip."""
    parts = log_matches(folder, r"^offset_zero_parts ([-+0-9.eE]+) ([-+0-9.eE]+)$", 1)[0]
    figures = measure.offset_figures(*measure.offset_readings(folder))
    return {"zero0_v": float(parts[0]), "zero1_v": float(parts[1]), "x_v": figures["flip_mv"] / 1e3}


def noise_terms(folder, attenuation):
    """The noise estimate's inputs from the three .noise runs."""
    freq, inoise = read_columns(os.path.join(folder, "noise_core.txt"), ["inoise_spectrum"])
    inh = float(log_matches(folder, r"^noise_inh_total ([-+0-9.eE]+)$", 1)[0])
    gain = float(log_matches(folder, r"^noise_cmp_gain ([-+0-9.eE]+)$", 1)[0])
    cmp_total = float(log_matches(folder, r"^noise_cmp_total ([-+0-9.eE]+)$", 1)[0])
    if gain < 2:
        raise BenchError(f"noise: the preamp's gain is {gain:g}")
    # Above 1 GHz the input-referred density only mirrors the core's own roll-off, which the
    # window transfer does not have, so the estimate stops there.
    band = [(f, x * x) for f, x in zip(freq, inoise) if f <= 1e9]
    if len(band) < 10:
        raise BenchError("noise: too few points below 1 GHz")
    return {"ota_input_psd": {"freq_hz": [f for f, _ in band], "v2_per_hz": [s for _, s in band]},
            "switch_ktc_v2": inh * inh,
            "comparator_v2": (cmp_total / gain / attenuation) ** 2}


# TRANSISTOR DECODE

def decode_record(folder, vdd, root):
    """Window edges and the pairs' readings of each symbol, the input wave, and the
    redistribution's attenuation (Vcin against (V1d - V0d)/2, median over the bits)."""
    t, inh, int0, int1 = read_columns(os.path.join(folder, "decode_meas.txt"),
                                      ["v(xcore.xbp.inh_g)", "v(xcore.xbp.int0_g)", "v(xcore.xbp.int1_g)"])
    names = ["v(inp)-v(inn)", "v(xcore.xbp.c0p)-v(xcore.xbp.c0m)", "v(xcore.xbp.c1p)-v(xcore.xbp.c1m)",
             "v(cinp)-v(cinm)"]
    tw, vid, v0d, v1d, vcin = read_columns(os.path.join(folder, "decode_waves.txt"), names)
    p = read_params(os.path.join(root, "build", "stim", "decode_bits.inc"), ["t0", "nbits", "sent_word"])
    word, n, t0 = int(p["sent_word"]), int(p["nbits"]), p["t0"]
    symbols, ratios = [], []
    for k in range(n):
        start = t0 + k * 2 * HALF_FRAME
        open0 = crossing(t, inh, vdd / 2, "fall", after=start)
        close0 = crossing(t, int0, vdd / 2, "fall", after=open0)
        open1 = crossing(t, inh, vdd / 2, "fall", after=start + HALF_FRAME)
        close1 = crossing(t, int1, vdd / 2, "fall", after=open1)
        for a, b in ((open0, close0), (open1, close1)):
            if not 0.9 * WINDOW < b - a < 1.1 * WINDOW:
                raise BenchError(f"decode: bit {k} has a {(b - a) * 1e9:.2f} ns window")
        r0 = value_at(tw, v0d, close0 + HOLD_READ)
        r1 = value_at(tw, v1d, close1 + HOLD_READ)
        symbols.append({"sent": (word >> k) & 1, "t_open0": open0, "t_close0": close0,
                        "t_open1": open1, "t_close1": close1, "v0d": r0, "v1d": r1})
        ratios.append(value_at(tw, vcin, start + 170e-9) / ((r1 - r0) / 2))
    return symbols, (np.asarray(tw), np.asarray(vid)), float(np.median(ratios))


# MAIN

def environment():
    env = {}
    for key in ("header", "netlist", "dir", "corner", "vdd", "temp"):
        value = os.environ.get(f"SIGNOFF_{key.upper()}")
        if not value:
            raise BenchError(f"$SIGNOFF_{key.upper()} is not set: run as signoff's command bench")
        env[key] = value
    env["style"] = probes_for(env["netlist"])
    return env


def run(root):
    env = environment()
    vdd = float(env["vdd"])
    limit = offset_limit_mv(os.path.join(root, LIMITS))

    # The decode, the longest run, goes beside the block runs: the model benches are the
    # last that signoff starts, so they would otherwise end the whole run alone.
    with ThreadPoolExecutor(max_workers=1) as pool:
        decoding = pool.submit(simulate, "decode", "benches/decode.sp", env, root)
        gm = simulate("gm", "benches/gm.sp", env, root)
        pulse = simulate("pulse", "benches/pulse.sp", env, root)
        offset = simulate("offset", "benches/offset.sp", env, root)
        noise = simulate("noise", "benches/model_noise.sp", env, root)
        decode = decoding.result()

    symbols, (tw, vid), attenuation = decode_record(decode, vdd, root)
    params = {"corner": env["corner"],
              "netlist": "extracted core" if env["style"] == "flat" else "schematic",
              "c_f": C_DRAWN, "window_s": WINDOW, "half_frame_s": HALF_FRAME,
              "temp_c": float(env["temp"])}
    params.update(window_fit(gm, vdd))
    params["pulse_error_150"] = pulse_error(pulse, vdd)
    params.update(offset_terms(offset))
    params["noise"] = noise_terms(noise, attenuation)

    folder = env["dir"]
    with open(os.path.join(folder, "params.json"), "w") as f:
        json.dump(params, f, indent=1)
    with open(os.path.join(folder, "record.json"), "w") as f:
        json.dump({"symbols": symbols}, f, indent=1)
    np.savetxt(os.path.join(folder, "wave.txt"), np.column_stack([tw, vid]), header="time vid", comments="")

    print(f"model_gm_us = {params['gm_eff_s'] * 1e6:.6g}")
    print(f"model_tau_ns = {params['tau_s'] * 1e9:.6g}")
    print(f"model_pulse_err_pct = {params['pulse_error_150'] * 100:.6g}")
    print(f"model_x_mv = {params['x_v'] * 1e3:.6g}")
    print(f"model_zero_diff_mv = {(params['zero0_v'] - params['zero1_v']) * 1e3:.6g}")
    print(f"redistribution_att = {attenuation:.6g}")
    sys.stdout.flush()
    files = {k: os.path.join(folder, v) for k, v in
             (("params", "params.json"), ("record", "record.json"), ("wave", "wave.txt"), ("curve", "ber.csv"),
              ("limit", "ber_limit.csv"))}
    if model_cli.main(["agree", "--params", files["params"], "--record", files["record"],
                       "--wave", files["wave"]]) != 0:
        raise BenchError("the model's agreement run failed")
    sys.stdout.flush()
    # the same part with its decision offset at the offset row's limit
    if model_cli.main(["ber", "--params", files["params"], "--out", files["curve"],
                       "--offset-limit-mv", f"{limit:g}", "--out-limit", files["limit"]]) != 0:
        raise BenchError("the model's BER run failed")


def main():
    root = os.getcwd()
    try:
        run(root)
    except (BenchError, MeasureError, ModelError, OSError) as err:
        print(f"model bench: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
