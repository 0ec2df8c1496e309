#!/usr/bin/env python3
"""Plots of the gm/ID tables that gmid/sweep.py wrote (build/gmid/*.csv).

For each device at tt 27 C: ID/W, gm/gds and fT against gm/ID, one curve per L.
"""
import csv
import glob
import os
import sys
from collections import defaultdict

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def load(path):
    rows = defaultdict(list)
    with open(path) as f:
        lines = [l for l in f if not l.startswith("#")]
    for r in csv.DictReader(lines):
        rows[float(r["L_um"])].append({k: float(v) for k, v in r.items()})
    if not rows:
        raise SystemExit(f"{path}: no rows")
    return rows


def main(folder="build/gmid"):
    paths = sorted(glob.glob(os.path.join(folder, "*_tt_27C.csv")))
    if not paths:
        raise SystemExit(f"no tables in {folder}: run gmid/sweep.py first")
    for path in paths:
        rows = load(path)
        dev = os.path.basename(path).replace("_tt_27C.csv", "")
        fig, axes = plt.subplots(1, 3, figsize=(13, 4))
        for length, pts in sorted(rows.items()):
            pts = [p for p in pts if 2 <= p["gm_id_1_V"] <= 28]
            x = [p["gm_id_1_V"] for p in pts]
            axes[0].semilogy(x, [p["id_per_w_A_um"] for p in pts], label=f"L={length:g}")
            axes[1].plot(x, [p["gm_gds"] for p in pts])
            axes[2].semilogy(x, [p["ft_GHz"] for p in pts])
        for ax, name in zip(axes, ("ID/W (A/um)", "gm/gds", "fT (GHz)")):
            ax.set_xlabel("gm/ID (1/V)")
            ax.set_ylabel(name)
            ax.grid(True, which="both", alpha=0.3)
        axes[0].legend(fontsize=7)
        fig.suptitle(f"{dev}, tt, 27 C, |VDS| = 0.6 V (gmid/sweep.py)")
        fig.tight_layout()
        out = os.path.join(folder, f"{dev}_tt_27C.png")
        fig.savefig(out, dpi=80)
        print(f"gmid: wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
