"""Known answers and bad inputs for the demo's readers (scripts/demo.py)."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import demo  # noqa: E402

LOG = """noise line
bit 0 sent 1 decided 1
bit 1 sent 0 decided 1
correct = 1
power_mw = 0.795
"""


def test_decisions_in_order():
    bits, figures = demo.read_decisions(LOG)
    assert bits == [(1, "1"), (0, "1")]      # sent, decided: not swapped
    assert figures["correct"] == 1 and figures["power_mw"] == pytest.approx(0.795)


def test_decisions_missing_bit_fails():
    with pytest.raises(ValueError):
        demo.read_decisions("bit 1 sent 1 decided 1\ncorrect = 1\n")
    with pytest.raises(ValueError):
        demo.read_decisions("bit 0 sent 1 decided 1\n")          # no correct figure
    with pytest.raises(ValueError):
        demo.read_decisions("")


def test_waves_columns_and_garbled():
    head, cols = demo.read_waves("time a b\n0 1 2\n1e-9 3 4\n")
    assert head == ["time", "a", "b"] and cols[2] == [2.0, 4.0]
    with pytest.raises(ValueError):
        demo.read_waves("time a\n0 x\n")
    with pytest.raises(ValueError):
        demo.read_waves("time a\n0 1 2\n")
    with pytest.raises(ValueError):
        demo.read_waves("time a\n")
