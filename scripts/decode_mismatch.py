#!/usr/bin/env python3
import argparse
import math
import os
import re
import sys
import tomllib

LINE = re.compile(r"^(\w+) = (\S+)\s*$")
BIT_LINE = re.compile(r"^bit (\d+) sent ([01]) decided ([01-])\s*$")
FIGURES = ("correct", "vcin_margin_mv")
NBITS = 16


class ReportError(Exception):
    pass


def read_config(path):
    """Corners (name, description) in their order, and the sample count, of the decode row."""
    try:
        with open(path, "rb") as f:
            config = tomllib.load(f)
    except (OSError, tomllib.TOMLDecodeError) as err:
        raise ReportError(f"cannot read {path}: {err}") from None
    rows = [r for r in config.get("spec", []) if r.get("figure") == "decode.correct"]
    if len(rows) != 1 or "samples" not in rows[0]:
        raise ReportError(f"{path}: no single decode.correct row with samples")
    corners = {c["name"]: c for c in config.get("corner", [])}
    names = rows[0].get("corners", list(corners))
    missing = [n for n in names if n not in corners]
    if missing:
        raise ReportError(f"{path}: the row names corners it does not define: {' '.join(missing)}")
    out = []
    for name in names:
        c = corners[name]
        text = f"{c['process']}, {c['vdd']:g} V, {c['temp']:g} C"
        if "res" in c:
            text += f", res and cap {c['res']}" if c.get("cap") == c["res"] else \
                f", res {c['res']}, cap {c.get('cap', 'typical')}"
        out.append((name, text))
    return out, rows[0]["samples"]


def read_run(folder):
    """A run folder's figures and wrong bits from its post.log, or the reason it has none.

    Returns (figures, wrong bits, None) or (None, None, reason). A figure that is missing,
    repeated or not a finite number leaves the run without figures.
    """
    path = os.path.join(folder, "post.log")
    if not os.path.isdir(folder):
        return None, None, "no run folder"
    try:
        with open(path) as f:
            lines = f.read().splitlines()
    except OSError:
        return None, None, "no post.log"
    found, bits = {}, {}
    for line in lines:
        match = LINE.match(line)
        if match and match.group(1) in FIGURES:
            if match.group(1) in found:
                return None, None, f"{match.group(1)} printed twice"
            try:
                value = float(match.group(2))
            except ValueError:
                return None, None, f"unparsed {match.group(1)}"
            if not math.isfinite(value):
                return None, None, f"{match.group(1)} is not a number"
            found[match.group(1)] = value
        match = BIT_LINE.match(line)
        if match:
            bits[int(match.group(1))] = match.group(2) == match.group(3)
    absent = [n for n in FIGURES if n not in found]
    if absent:
        return None, None, f"no {' '.join(absent)}"
    if sorted(bits) != list(range(NBITS)):
        return None, None, f"{len(bits)} bit lines, not {NBITS}"
    wrong = [k for k, ok in sorted(bits.items()) if not ok]
    if int(found["correct"]) != NBITS - len(wrong):
        return None, None, "correct disagrees with the bit lines"
    return found, wrong, None


def run_folders(runs):
    """Every run folder of the decode bench under runs (the --out folders of signoff sim),
    by name: CORNER for the nominal part, CORNER_sample_N for a sample."""
    folders = {}
    for top, dirs, _ in os.walk(runs):
        if os.path.basename(top) == "decode" and os.path.basename(os.path.dirname(top)) == "spec":
            for name in dirs:
                if name in folders:
                    raise ReportError(f"run {name} is in both {folders[name]} and {top}")
                folders[name] = os.path.join(top, name)
            dirs.clear()
    return folders


def corner_table(folders, corner, samples):
    """Markdown rows of one corner, the number of samples that decode every bit, and the
    number of runs without figures."""
    lines = ["| run | correct of 16 | vcin_margin_mv | wrong bits |", "|---|---|---|---|"]
    passed = failed = 0
    for k in range(samples + 1):
        name = corner if k == 0 else f"{corner}_sample_{k}"
        figures, wrong, reason = read_run(folders.get(name, os.path.join("missing", name)))
        label = "nominal" if k == 0 else f"sample {k}"
        if figures is None:
            failed += 1
            lines.append(f"| {label} | **failed** ({reason}) | | |")
            continue
        correct = int(figures["correct"])
        if k and correct == NBITS:
            passed += 1
        text = str(correct) if correct == NBITS else f"**{correct}**"
        lines.append(f"| {label} | {text} | {figures['vcin_margin_mv']:.2f} | "
                     f"{', '.join(map(str, wrong)) or '-'} |")
    return lines, passed, failed


def read_commit(runs):
    """The commit that the runs were made from, as `git describe --always --dirty` wrote it
    into runs/commit.txt before them."""
    path = os.path.join(runs, "commit.txt")
    try:
        with open(path) as f:
            text = f.read().strip()
    except OSError:
        raise ReportError(f"{path}: missing") from None
    match = re.fullmatch(r"([0-9a-f]{7,40})(-dirty)?", text)
    if not match:
        raise ReportError(f"{path}: not a commit ({text!r})")
    return match.group(1) + (" with uncommitted changes" if match.group(2) else "")


def page(runs, config, samples, corners, commands, revision):
    folders = run_folders(runs)
    if not folders:
        raise ReportError(f"{runs}: no decode runs")
    known = {c for c, _ in corners}
    for name in sorted(folders):
        if re.sub(r"_sample_\d+$", "", name) not in known:
            raise ReportError(f"{folders[name]}: a run at a corner that {config} does not name")
    body, failed = [], 0
    for corner, text in corners:
        lines, passed, lost = corner_table(folders, corner, samples)
        failed += lost
        body += [f"## {corner} ({text})", ""] + lines + [""]
        body.append(f"{passed} of {samples} samples at {corner} decode 16 of 16"
                    + (f", and {lost} run{'s' * (lost > 1)} gave no figures." if lost else ".") + "\n")
    head = HEAD.format(commands="\n".join(f"    {c}" for c in commands), revision=revision,
                       samples=samples)
    return head + "\n".join(body), failed


HEAD = """# Decode over mismatch

The 16-symbol decode of the `decode` bench (16 PRBS7 symbols at 50 mV differential pulse
peaks, the phase generator through d_cosim) was run on the nominal part and on {samples}
mismatch samples at each corner. The runs were made by `make decode-mismatch`, which runs

{commands}

at commit {revision}. The core (bpi_core) is simulated from its extracted netlist
(build/layout/bpi_core.gds, capacitance only), and the bias block and comparator from their
schematics. Sample N is drawn with seed N at every corner. This page is written from those
runs by scripts/decode_mismatch.py.

vcin_margin_mv is the smallest Vcin = V(cinp) - V(cinm) over the 16 bits, read 169 ns into
each bit (just before the latch regenerates) and signed positive toward the symbol sent. It
leaves out the comparator's own offset, so a bit can be decided wrong with a small positive
margin. A count under 16 is in bold, with the bits decided wrong.

"""


def main(argv):
    parser = argparse.ArgumentParser(description="decode over mismatch samples, as markdown")
    parser.add_argument("runs", help="the --out folder of signoff sim")
    parser.add_argument("out", help="the markdown page to write")
    parser.add_argument("--config", default="signoff/mismatch/decode.toml")
    parser.add_argument("--command", action="append", required=True,
                        help="a command that made the runs, for the page (repeatable)")
    args = parser.parse_args(argv[1:])
    try:
        corners, samples = read_config(args.config)
        text, failed = page(args.runs, args.config, samples, corners, args.command,
                            read_commit(args.runs))
    except ReportError as err:
        print(f"decode_mismatch: {err}", file=sys.stderr)
        return 1
    with open(args.out, "w") as f:
        f.write(text)
    if failed:
        print(f"decode_mismatch: {failed} runs gave no figures (see {args.out})", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
