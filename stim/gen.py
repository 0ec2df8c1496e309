#!/usr/bin/env python3
"""Stimuli of the sawgrass-ppm benches, written as ngspice source lines.

All times are in seconds and come from the frame of architecture.md section 2:
a bit is 200 ns, a window opens 10 ns (half-frame 0) or 110 ns (half-frame 1)
after the bit starts, and a squared pulse is a 2 ns sin^2 shape centred 4 ns
after its window opens. The squarer drives the IP through 1 kohm a side (in the
decks); here each side is a PWL source of +vd/2 or -vd/2 about the node sq_cm,
which a deck ties to {vcm}. The clock is 100 MHz with 200 ps edges (50 ohm in
the deck).

Files written into the output folder (see README.txt written beside them):
  decode_sq.inc     16 PRBS7 symbols at 50 mV peak, bit 0 at T0
  decode_bits.inc   .csparam lines: t0, nbits, sent_word (symbol k is bit k)
  clock.inc         clock and reset (released between edges, before T0)
  window.inc        phases of one window for the block benches
  bit.inc           phases of bit 0 from reset, for the switch bench
  offset_bits.inc   successive bits of the phase table for the offset search, its clock
                    and reset, and the reading times
  offset_search_sq.inc   the search's Vid (node sar_vid) over window 0 of each of those bits
  offset_bits_case_s1.inc, offset_search_case_s1_sq.inc   the same with window 1 3 ns
                    longer and a common input over both windows (second review, case 1)
  loop.inc          the reset state, then successive bits of the phase table with the
                    comparator idle, the decode's first symbols as pulses, the reading times
  pulse_<s><mV>.inc one pulse in that window, s = p (inp high) or n (inn high)
"""
import argparse
import math
import os
import sys

BIT = 200e-9          # one 2-PPM symbol
HALF = 100e-9         # one half-frame
WIN_OPEN = 10e-9      # inh opens 10 ns after the half-frame starts
PULSE_AT = 4e-9       # pulse centre after the window opens
PULSE_LEN = 2e-9      # sin^2 pulse, full length
STEP = 0.1e-9         # PWL resolution of a pulse
EDGE = 0.2e-9         # clock, reset and phase edges
# The decode's operating point has every phase at 0, the transconductor asleep, because d_cosim
# has no outputs yet; its common mode then settles in reset within 1.2 us (-13 mV at 1.19 us, tt).
T0 = 1200e-9          # decode: first bit starts at this rising clock edge
T_RST = 1192.5e-9     # decode: reset released between the edges at 1190 and 1195 ns
# The generator needs no clock in reset, so the clock starts five periods before the release,
# which spares the decode about 220 clock edges of time steps.
CLOCK_ON = 1140e-9
NBITS = 16
# Seed 0x0B is the smallest whose first 16 symbols hold each of 0->0, 0->1, 1->0 and 1->1
# at least three times, with eight symbols of each kind. The all-ones seed starts with seven
# ones, so a comparator that leans on its last decision would hardly be tried.
DECODE_SEED = 0x0B
DECODE_MV = 50.0

# Single-window block benches (gm, ramp, pulse): phase edges in seconds. The run starts awake
# (pwr high, as in reset), so its operating point holds the common-mode loop's settled state;
# the transconductor then sleeps for 70 ns, as long as between two windows, and wakes WAKE before
# the window opens.
WAKE = 10e-9
WIN = {"pwr_off": 5e-9, "dump_off": 75e-9, "int_on": 80e-9, "inh_off": 85e-9, "int_off": 115e-9,
       "inh_on": 120e-9}
WIN["pwr_on"] = WIN["inh_off"] - WAKE
WIN_PULSE_CENTRE = WIN["inh_off"] + PULSE_AT

# One bit of the phase table, as in continuous operation: each phase's level at the bit's
# start (its level at the end of the bit before) and its toggles, in ns within the bit. Bit 0
# follows reset, where pwr and clamp are high as well: FROM_RESET gives when each of them takes
# its level of the table, clamp as the generator lowers it at bit 0's start, and pwr 60 ns
# before the bit, as long as the transconductor sleeps after window 1 of a bit before, so that
# both windows of bit 0 wake alike. TB is where bit 0 starts in the single-bit benches.
TB = 80e-9
BIT_EDGES = {                      # name: (level at the bit's start, toggle times in ns)
    "dump": (1, [0, 185]),
    "int": (0, [5, 40, 105, 140]),
    "hsel": (0, [100, 200]),
    "pwr": (0, [0, 40, 100, 140]),
    "inh": (1, [10, 45, 110, 145]),
    "clamp": (0, [145, 170]),
    "latch": (0, [145, 150, 170, 185]),
    "cmp": (0, [150, 200]),
    "save": (0, [155, 180]),
}
FROM_RESET = {"pwr": -60, "clamp": 0}
OFFSET_STEP = (1e-9, 50e-9)        # the offset search's Vid: on over window 0 only
# Second review, case 1: window 1 made 3 ns longer (int opens at 143 ns, inh closes at 148 ns,
# break-before-make kept, the transconductor awake until int opens) and a common DC input over
# both windows (vcom, a .param of the deck) standing for an integrated transconductor offset.
BIT_EDGES_CASE_S1 = dict(BIT_EDGES, int=(0, [5, 40, 105, 143]), inh=(1, [10, 45, 110, 148]),
                         pwr=(0, [0, 40, 100, 143]))
CASE_S1_COMMON = (1e-9, 150e-9)   # on with the offset step, off at 150 ns of the bit

# Offset search in one run: successive bits of the phase table, a lead-in bit and a bit with no
# input, then window 0's Vid of each later bit set by the bench's successive approximation
# (benches/offset_sar.sv) from the decision before it. The first bit after the operating point
# is not yet periodic, so its readings are not used. 6 steps, the zero-input bit the first,
# over +-1.25 mV end on a step of 39 uV of Vid, 0.9 mV of V0d at tt. A sample's flip is then
# known to +-0.45 mV, which moves |mean| + 3 sigma of 30 samples of about 3 mV sigma by under
# 0.1 mV. The range is about 29 mV of V0d at tt and 22 mV at ss_hot.
SEARCH_LEAD = 1
SEARCH_STEPS = 6
SEARCH_RANGE = 1.25e-3             # the DAC spans +-this Vid
SEARCH_READ = (44e-9, 144e-9)      # V0d and V1d read in the bit, 4 ns after each window closes
SEARCH_VID_AT = 25e-9              # the DAC's Vid read in the bit, inside window 0
DECISION_AT = 180e-9               # dec read, as the logic captures it
# The search steps later than that, while nothing switches: d_cosim cannot go back in time, and
# an analog step rejected across its input edge (the phase edges at 180 ns) makes Icarus report
# a time reversal. dec holds from the latch's decision until clamp.
SEARCH_STEP_AT = 192.5e-9
SEARCH_RESET = (5e-9, 10e-9)       # the search's reset pulse, before the first bit

# Common-mode loop bench: the reset state read over its last LOOP_RESET_READ, then LOOP_BITS bits
# of the table with the decode's first symbols. The comparator's own phases are held idle.
# Two bits, because the bench runs 31 times at each of four corners in CI and three bits took
# 1.4 times as many iterations; the second bit already starts from a dump.
LOOP_BITS = 2
LOOP_RESET_READ = 10e-9
LOOP_IDLE = {"save": "0", "clamp": "{vdd}", "latch": "0"}


def prbs7(nbits, seed=0x7F):
    """PRBS7, x^7 + x^6 + 1, Fibonacci form; the output is the oldest state bit.

    With the all-ones seed the first seven bits are ones, and every later bit
    is b[n] = b[n-6] xor b[n-7].
    """
    if not 0 < seed < 128:
        raise ValueError("PRBS7 seed must be a non-zero 7-bit value")
    state = seed
    out = []
    for _ in range(nbits):
        bit = (state >> 6) & 1                  # oldest of the seven
        new = ((state >> 6) ^ (state >> 5)) & 1  # taps 7 and 6
        state = ((state << 1) | new) & 0x7F
        out.append(bit)
    return out


def bits_to_word(bits):
    """Symbol k as bit k (value 2^k) of one integer, for the deck's control loop."""
    if any(b not in (0, 1) for b in bits):
        raise ValueError("symbols are 0 or 1")
    return sum(b << k for k, b in enumerate(bits))


def sin2_pulse(centre, peak):
    """(t, v) points of one sin^2 pulse of the given peak, zero outside its 2 ns."""
    n = int(round(PULSE_LEN / STEP))
    start = centre - PULSE_LEN / 2
    return [(start + k * STEP, round(peak * math.sin(math.pi * k / n) ** 2, 9)) for k in range(n + 1)]


def pulse_centres(bits, t0=T0):
    """Centre of each symbol's pulse: half-frame 0 for '0', half-frame 1 for '1'."""
    return [t0 + k * BIT + b * HALF + WIN_OPEN + PULSE_AT for k, b in enumerate(bits)]


def pwl_points(pulses, t_end):
    """Join pulses (lists of (t, v)) into one PWL point list, zero between them."""
    pts = [(0.0, 0.0)]
    for pulse in pulses:
        if pulse[0][0] <= pts[-1][0]:
            raise ValueError("pulses overlap or are out of order")
        pts.extend(pulse)
    pts.append((max(t_end, pts[-1][0] + STEP), 0.0))
    return pts


def pwl_line(name, node_p, node_n, pts, scale=1.0):
    body = " ".join(f"{t * 1e9:.4f}n {v * scale * 1e-3:.6g}" for t, v in pts)
    return f"{name} {node_p} {node_n} PWL({body})\n"


def squarer_sources(prefix, pts_mv):
    """Both sides of the squarer: +vd/2 on the p side, -vd/2 on the n side, in volts."""
    return (pwl_line(f"V{prefix}_p", f"{prefix}_p", "sq_cm", pts_mv, 0.5)
            + pwl_line(f"V{prefix}_n", f"{prefix}_n", "sq_cm", pts_mv, -0.5))


def step_source(name, node, t_edges, start_high):
    """Logic-level PWL (0 or {vdd}) toggling at each edge time, EDGE long."""
    level = 1 if start_high else 0
    pts = [f"0 {{{level}*vdd}}"]
    for t in t_edges:
        pts.append(f"{t * 1e9:.4f}n {{{level}*vdd}}")
        level ^= 1
        pts.append(f"{(t + EDGE) * 1e9:.4f}n {{{level}*vdd}}")
    return f"{name} {node} 0 PWL({' '.join(pts)})\n"


def from_reset(name, start, times):
    """A phase of bit 0 as it leaves reset: (level before the bit, toggles in ns)."""
    if name in FROM_RESET:
        return 1 - start, [FROM_RESET[name]] + list(times)
    return start, list(times)


def bit_phases(edges):
    """Phase sources of bit 0, starting at TB from reset: {name: (level at a bit's start,
    toggle times in ns)}."""
    text = ""
    for name, (start, times) in edges.items():
        level, toggles = from_reset(name, start, times)
        text += step_source(f"Vph_{name}", name, [TB + t * 1e-9 for t in toggles], level)
    return text


def clock_source(t_end, start=0.0, period=10e-9):
    """100 MHz clock with EDGE long edges, as PWL points from `start` up to t_end, low before.

    Each edge has a point just past vdd/2, a breakpoint for the simulator. The logic's input
    bridge sees a crossing at the first time step past it, so without the point a phase edge
    moved by up to one step (10 ps seen) from one bit to the next. The points are written out
    because ngspice's repeating PWL (r=0) put a one-point spike of vdd at 600 ns.
    """
    past = 0.01 * EDGE
    one = [(0, "0"), (EDGE / 2 + past, "0.505*vdd"), (EDGE, "vdd"), (period / 2, "vdd"),
           (period / 2 + EDGE / 2 + past, "0.495*vdd"), (period / 2 + EDGE, "0")]
    first, last = int(round(start / period)), int(math.ceil(t_end / period))
    pts = [(0.0, "0")] if first else []
    pts += [(k * period + t, v) for k in range(first, last) for t, v in one]
    pts.append((last * period, "0"))
    body = " ".join(f"{t * 1e9:.4f}n {{{v}}}" for t, v in pts)
    return f"Vclk_s clk_s 0 PWL({body})\n"


def repeated_edges(edges, nbits):
    """Phase toggles (absolute times, s) of nbits successive bits from TB, bit 0 from reset and
    every later bit as the table gives it. Every phase ends a bit at its level at the start."""
    out = {}
    for name, (start, times) in edges.items():
        if len(times) % 2:
            raise ValueError(f"phase {name}: a bit must end at the level it starts at")
        level, first = from_reset(name, start, times)
        toggles = [TB + t * 1e-9 for t in first]
        toggles += [TB + k * BIT + t * 1e-9 for k in range(1, nbits) for t in times]
        if any(b - a < 2 * EDGE for a, b in zip(toggles, toggles[1:])):
            raise ValueError(f"phase {name}: toggles closer than two edges")
        out[name] = (level, toggles)
    return out


def gate_source(name, node, spans, nbits):
    """PWL of 0 and 1 V, high over each (on, off) span (s in the bit) of nbits bits from TB."""
    pts = ["0 0"]
    for k in range(nbits):
        for on, off in spans:
            for t, a, b in ((on, 0, 1), (off, 1, 0)):
                at = TB + k * BIT + t
                pts += [f"{at * 1e9:.4f}n {a}", f"{(at + EDGE) * 1e9:.4f}n {b}"]
    return f"{name} {node} 0 PWL({' '.join(pts)})\n"


def search_bits(edges, lead=SEARCH_LEAD, steps=SEARCH_STEPS):
    """Phases of the offset search's bits, the search's clock and reset, and the deck's
    reading times."""
    nbits = lead + steps
    text = "".join(step_source(f"Vph_{name}", name, times, start)
                   for name, (start, times) in repeated_edges(edges, nbits).items())
    strobes = []
    for k in range(lead, nbits - 1):
        at = TB + k * BIT + SEARCH_STEP_AT
        strobes += [at, at + 5e-9]
    text += step_source("Vsar_clk", "sar_clk", strobes, False)
    text += step_source("Vsar_rst", "sar_rst_n", list(SEARCH_RESET), True)
    t_end = TB + (nbits - 1) * BIT + DECISION_AT + 2e-9
    params = [("search_first", lead), ("search_bits", nbits), ("search_t0", TB), ("search_bit", BIT),
              ("search_read0", SEARCH_READ[0]), ("search_read1", SEARCH_READ[1]),
              ("search_vid_at", SEARCH_VID_AT), ("search_decide", DECISION_AT), ("search_end", t_end)]
    text += "".join(f".csparam {name} = {value:.6g}\n" for name, value in params)
    return text + f".param search_range = {SEARCH_RANGE:.6g}\n"


def search_squarer(common=None, nbits=SEARCH_LEAD + SEARCH_STEPS):
    """Both squarer sides from the search's DAC (node sar_vid) over window 0 of each bit, and
    with `common` (a .param) also a common input over CASE_S1_COMMON."""
    text = gate_source("Vsar_gate", "sar_gate", [OFFSET_STEP], nbits)
    expr = "v(sar_vid)*v(sar_gate)"
    if common:
        text += gate_source("Vsar_common", "sar_common", [CASE_S1_COMMON], nbits)
        expr = f"({expr} + {{{common}}}*v(sar_common))"
    return text + (f"Bsar_p sq_p sq_cm V = {expr}/2\n"
                   f"Bsar_n sq_n sq_cm V = -{expr}/2\n")


def loop_bits(edges=BIT_EDGES, nbits=LOOP_BITS):
    """Phases, squarer and reading times of the common-mode loop bench."""
    phases = repeated_edges({k: v for k, v in edges.items() if k not in LOOP_IDLE}, nbits)
    text = "".join(step_source(f"Vph_{name}", name, times, start)
                   for name, (start, times) in phases.items())
    text += "".join(f"Vph_{name} {name} 0 {level}\n" for name, level in LOOP_IDLE.items())

    # reset lasts until pwr first falls (20 ns at TB = 80 ns); the operating point is its
    # settled state, so a short stretch of it is enough to read
    reset_end = min(times[0] for _, times in phases.values())
    if reset_end <= LOOP_RESET_READ:
        raise ValueError("reset shorter than its reading")
    # the run ends as the last window closes: the rest of that bit is read by nothing
    t_end = TB + (nbits - 1) * BIT + max(edges["inh"][1]) * 1e-9
    pulses = [sin2_pulse(c, DECODE_MV) for c in pulse_centres(prbs7(nbits, DECODE_SEED), TB)]
    text += squarer_sources("sq", pwl_points(pulses, t_end))
    params = [("loop_reset_read", reset_end - LOOP_RESET_READ), ("loop_reset_end", reset_end),
              ("loop_t0", TB), ("loop_bit", BIT), ("loop_bits", nbits), ("loop_end", t_end)]
    return text + "".join(f".csparam {name} = {value:.6g}\n" for name, value in params)


def write_all(out):
    os.makedirs(out, exist_ok=True)
    bits = prbs7(NBITS, DECODE_SEED)
    t_end = T0 + NBITS * BIT
    header = "* generated by stim/gen.py; do not edit\n"
    files = {}
    pulses = [sin2_pulse(c, DECODE_MV) for c in pulse_centres(bits)]
    files["decode_sq.inc"] = header + squarer_sources("sq", pwl_points(pulses, t_end))
    files["decode_bits.inc"] = header + "".join(
        [f".csparam t0 = {T0:.4g}\n", f".csparam nbits = {NBITS}\n",
         f"* sent_word: bit k (value 2^k) is symbol k, sent in time order {''.join(map(str, bits))}\n",
         f".csparam sent_word = {bits_to_word(bits)}\n"])
    files["clock.inc"] = header + (
        clock_source(t_end + 20e-9, CLOCK_ON) + "Rclk clk_s clk 50\n"
        + step_source("Vrst_s", "rst_s", [T_RST], False) + "Rrst rst_s rst_n 50\n")
    files["window.inc"] = header + (
        step_source("Vph_pwr", "pwr", [WIN["pwr_off"], WIN["pwr_on"], WIN["int_off"]], True)
        + step_source("Vph_dump", "dump", [WIN["dump_off"]], True)
        + step_source("Vph_int", "int", [WIN["int_on"], WIN["int_off"]], False)
        + step_source("Vph_inh", "inh", [WIN["inh_off"], WIN["inh_on"]], True)
        + "Vph_hsel hsel 0 0\nVph_cmp cmp 0 0\n"
        + "Vph_save save 0 0\nVph_clamp clamp 0 {vdd}\nVph_latch latch 0 0\n")
    files["bit.inc"] = header + bit_phases(BIT_EDGES)
    files["offset_bits.inc"] = header + search_bits(BIT_EDGES)
    files["offset_bits_case_s1.inc"] = header + search_bits(BIT_EDGES_CASE_S1)
    files["offset_search_sq.inc"] = header + search_squarer()
    files["offset_search_case_s1_sq.inc"] = header + search_squarer("vcom")
    files["loop.inc"] = header + loop_bits()
    for mv in (150, 10):
        for sign in ("p", "n"):
            peak = mv if sign == "p" else -mv
            pts = pwl_points([sin2_pulse(WIN_PULSE_CENTRE, peak)], 140e-9)
            files[f"pulse_{sign}{mv}.inc"] = header + squarer_sources(f"sq{sign}{mv}", pts)
    files["README.txt"] = (
        "Generated by stim/gen.py (make stim); do not edit.\n"
        f"decode: T0 = {T0 * 1e9:g} ns, reset released at {T_RST * 1e9:g} ns, {NBITS} PRBS7 bits (seed {DECODE_SEED:#04x}) "
        f"{''.join(map(str, bits))}, {DECODE_MV:g} mV peak pulses; nodes sq_p, sq_n about sq_cm.\n"
        f"window: pwr off {WIN['pwr_off'] * 1e9:g} ns, dump off and pwr on {WIN['dump_off'] * 1e9:g} ns, "
        f"int on {WIN['int_on'] * 1e9:g} ns, inh off {WIN['inh_off'] * 1e9:g} ns (window opens), int and pwr "
        f"off {WIN['int_off'] * 1e9:g} ns (window closes), inh on {WIN['inh_on'] * 1e9:g} ns; hsel = cmp = "
        "save = latch = 0, clamp = vdd.\n"
        f"bit: bit 0 of the phase table starting at {TB * 1e9:g} ns from the reset state.\n"
        f"pulse_<p|n><mV>.inc: one pulse centred at {WIN_PULSE_CENTRE * 1e9:g} ns on nodes sq<p|n><mV>_p "
        "and _n about sq_cm.\n"
        f"offset_bits.inc: {SEARCH_LEAD + SEARCH_STEPS} successive bits of the same table from {TB * 1e9:g} ns, the offset "
        f"search's clock sar_clk ({SEARCH_STEP_AT * 1e9:g} ns into each bit) and reset sar_rst_n, its reading "
        "times (.csparam) and DAC range (.param search_range).\n"
        "offset_search_sq.inc: sq_p/sq_n = +-v(sar_vid)/2 over window 0 of each of those bits.\n"
        "offset_bits_case_s1.inc, offset_search_case_s1_sq.inc: the same with window 1 3 ns longer (int "
        "opens at 143 ns, inh closes at 148 ns) and a common DC input {vcom} over both windows of each bit.\n"
        f"loop.inc: reset until pwr falls, then {LOOP_BITS} bits of the same table from {TB * 1e9:g} ns with "
        f"save = latch = 0 and clamp = vdd throughout, the decode's first {LOOP_BITS} symbols as {DECODE_MV:g} mV "
        "pulses on sq_p, sq_n, and the reading times (.csparam loop_*).\n")
    for name, text in files.items():
        with open(os.path.join(out, name), "w") as f:
            f.write(text)
    return files


def main(argv=None):
    ap = argparse.ArgumentParser(description="write the benches' stimuli")
    ap.add_argument("--out", default="build/stim")
    args = ap.parse_args(argv)
    for name in sorted(write_all(args.out)):
        print(f"stim: wrote {os.path.join(args.out, name)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
