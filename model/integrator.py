"""Gm-C window integrator and demodulation voltage.

V_kd = (2 Gm_eff / C) * integral g(vid(t)) exp(-(t_close - t) / tau) dt + zero_k over the window
g(v) = v (1 - kc v^2)
V_demod = (V1d - V0d) / 2 + X / 2, and the bit is 1 when V_demod > 0
"""
import math

import numpy as np

from .params import ModelError, read_json

COMPRESSION_PEAK_V = 0.15
SIN6_OVER_SIN2 = 0.625


# COMPRESSION

def compression_coefficient(pulse_error_150):
    # Vp sin^2 through g loses kc Vp^2 (int sin^6 / int sin^2) = kc Vp^2 5/8 of its integral
    return pulse_error_150 / (SIN6_OVER_SIN2 * COMPRESSION_PEAK_V ** 2)


def compress(vid, kc):
    return vid * (1 - kc * vid * vid)


# WINDOW INTEGRAL

def trapezoid(y, t):
    return float(np.sum((y[1:] + y[:-1]) * np.diff(t)) / 2)


def window_samples(time, vid, t_open, t_close):
    if not t_close > t_open:
        raise ModelError(f"window closes at {t_close!r} s, not after it opens at {t_open!r} s")
    if t_open < time[0] or t_close > time[-1]:
        raise ModelError(f"window {t_open!r} to {t_close!r} s is outside the waveform "
                         f"({time[0]!r} to {time[-1]!r} s)")
    inside = (time > t_open) & (time < t_close)
    t = np.concatenate(([t_open], time[inside], [t_close]))
    v = np.concatenate(([np.interp(t_open, time, vid)], vid[inside], [np.interp(t_close, time, vid)]))
    return t, v


def window_voltage(params, time, vid, t_open, t_close, zero):
    t, v = window_samples(np.asarray(time, dtype=float), np.asarray(vid, dtype=float), t_open, t_close)
    kc = compression_coefficient(params.pulse_error_150)
    leakage = np.exp(-(t_close - t) / params.tau_s)
    return 2 * params.gm_eff_s / params.c_f * trapezoid(compress(v, kc) * leakage, t) + zero


def demod_voltage(v0d, v1d, x_v):
    return (v1d - v0d) / 2 + x_v / 2


def decide(v_demod):
    return (np.asarray(v_demod) > 0).astype(int)


# AGREEMENT WITH THE TRANSISTORS

def read_wave(path):
    try:
        with open(path) as f:
            lines = f.read().splitlines()
    except OSError as err:
        raise ModelError(f"cannot read {path}: {err.strerror}") from None
    rows = []
    first = True
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            continue
        if first and not _is_number(fields[0]):
            first = False
            continue
        first = False
        if len(fields) != 2:
            raise ModelError(f"{path}:{number}: {len(fields)} values, expected time and vid")
        try:
            row = [float(x) for x in fields]
        except ValueError:
            raise ModelError(f"{path}:{number}: unparsed line") from None
        if not all(math.isfinite(x) for x in row):
            raise ModelError(f"{path}:{number}: value not finite")
        rows.append(row)
    if len(rows) < 2:
        raise ModelError(f"{path}: fewer than 2 samples")
    time, vid = np.array(rows).T
    if np.any(np.diff(time) < 0):
        raise ModelError(f"{path}: time goes backwards")
    if not time[-1] > time[0]:
        raise ModelError(f"{path}: zero time span")
    return time, vid


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


SYMBOL_TIMES = ("t_open0", "t_close0", "t_open1", "t_close1")


def read_record(path):
    record = read_json(path)
    if not isinstance(record, dict) or not isinstance(record.get("symbols"), list):
        raise ModelError(f"{path}: expected an object with a list 'symbols'")
    if not record["symbols"]:
        raise ModelError(f"{path}: no symbols")
    symbols = []
    for index, entry in enumerate(record["symbols"], start=1):
        where = f"{path}: symbol {index}"
        if not isinstance(entry, dict):
            raise ModelError(f"{where}: expected an object")
        symbol = {}
        for key in SYMBOL_TIMES + ("v0d", "v1d"):
            if key not in entry:
                raise ModelError(f"{where}: missing key {key!r}")
            value = entry[key]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ModelError(f"{where}: {key} must be a finite number, found {value!r}")
            symbol[key] = float(value)
        sent = entry.get("sent")
        if isinstance(sent, bool) or sent not in (0, 1):
            raise ModelError(f"{where}: sent must be 0 or 1, found {sent!r}")
        symbol["sent"] = int(sent)
        symbols.append(symbol)
    return symbols


def agreement(params, symbols, time, vid):
    rows = []
    for symbol in symbols:
        v0d = window_voltage(params, time, vid, symbol["t_open0"], symbol["t_close0"], params.zero0_v)
        v1d = window_voltage(params, time, vid, symbol["t_open1"], symbol["t_close1"], params.zero1_v)
        model = demod_voltage(v0d, v1d, params.x_v)
        transistors = demod_voltage(symbol["v0d"], symbol["v1d"], params.x_v)
        if transistors == 0:
            raise ModelError(f"symbol at {symbol['t_open0']!r} s: the transistors' V_demod is zero, "
                             "so the relative error is undefined")
        rows.append({"sent": symbol["sent"], "model_v": model, "transistors_v": transistors,
                     "error_pct": abs(model - transistors) / abs(transistors) * 100})
    return rows, max(row["error_pct"] for row in rows)
