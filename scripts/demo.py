#!/usr/bin/env python3
"""make demo: the decisions and waveforms of one decode run at typical.

Reads the run folder of `signoff sim signoff/sawgrass.toml decode --corner tt`
(post.log, written by benches/measure.py, and decode_waves.txt, written by
benches/decode.sp), prints the sent
and decided bits, and plots the squarer input, the two integrated pair
voltages, the comparator input and the decision into build/demo/decode_tt.png.
Fails on a missing or garbled input.
"""
import os
import re
import sys

BIT_LINE = re.compile(r"^bit (\d+) sent ([01]) decided ([01-])$")
FIGURE = re.compile(r"^(correct|power_mw|window0_ns|window1_ns) = ([-+0-9.eE]+)$")


def read_decisions(log_text):
    """Sent and decided bits in order, and the figures, from the deck's log."""
    bits, figures = {}, {}
    for line in log_text.splitlines():
        line = line.strip()
        m = BIT_LINE.match(line)
        if m:
            bits[int(m.group(1))] = (int(m.group(2)), m.group(3))
            continue
        m = FIGURE.match(line)
        if m:
            figures[m.group(1)] = float(m.group(2))
    if not bits or sorted(bits) != list(range(len(bits))):
        raise ValueError("post.log: the bit lines are missing or out of order")
    if "correct" not in figures:
        raise ValueError("post.log: no 'correct' figure")
    return [bits[k] for k in sorted(bits)], figures


def read_waves(text):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    lines = [l.split() for l in text.splitlines() if l.strip()]
    if len(lines) < 2:
        raise ValueError("decode_waves.txt: no data")
    head, rows = lines[0], lines[1:]
    try:
        data = [[float(x) for x in row] for row in rows]
    except ValueError as err:
        raise ValueError(f"decode_waves.txt: unparsed line ({err})") from None
    if any(len(row) != len(head) for row in data):
        raise ValueError("decode_waves.txt: ragged rows")
    return head, [list(col) for col in zip(*data)]


def plot(head, cols, out, start=0.0):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    keep = [k for k, x in enumerate(cols[0]) if x >= start]
    cols = [[col[k] for k in keep] for col in cols]
    t = [x * 1e9 for x in cols[0]]
    names = ["squarer vid (mV)", "V0d (mV)", "V1d (mV)", "Vcin (mV)", "dec (V)"]
    scales = [1e3, 1e3, 1e3, 1e3, 1.0]
    fig, axes = plt.subplots(len(names), 1, figsize=(10, 8), sharex=True)
    for ax, name, col, scale in zip(axes, names, cols[1:], scales):
        ax.plot(t, [v * scale for v in col], lw=0.8)
        ax.set_ylabel(name, fontsize=8)
        ax.grid(True, alpha=0.3)
    axes[-1].set_xlabel("time (ns)")
    fig.suptitle("decode, tt 27 C 1.8 V, core extracted: signoff sim signoff/sawgrass.toml decode --corner tt")
    fig.tight_layout()
    fig.savefig(out, dpi=80)


def main(run_dir, out_dir):
    with open(os.path.join(run_dir, "post.log")) as f:
        bits, figures = read_decisions(f.read())
    with open(os.path.join(run_dir, "decode_waves.txt")) as f:
        head, cols = read_waves(f.read())
    print("sent    " + "".join(str(s) for s, _ in bits))
    print("decided " + "".join(str(d) for _, d in bits))
    for name, value in figures.items():
        print(f"{name} = {value:g}")
    os.makedirs(out_dir, exist_ok=True)
    out = os.path.join(out_dir, "decode_tt.png")
    # the plot starts 20 ns before bit 0; the reset before it holds nothing to see
    with open(os.path.join("build", "stim", "decode_bits.inc")) as f:
        t0 = float(re.search(r"(?m)^\.csparam t0 = (\S+)$", f.read()).group(1))
    plot(head, cols, out, t0 - 20e-9)
    print(f"demo: wrote {out}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: demo.py RUN_DIR OUT_DIR")
    sys.exit(main(sys.argv[1], sys.argv[2]))
