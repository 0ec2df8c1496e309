#!/usr/bin/env python3
import math
import os
import re
import statistics
import sys


class StatsError(Exception):
    pass


def read_samples(folder):
    pattern = re.compile(r"^(.+)_sample_(\d+)$")
    samples = {}
    try:
        names = os.listdir(folder)
    except OSError as err:
        raise StatsError(f"cannot read {folder}: {err.strerror}") from None
    for name in names:
        match = pattern.match(name)
        if not match:
            continue
        path = os.path.join(folder, name, "post.log")
        try:
            with open(path) as f:
                found = re.findall(r"(?m)^vos_mv = (\S+)$", f.read())
        except OSError:
            raise StatsError(f"{path}: missing") from None
        if len(found) != 1:
            raise StatsError(f"{path}: {len(found)} vos_mv lines, not 1")
        try:
            value = float(found[0])
        except ValueError:
            raise StatsError(f"{path}: unparsed vos_mv {found[0]!r}") from None
        if not math.isfinite(value):
            raise StatsError(f"{path}: vos_mv is not a number")
        samples[int(match.group(2))] = value
    if len(samples) < 2:
        raise StatsError(f"{folder}: {len(samples)} samples, at least 2 are needed")
    return samples


def summary(samples):
    values = list(samples.values())
    mean = statistics.fmean(values)
    sigma = statistics.stdev(values)
    worst = max(samples, key=lambda k: abs(samples[k]))
    return {"n": len(values), "mean": mean, "sigma": sigma, "bound": abs(mean) + 3 * sigma,
            "worst_sample": worst, "worst": samples[worst]}


def table(s):
    return ("| samples | mean, mV | sigma, mV | \\|mean\\| + 3 sigma, mV | worst sample |\n"
            "|---|---|---|---|---|\n"
            f"| {s['n']} | {s['mean']:.2f} | {s['sigma']:.2f} | {s['bound']:.2f} | "
            f"{s['worst']:.2f} mV (sample {s['worst_sample']}) |\n")


def main(argv):
    if len(argv) != 2:
        print("usage: offset_stats.py FOLDER", file=sys.stderr)
        return 2
    try:
        print(table(summary(read_samples(argv[1]))), end="")
    except StatsError as err:
        print(f"offset_stats: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
