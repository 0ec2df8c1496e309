"""Bit error rate of the 2-PPM demodulator against the ideal energy detector.

The ideal detector compares the energies of the two windows, each P = 2 fMAX T squared Nyquist
samples, normalised to the noise variance: chi-squared with P degrees of freedom without the
pulse, non-central with lambda = 2 Eb/N0 with it. Pe = Pr{chi2_P > ncx2_P(lambda)}.
"""
import dataclasses
import functools
import math

import numpy as np
from scipy import integrate, optimize, stats

from .integrator import compress, compression_coefficient, demod_voltage
from .noise import circuit_noise
from .params import ModelError

F_MAX_HZ = 4.9e9
PULSE_S = 2e-9
PULSE_START_S = 3e-9
PEAK_V = 0.05
TARGET_BER = 1e-3
SWEEP_DB = np.arange(-1.0, 4.01, 0.5)
LIMIT_SWEEP_DB = np.arange(0.0, 7.01, 0.5)     # a part at the offset limit loses a few dB
CHUNK_BITS = 10_000


# IDEAL ENERGY DETECTOR

def degrees_of_freedom(window_s):
    return int(round(2 * F_MAX_HZ * window_s))


def ideal_error_probability(ebn0_db, dof):
    noncentrality = 2 * 10 ** (ebn0_db / 10)
    mean = dof + noncentrality
    spread = math.sqrt(2 * (dof + 2 * noncentrality))
    low, high = max(0.0, mean - 40 * spread), mean + 40 * spread

    def integrand(x):
        return stats.ncx2.pdf(x, dof, noncentrality) * stats.chi2.sf(x, dof)

    value, _ = integrate.quad(integrand, low, high, points=[dof, mean], limit=400,
                              epsabs=0, epsrel=1e-10)
    return value


@functools.lru_cache(maxsize=None)
def ideal_ebn0_db(dof, target=TARGET_BER):
    def excess(ebn0_db):
        return ideal_error_probability(ebn0_db, dof) - target

    return optimize.brentq(excess, -10.0, 40.0, xtol=1e-6)


# MODEL BY MONTE CARLO

def sample_times(dof):
    return np.arange(dof) / (2 * F_MAX_HZ)


def pulse_samples(times, amplitude=1.0):
    inside = (times >= PULSE_START_S) & (times < PULSE_START_S + PULSE_S)
    return np.where(inside, amplitude * np.sin(np.pi * (times - PULSE_START_S) / PULSE_S), 0.0)


def model_error_rates(params, ebn0_db, bits, seed, circuit_sigma_v=None):
    dof = degrees_of_freedom(params.window_s)
    times = sample_times(dof)
    amplitude = 1.0
    signal = pulse_samples(times, amplitude)
    squarer_gain = PEAK_V / amplitude ** 2
    step = 1 / (2 * F_MAX_HZ)
    kc = compression_coefficient(params.pulse_error_150)
    weight = 2 * params.gm_eff_s / params.c_f * np.exp(-(dof * step - times) / params.tau_s) * step

    # Single precision halves the run time; its rounding on V_kd is under 1 uV, far below the noise.
    signal32 = signal.astype(np.float32)
    weight32 = weight.astype(np.float32)
    zeros = np.array([params.zero0_v, params.zero1_v])
    if circuit_sigma_v is None:
        circuit_sigma_v = circuit_noise(params)["sigma_v"]
    rng = np.random.default_rng(seed)

    rates = []
    for point in np.atleast_1d(ebn0_db):
        # Eb/N0 = sum s_i^2 / (2 sigma_n^2), with Eb = sum s_i^2 / fs and N0 = 2 sigma_n^2 / fs
        sigma_n = math.sqrt(np.sum(signal ** 2) / (2 * 10 ** (point / 10)))
        errors = 0
        for start in range(0, bits, CHUNK_BITS):
            count = min(CHUNK_BITS, bits - start)
            sent = rng.integers(0, 2, count)
            received = np.float32(sigma_n) * rng.standard_normal((count, 2, dof), dtype=np.float32)
            received[np.arange(count), sent, :] += signal32
            vid = np.float32(squarer_gain) * received ** 2
            vkd = (compress(vid, np.float32(kc)) @ weight32).astype(float) + zeros
            v_demod = demod_voltage(vkd[:, 0], vkd[:, 1], params.x_v)
            v_demod += circuit_sigma_v * rng.standard_normal(count)
            errors += int(np.count_nonzero((v_demod > 0) != (sent == 1)))
        rates.append(errors / bits)
    return np.array(rates)


# LOSS AT THE TARGET

def crossing_db(ebn0_db, ber, bits, target=TARGET_BER):
    below = np.flatnonzero(ber <= target)
    if len(below) == 0 or below[0] == 0:
        raise ModelError(f"the model's BER does not cross {target:g} between "
                         f"{ebn0_db[0]:.2f} and {ebn0_db[-1]:.2f} dB")
    upper = below[0]
    lower = upper - 1
    if ber[upper] == 0:
        raise ModelError(f"no errors in {bits} bits at {ebn0_db[upper]:.2f} dB, next to the crossing: "
                         "more bits are needed")
    y0, y1 = math.log10(ber[lower]), math.log10(ber[upper])
    fraction = (math.log10(target) - y0) / (y1 - y0)
    return ebn0_db[lower] + fraction * (ebn0_db[upper] - ebn0_db[lower])


def ber_loss(params, bits=100_000, seed=1, offsets_db=SWEEP_DB, circuit_sigma_v=None):
    if bits < 1:
        raise ModelError(f"bits must be positive, found {bits}")
    dof = degrees_of_freedom(params.window_s)
    ideal_db = ideal_ebn0_db(dof)
    grid = ideal_db + np.asarray(offsets_db, dtype=float)
    model_ber = model_error_rates(params, grid, bits, seed, circuit_sigma_v)
    model_db = crossing_db(grid, model_ber, bits)
    return {"dof": dof, "ebn0_ideal_db": ideal_db, "ebn0_model_db": model_db,
            "ber_loss_db": model_db - ideal_db, "ebn0_db": grid, "ber_model": model_ber,
            "ber_ideal": np.array([ideal_error_probability(x, dof) for x in grid])}


# A PART AT THE OFFSET LIMIT

def at_offset(params, offset_v):
    """The same part with its decision offset, X less the zero-input V0d - V1d (the offset
    row's figure), set to offset_v. The loss is even in the offset's sign, since the two
    symbols only swap roles."""
    return dataclasses.replace(params, x_v=params.zero0_v - params.zero1_v + offset_v)
