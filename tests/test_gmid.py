"""Known answers and bad input for the gm/ID table arithmetic (gmid/sweep.py)."""
import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "gmid"))
import sweep  # noqa: E402


def test_table_known_point():
    head = ["v-sweep", "gm0", "gds0", "cgg0", "id0"]
    # gm = 1 mS at 50 uA: gm/ID = 20; gm/gds = 1e-3/1e-5 = 100; fT = 1e-3/(2 pi 10 fF)
    rows = [[0.6, 1e-3, 1e-5, 10e-15, 50e-6]]
    (length, vgs, idw, gmid, gain, ft), = sweep.table(head, rows, [0.5])
    assert (length, vgs) == (0.5, 0.6)
    assert idw == pytest.approx(50e-6 / sweep.W_UM)
    assert gmid == pytest.approx(20.0)
    assert gain == pytest.approx(100.0)
    assert ft == pytest.approx(1e-3 / (2 * math.pi * 10e-15) / 1e9)


def test_table_pmos_signs_and_dead_points():
    head = ["v-sweep", "gm0", "gds0", "cgg0", "id0"]
    # a PMOS gives a negative drain current; an off device (no current) is left out
    rows = [[0.7, 2e-4, 4e-6, 5e-15, -1e-5], [0.0, 0.0, 1e-9, 5e-15, 0.0]]
    out = sweep.table(head, rows, [1.0])
    assert len(out) == 1 and out[0][3] == pytest.approx(20.0)


def test_read_wrdata_empty_fails(tmp_path):
    path = tmp_path / "raw.txt"
    path.write_text("v-sweep gm0\n")
    with pytest.raises(RuntimeError):
        sweep.read_wrdata(str(path))
    path.write_text("v-sweep gm0\n0.1 x\n")
    with pytest.raises(ValueError):
        sweep.read_wrdata(str(path))
