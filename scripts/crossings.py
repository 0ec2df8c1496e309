#!/usr/bin/env python3
import os
import re
import sys

CORNERS = ["ff_hot_low", "ss_cold_high", "tt_rc_high", "tt_rc_low", "ss_cold_rc_low", "ff_cold_rc_high"]
CORNER_TEXT = {
    "ff_hot_low": "ff, 1.62 V, 125 C, res and cap low",
    "ss_cold_high": "ss, 1.98 V, -40 C, res and cap high",
    "tt_rc_high": "tt, 1.8 V, 27 C, res and cap high",
    "tt_rc_low": "tt, 1.8 V, 27 C, res and cap low",
    "ss_cold_rc_low": "ss, 1.62 V, -40 C, res and cap low",
    "ff_cold_rc_high": "ff, 1.98 V, -40 C, res and cap high",
}
# bench: (block, corners, [(figure, heading, low, high)])
BENCHES = {
    "bias": ("bias", CORNERS, [("ib_ota_ua", "ib_ota, uA", None, None),
                               ("ib_cmfb_ua", "ib_cmfb, uA", None, None),
                               ("ib_cmp_ua", "ib_cmp, uA", None, None),
                               ("vcmref_err_mv", "vcmref - vdd/2, mV", None, None)]),
    "gm": ("ota", CORNERS, [("gm_us", "Gm_eff, uS", 250, None),
                            ("cm_err_mv", "CM error, mV", -30, 30)]),
    "switches": ("bpnet", CORNERS, [("ron_kohm", "unit TG at vdd/2, kohm", None, None),
                                    ("window0_ns", "window 0, ns", None, None),
                                    ("window1_ns", "window 1, ns", None, None)]),
    "comparator": ("comparator", CORNERS, [("res_ok", "+-1 mV resolved", 1, 1),
                                           ("gain", "preamp gain", None, None),
                                           ("delay_ns", "delay, ns", None, None)]),
    "decode": ("whole circuit", ["ff_hot_low", "ss_cold_high"], [("correct", "symbols right of 16", 16, 16),
                                                                 ("power_mw", "power, mW", None, None)]),
}
LINE = re.compile(r"^(\w+) = ([-+0-9.eE]+|nan|inf)\s*$")


def read_figures(folder):
    """Every `name = number` line of a run folder's run.log and post.log; None if neither exists."""
    figures, seen = {}, False
    for name in ("run.log", "post.log"):
        path = os.path.join(folder, name)
        if not os.path.exists(path):
            continue
        seen = True
        with open(path) as f:
            for line in f:
                match = LINE.match(line.strip())
                if match:
                    figures[match.group(1)] = float(match.group(2))
    return figures if seen else None


def cell(value, low, high):
    if value is None:
        return "no figure", True
    text = f"{value:.4g}"
    if (low is not None and value < low) or (high is not None and value > high):
        return f"**{text} (misses)**", False
    return text, False


def tables(root):
    out, failed, misses = [], False, 0
    for bench, (block, corners, columns) in BENCHES.items():
        out.append(f"### {block} (`{bench}`)\n")
        out.append("| crossing | " + " | ".join(h for _, h, _, _ in columns) + " |")
        out.append("|---" * (len(columns) + 1) + "|")
        for corner in corners:
            figures = read_figures(os.path.join(root, bench, "spec", bench, corner))
            row = [f"{corner} ({CORNER_TEXT[corner]})"]
            for name, _, low, high in columns:
                value = None if figures is None else figures.get(name)
                text, missing = cell(value, low, high)
                failed |= missing
                misses += "(misses)" in text
                row.append(text)
            out.append("| " + " | ".join(row) + " |")
        out.append("")
    if misses:
        out.append(f"{misses} figures miss their limits (marked above).\n")
    else:
        out.append("No figure held to a limit misses it at these crossings, and no block stops working "
                   "there, so no crossing was added as a row.\n")
    return "\n".join(out), failed


def main(argv):
    if len(argv) != 3:
        print("usage: crossings.py RUNS_FOLDER OUTPUT.md", file=sys.stderr)
        return 2
    body, failed = tables(argv[1])
    with open(argv[2], "w") as f:
        f.write(HEAD + body + TAIL)
    if failed:
        print("crossings: some runs gave no figure (see the table)", file=sys.stderr)
    return 1 if failed else 0


HEAD = """# Crossings

Each block's shortest bench was run once at the crossings that the ranges allow: slow and
cold at the high supply, fast and hot at the low supply, and passives against transistors
(each extreme corner with its resistors and capacitors flipped, and typical devices with
both). The blocks are simulated from their schematics. Every figure below is from
`make crossings`, which runs `signoff sim signoff/crossings/crossings.toml BENCH --corner ...`
for each bench, and this file is written from those runs by scripts/crossings.py.
A figure held to a limit is marked where it misses.

"""
TAIL = ""

if __name__ == "__main__":
    sys.exit(main(sys.argv))
