"""Circuit noise of V_demod, an estimate from .noise runs.

H(f) = (2 Gm_eff / C) W(f) (1 - exp(-j 2 pi f Th)) / 2
W(f) = integral_0^T exp(-(T - t) / tau) exp(-j 2 pi f t) dt = (exp(-j 2 pi f T) - exp(-T / tau)) / (1 / tau - j 2 pi f)
sigma_ota^2 = integral S_v(f) |H(f)|^2 df, sigma_sw^2 = 2 switch_ktc_v2 / 4
"""
import math

import numpy as np

from .integrator import trapezoid

POINTS_PER_DECADE = 400
POINTS_PER_RIPPLE = 40
BLOCK = 1_000_000


# TRANSFER

def _expm1(z):
    return np.expm1(z.real) * np.cos(z.imag) - 2 * np.sin(z.imag / 2) ** 2 + 1j * np.exp(z.real) * np.sin(z.imag)


def window_transfer(freq, window_s, tau_s):
    # exp(-T/tau) expm1(z T) / z with z = 1/tau - j 2 pi f, which stays exact as tau grows
    z = 1 / tau_s - 2j * np.pi * np.asarray(freq, dtype=float)
    return math.exp(-window_s / tau_s) * _expm1(z * window_s) / z


def ota_transfer_squared(params, freq):
    w = window_transfer(freq, params.window_s, params.tau_s)
    difference = np.sin(np.pi * np.asarray(freq) * params.half_frame_s) ** 2
    return (2 * params.gm_eff_s / params.c_f) ** 2 * np.abs(w) ** 2 * difference


# VARIANCES

def input_density(noise, freq):
    return np.exp(np.interp(np.log(freq), np.log(noise.ota_freq_hz), np.log(noise.ota_v2_per_hz)))


def ota_variance(params):
    noise = params.noise
    low, high = noise.ota_freq_hz[0], noise.ota_freq_hz[-1]

    def integrand(freq):
        return input_density(noise, freq) * ota_transfer_squared(params, freq)

    # Log steps resolve the flicker region, linear steps resolve the ripple of |H|^2 above it.
    step = 1 / (POINTS_PER_RIPPLE * (params.window_s + params.half_frame_s))
    log_step = math.log(10) / POINTS_PER_DECADE
    crossover = min(max(step / log_step, low), high)
    total = 0.0
    if crossover > low:
        freq = np.geomspace(low, crossover, int(math.ceil(math.log10(crossover / low) * POINTS_PER_DECADE)) + 2)
        total += trapezoid(integrand(freq), freq)
    count = int(math.ceil((high - crossover) / step))
    for start in range(0, count, BLOCK):
        freq = np.minimum(crossover + np.arange(start, min(start + BLOCK, count) + 1) * step, high)
        total += trapezoid(integrand(freq), freq)
    return total


def switch_variance(params):
    return 2 * params.noise.switch_ktc_v2 / 4


def circuit_noise(params):
    parts = {"ota_v2": ota_variance(params), "switch_v2": switch_variance(params),
             "comparator_v2": params.noise.comparator_v2}
    parts["total_v2"] = parts["ota_v2"] + parts["switch_v2"] + parts["comparator_v2"]
    parts["sigma_v"] = math.sqrt(parts["total_v2"])
    return parts
