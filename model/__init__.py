"""Behavioural model of the sawgrass-ppm demodulator."""
from .params import ModelError, Params, load

__all__ = ["ModelError", "Params", "load"]
