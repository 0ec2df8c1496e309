import json
import math
from dataclasses import dataclass

import numpy as np


class ModelError(Exception):
    """An input the model cannot use."""


@dataclass(frozen=True)
class Noise:
    ota_freq_hz: np.ndarray
    ota_v2_per_hz: np.ndarray
    switch_ktc_v2: float
    comparator_v2: float


@dataclass(frozen=True)
class Params:
    corner: str
    netlist: str
    gm_eff_s: float
    c_f: float
    tau_s: float
    pulse_error_150: float
    zero0_v: float
    zero1_v: float
    x_v: float
    window_s: float
    half_frame_s: float
    temp_c: float
    noise: Noise


# CHECKS

def _take(table, key, where):
    if not isinstance(table, dict):
        raise ModelError(f"{where}: expected an object, found {type(table).__name__}")
    if key not in table:
        raise ModelError(f"{where}: missing key {key!r}")
    return table[key]


def _string(table, key, where):
    value = _take(table, key, where)
    if not isinstance(value, str) or not value:
        raise ModelError(f"{where}: {key} must be a non-empty string")
    return value


def _number(table, key, where, positive=False, non_negative=False):
    value = _take(table, key, where)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ModelError(f"{where}: {key} must be a number, found {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ModelError(f"{where}: {key} is not finite")
    if positive and value <= 0:
        raise ModelError(f"{where}: {key} must be positive, found {value!r}")
    if non_negative and value < 0:
        raise ModelError(f"{where}: {key} must not be negative, found {value!r}")
    return value


def _array(table, key, where):
    value = _take(table, key, where)
    if not isinstance(value, list) or len(value) < 2:
        raise ModelError(f"{where}: {key} must be a list of at least 2 numbers")
    if any(isinstance(x, bool) or not isinstance(x, (int, float)) for x in value):
        raise ModelError(f"{where}: {key} holds a value that is not a number")
    array = np.array(value, dtype=float)
    if not np.all(np.isfinite(array)):
        raise ModelError(f"{where}: {key} holds a value that is not finite")
    return array


# PARAMETERS

def noise_from_dict(table, where):
    where = f"{where}: noise"
    psd = _take(table, "ota_input_psd", where)
    psd_where = f"{where}.ota_input_psd"
    freq = _array(psd, "freq_hz", psd_where)
    density = _array(psd, "v2_per_hz", psd_where)
    if len(freq) != len(density):
        raise ModelError(f"{psd_where}: {len(freq)} frequencies but {len(density)} densities")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise ModelError(f"{psd_where}: freq_hz must be positive and strictly ascending")
    if np.any(density <= 0):
        raise ModelError(f"{psd_where}: v2_per_hz must be positive")
    return Noise(ota_freq_hz=freq, ota_v2_per_hz=density,
                 switch_ktc_v2=_number(table, "switch_ktc_v2", where, non_negative=True),
                 comparator_v2=_number(table, "comparator_v2", where, non_negative=True))


def from_dict(table, where="parameters"):
    if not isinstance(table, dict):
        raise ModelError(f"{where}: expected a JSON object")
    params = Params(
        corner=_string(table, "corner", where),
        netlist=_string(table, "netlist", where),
        gm_eff_s=_number(table, "gm_eff_s", where, positive=True),
        c_f=_number(table, "c_f", where, positive=True),
        tau_s=_number(table, "tau_s", where, positive=True),
        pulse_error_150=_number(table, "pulse_error_150", where),
        zero0_v=_number(table, "zero0_v", where),
        zero1_v=_number(table, "zero1_v", where),
        x_v=_number(table, "x_v", where),
        window_s=_number(table, "window_s", where, positive=True),
        half_frame_s=_number(table, "half_frame_s", where, positive=True),
        temp_c=_number(table, "temp_c", where),
        noise=noise_from_dict(_take(table, "noise", where), where))
    if params.window_s > params.half_frame_s:
        raise ModelError(f"{where}: window_s {params.window_s!r} is longer than half_frame_s")
    if not -1 < params.pulse_error_150 < 1:
        raise ModelError(f"{where}: pulse_error_150 {params.pulse_error_150!r} is outside -1 to 1")
    return params


def read_json(path):
    try:
        with open(path) as f:
            return json.load(f)
    except OSError as err:
        raise ModelError(f"cannot read {path}: {err.strerror}") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as err:
        raise ModelError(f"{path}: not JSON ({err})") from None


def load(path):
    return from_dict(read_json(path), where=str(path))
