"""Known answers for the stimulus generator (stim/gen.py)."""
import math
import os
import re
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "stim"))
import gen  # noqa: E402

# PRBS7 (x^7 + x^6 + 1) from the all-ones seed, typed in from the sequence's
# definition: seven ones, then b[n] = b[n-6] xor b[n-7].
PRBS7_FIRST_28 = "1111111000000100000110000101"


# The decode seed 0x0B, worked by hand: the seed's bits oldest first (0001011), then
# b[n] = b[n-6] xor b[n-7].
DECODE_FIRST_16 = "0001011001110101"


def test_decode_pattern_transitions():
    bits = gen.prbs7(16, gen.DECODE_SEED)
    assert "".join(map(str, bits)) == DECODE_FIRST_16
    pairs = ["".join(map(str, pair)) for pair in zip(bits, bits[1:])]
    assert all(pairs.count(kind) >= 2 for kind in ("00", "01", "10", "11"))


def test_prbs7_known_prefix():
    assert "".join(map(str, gen.prbs7(28))) == PRBS7_FIRST_28


def test_prbs7_period_and_balance():
    seq = gen.prbs7(254)
    assert seq[:127] == seq[127:]
    assert sum(seq[:127]) == 64          # 2^(n-1) ones in a maximal-length period


def test_prbs7_bad_seed_fails():
    with pytest.raises(ValueError):
        gen.prbs7(4, seed=0)
    with pytest.raises(ValueError):
        gen.prbs7(4, seed=128)


def test_pulse_shape_area_and_centre():
    pts = gen.sin2_pulse(14e-9, 50.0)
    t = [p[0] for p in pts]
    v = [p[1] for p in pts]
    assert len(pts) == 21
    assert t[0] == pytest.approx(13e-9) and t[-1] == pytest.approx(15e-9)
    assert max(v) == pytest.approx(50.0) and v[10] == pytest.approx(50.0)
    assert v[0] == 0 and v[-1] == 0
    area = sum((t[k + 1] - t[k]) * (v[k] + v[k + 1]) / 2 for k in range(20))
    assert area == pytest.approx(50.0 * 1e-9, rel=1e-3)   # peak x 1 ns: 50 mV ns


def test_pulse_centres_follow_symbols():
    # '0' in half-frame 0, '1' in half-frame 1; window opens 10 ns in, pulse 4 ns later
    assert gen.pulse_centres([0, 1], t0=0) == pytest.approx([14e-9, 200e-9 + 114e-9])
    assert gen.pulse_centres([1, 0], t0=400e-9) == pytest.approx([514e-9, 614e-9])


def test_pulses_out_of_order_fail():
    a, b = gen.sin2_pulse(20e-9, 1), gen.sin2_pulse(10e-9, 1)
    with pytest.raises(ValueError):
        gen.pwl_points([a, b], 100e-9)


def _pwl(text, name):
    line = next(l for l in text.splitlines() if l.startswith(name + " "))
    nums = re.findall(r"([-0-9.e+]+)n ([-0-9.e+]+)", line)
    return [(float(t) * 1e-9, float(v)) for t, v in nums]


def test_written_files_signs_and_levels(tmp_path):
    files = gen.write_all(str(tmp_path))
    sq = files["decode_sq.inc"]
    p, n = _pwl(sq, "Vsq_p"), _pwl(sq, "Vsq_n")
    assert max(v for _, v in p) == pytest.approx(0.025)     # +vd/2 on the p side, volts
    assert min(v for _, v in n) == pytest.approx(-0.025)    # -vd/2 on the n side
    # the first symbol is '0': its pulse peaks 14 ns after T0, not 114 ns
    first_peak = min(t for t, v in p if v == pytest.approx(0.025))
    assert first_peak == pytest.approx(gen.T0 + 14e-9)
    word = int(re.search(r"sent_word = (\d+)", files["decode_bits.inc"]).group(1))
    assert "".join(str((word >> k) & 1) for k in range(16)) == DECODE_FIRST_16
    assert {"pulse_p150.inc", "pulse_n150.inc", "pulse_p10.inc", "pulse_n10.inc"} <= set(files)
    neg = _pwl(files["pulse_n150.inc"], "Vsqn150_p")
    assert min(v for _, v in neg) == pytest.approx(-0.075)   # n pulse: inp goes low


def test_window_phase_order():
    w = gen.WIN
    # make-before-break at the start, break-before-make at the end (R1)
    assert w["dump_off"] < w["int_on"] < w["inh_off"] < w["int_off"] < w["inh_on"]
    assert w["int_off"] - w["inh_off"] == pytest.approx(30e-9)
    # asleep before the window, awake WAKE before it opens, asleep again when it closes
    assert w["pwr_off"] < w["pwr_on"] == pytest.approx(w["inh_off"] - 10e-9)
    assert w["pwr_on"] - w["pwr_off"] >= 60e-9


def test_bit_phases_one_window_path():
    b = gen.BIT_EDGES
    integ, hsel, inh, pwr = b["int"][1], b["hsel"][1], b["inh"][1], b["pwr"][1]
    assert integ == [5, 40, 105, 140]
    # hsel changes only while int is low
    for t in hsel:
        assert not any(on <= t <= off for on, off in zip(integ[::2], integ[1::2]))
    # each window: inh opens 5 ns after int closes the pair on, and int opens before inh closes
    assert [inh[0] - integ[0], inh[2] - integ[2]] == [5, 5]
    assert inh[1] > integ[1] and inh[3] > integ[3]
    # both windows wake 10 ns before they open after 60 ns asleep, bit 0 as well
    assert pwr == [0, 40, 100, 140] and b["pwr"][0] == 0
    assert [inh[0] - pwr[0], inh[2] - pwr[2]] == [10, 10]
    assert [pwr[0] + 200 - pwr[3], pwr[2] - pwr[1]] == [60, 60]
    assert gen.from_reset("pwr", *b["pwr"]) == (1, [-60, 0, 40, 100, 140])
    # clamp leaves reset at bit 0's start; every phase ends a bit at its starting level
    assert gen.from_reset("clamp", *b["clamp"]) == (1, [0, 145, 170])
    assert all(len(times) % 2 == 0 for _, times in b.values())
    # cmp stays on through dump, so cinp/cinm return to vcmref every bit
    assert b["cmp"][1][1] >= b["dump"][1][1]


def test_bits_to_word_order():
    # symbol 0 is the least significant bit: a swapped order gives another word
    assert gen.bits_to_word([1, 0, 0]) == 1
    assert gen.bits_to_word([0, 0, 1]) == 4
    with pytest.raises(ValueError):
        gen.bits_to_word([0, 2])


def test_case_s1_window_one_is_3ns_longer():
    case = gen.BIT_EDGES_CASE_S1
    base = gen.BIT_EDGES
    w0 = base["int"][1][1] - base["inh"][1][0]                  # 40 - 10
    w1 = case["int"][1][3] - case["inh"][1][2]                  # 143 - 110
    assert (w0, w1) == (30, 33)
    assert case["inh"][1][3] > case["int"][1][3]                # break-before-make kept
    assert case["pwr"][1][-1] == case["int"][1][3]              # awake until the window ends


def test_clock_points_past_each_crossing_and_period():
    line = gen.clock_source(40e-9)
    body = re.search(r"PWL\((.*)\)", line).group(1).split()
    pts = [(float(t[:-1]) * 1e-9, v) for t, v in zip(body[::2], body[1::2])]
    times = [t for t, _ in pts]
    assert times == sorted(times) and len(set(times)) == len(times)
    rising = [t for t, v in pts if v == "{0.505*vdd}"]
    falling = [t for t, v in pts if v == "{0.495*vdd}"]
    # one point 1 ps past mid-edge on every edge, 10 ns apart, falling 5 ns after rising
    assert rising == pytest.approx([0.102e-9 + k * 10e-9 for k in range(4)], abs=1e-15)
    assert falling == pytest.approx([5.102e-9 + k * 10e-9 for k in range(4)], abs=1e-15)
    assert times[-1] >= 40e-9 and "r=" not in line


def test_clock_held_low_until_it_starts():
    line = gen.clock_source(60e-9, start=30e-9)
    body = re.search(r"PWL\((.*)\)", line).group(1).split()
    pts = [(float(t[:-1]) * 1e-9, v) for t, v in zip(body[::2], body[1::2])]
    assert pts[0] == (0.0, "{0}") and pts[1] == (pytest.approx(30e-9), "{0}")
    rising = [t for t, v in pts if v == "{0.505*vdd}"]
    assert rising == pytest.approx([30.102e-9, 40.102e-9, 50.102e-9], abs=1e-15)
    assert gen.CLOCK_ON < gen.T_RST - 2 * 10e-9
