#!/usr/bin/env python3
"""gm/ID sizing tables for the sawgrass-ppm blocks.

Sweeps the gate of each kit MOS type in ngspice (kit models from
libs.tech/combined) at one drain voltage, for a list of channel lengths, and
writes one CSV per device and corner into build/gmid/:

    L_um, vgs_V, id_per_w_A_um, gm_id_1_V, gm_gds, ft_GHz

with gm/ID = gm/ID, gm/gds the intrinsic gain, ID/W the current density and
fT = gm / (2 pi Cgg). The MOS is W = 5 um, nf = 1, source and body at 0
(PMOS: mirrored, source and body at vdd), |VDS| = 0.6 V, a typical
saturated drain-source voltage in the folded cascode and the comparator.
"""
import argparse
import math
import os
import subprocess
import sys
import tempfile

DEVICES = {
    "nfet_01v8": ("n", [0.15, 0.18, 0.25, 0.35, 0.5, 0.75, 1.0, 1.5, 2.0, 4.0]),
    "nfet_01v8_lvt": ("n", [0.15, 0.18, 0.25, 0.35, 0.5, 0.75, 1.0, 1.5, 2.0, 4.0]),
    "pfet_01v8": ("p", [0.15, 0.18, 0.25, 0.35, 0.5, 0.75, 1.0, 1.5, 2.0, 4.0]),
    "pfet_01v8_lvt": ("p", [0.35, 0.5, 0.75, 1.0, 1.5, 2.0, 4.0]),
}
# (name, process section of the combined library, temperature in C)
CORNERS = [("tt_27C", "tt", 27), ("ss_m40C", "ss", -40), ("ss_125C", "ss", 125)]
W_UM = 5.0
VDS = 0.6
VSUP = 1.8
LIB = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/sky130.lib.spice")


def deck(device, polarity, lengths, process, temp, outfile):
    """One ngspice deck: every length as its own device on a common gate sweep."""
    lines = [f"gm/ID sweep {device} {process} {temp}C",
             f".lib {LIB} {process}",
             f".temp {temp}",
             f"vsup sup 0 {VSUP}",
             "vg g 0 0"]
    ad = 0.29 * W_UM
    pd = 2 * (W_UM + 0.29)
    for i, length in enumerate(lengths):
        if polarity == "n":
            lines.append(f"vd{i} d{i} 0 {VDS}")
            lines.append(f"xm{i} d{i} g 0 0 sky130_fd_pr__{device} W={W_UM} L={length} nf=1 "
                         f"ad={ad:.3f} as={ad:.3f} pd={pd:.3f} ps={pd:.3f}")
        else:
            # PMOS: source and body at sup, gate at sup - vg, drain at sup - VDS
            lines.append(f"vd{i} sup d{i} {VDS}")
            lines.append(f"xm{i} d{i} gp sup sup sky130_fd_pr__{device} W={W_UM} L={length} nf=1 "
                         f"ad={ad:.3f} as={ad:.3f} pd={pd:.3f} ps={pd:.3f}")
    if polarity == "p":
        lines.append("egp gp sup g 0 -1")
    lines.append(".control")
    lines.append("set wr_singlescale")
    lines.append("set wr_vecnames")
    saves = []
    for i, _ in enumerate(lengths):
        inst = f"m.xm{i}.msky130_fd_pr__{device}"
        saves += [f"@{inst}[gm]", f"@{inst}[gds]", f"@{inst}[cgg]", f"@{inst}[id]"]
    lines.append("save " + " ".join(saves) + " g")
    lines.append("dc vg 0 1.8 0.01")
    cols = []
    for i, _ in enumerate(lengths):
        inst = f"m.xm{i}.msky130_fd_pr__{device}"
        for q in ("gm", "gds", "cgg", "id"):
            lines.append(f"let {q}{i} = @{inst}[{q}]")
            cols.append(f"{q}{i}")
    lines.append(f"wrdata {outfile} " + " ".join(cols))
    lines.append("quit")
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def read_wrdata(path):
    with open(path) as f:
        head = f.readline().split()
        rows = [list(map(float, line.split())) for line in f if line.strip()]
    if not rows:
        raise RuntimeError(f"{path}: no data")
    return head, rows


def table(head, rows, lengths):
    """Turn the raw sweep into (L, vgs, ID/W, gm/ID, gm/gds, fT) rows."""
    out = []
    idx = {name: k for k, name in enumerate(head)}
    for row in rows:
        vgs = row[0]
        for i, length in enumerate(lengths):
            gm, gds, cgg, ids = (abs(row[idx[f"{q}{i}"]]) for q in ("gm", "gds", "cgg", "id"))
            if ids < 1e-12 or gm <= 0 or gds <= 0 or cgg <= 0:
                continue
            out.append((length, vgs, ids / W_UM, gm / ids, gm / gds, gm / (2 * math.pi * cgg) / 1e9))
    out.sort()
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", default="build/gmid")
    ap.add_argument("--devices", nargs="*", default=list(DEVICES))
    args = ap.parse_args(argv)
    os.makedirs(args.out, exist_ok=True)
    for device in args.devices:
        polarity, lengths = DEVICES[device]
        for cname, process, temp in CORNERS:
            with tempfile.TemporaryDirectory() as tmp:
                raw = os.path.join(tmp, "raw.txt")
                with open(os.path.join(tmp, ".spiceinit"), "w") as f:
                    f.write("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
                with open(os.path.join(tmp, "sweep.sp"), "w") as f:
                    f.write(deck(device, polarity, lengths, process, temp, raw))
                run = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=tmp, capture_output=True, text=True)
                if run.returncode != 0 or not os.path.exists(raw):
                    sys.stderr.write(run.stdout[-3000:] + run.stderr[-3000:])
                    raise SystemExit(f"gmid: ngspice failed for {device} {cname}")
                head, rows = read_wrdata(raw)
            path = os.path.join(args.out, f"{device}_{cname}.csv")
            with open(path, "w") as f:
                f.write("# generated by gmid/sweep.py: W=5 um nf=1, |VDS|=0.6 V, VSB=0\n")
                f.write("L_um,vgs_V,id_per_w_A_um,gm_id_1_V,gm_gds,ft_GHz\n")
                for r in table(head, rows, lengths):
                    f.write("%.3g,%.3f,%.4e,%.3f,%.2f,%.3f\n" % r)
            print(f"gmid: wrote {path}")
    with open(os.path.join(args.out, "README.txt"), "w") as f:
        f.write("Generated by gmid/sweep.py (make gmid); do not edit.\n"
                "One CSV per device and corner (tt_27C, ss_m40C, ss_125C): columns L_um, vgs_V "
                "(|VGS|), id_per_w_A_um (ID/W, A per um of width), gm_id_1_V (gm/ID), gm_gds "
                "(intrinsic gain), ft_GHz (gm/(2 pi Cgg)). W=5 um nf=1, |VDS|=0.6 V, VSB=0.\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
