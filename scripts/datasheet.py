#!/usr/bin/env python3
import argparse
import csv
import datetime
import glob
import json
import math
import os
import re
import statistics
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TEMPLATE = os.path.join("doc", "datasheet.md.in")
BIT_RATE = 5e6
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
BER_HEADER = ["ebn0_db", "ber_model", "ber_ideal"]
FIGURE = re.compile(r"^(\w+) = (\S+)$")
NOISE = re.compile(r"^# noise: .*\btotal ([-+0-9.eE]+) uV\s*$")
PLACEHOLDER = re.compile(r"\{\{\s*(\w+)\s*\}\}")
DASH = "—"
MODEL_CORE = {"extracted": "extracted", "extracted core": "extracted", "schematic": "schematic"}

# Netlist of each bench's figures. bias and comparator are always simulated from their
# schematics, so "extracted core" means bpi_core alone from its extracted netlist.
NETLIST = {
    "decode": "extracted core",
    "gm": "extracted core",
    "gm_core": "extracted core",
    "ramp": "extracted core",
    "pulse": "extracted core",
    "offset": "extracted core",
    "cm_step": "extracted core",
    "startup": "extracted core",
    "offset_case_s1": "extracted core",
    "offset_sch": "schematic",
    "cmfb": "schematic",
    "comparator": "schematic",
    "loop": "extracted core",
    "logic": "RTL",
    "flow": "flow (sky130hd)",
}

OFFSET = "Decision offset, \\|mean\\| + 3 sigma of 30 mismatch samples at tt"

# Electrical characteristics: (heading, [(run, rows, parameter, digits)]). The first row gives
# the figures; any rows after it only fold their status in.
GROUPS = [
    ("Decision and integrator", [
        ("sawgrass", ("decode", "decode_tt"), "Symbols decoded right of 16 (PRBS7, 50 mV pulse peaks)", 0),
        ("sawgrass", ("gm_eff",), "Effective transconductance Gm_eff", 1),
        ("core", ("gm_core",), "Gm_eff of the drawn core alone, on bench currents", 1),
        ("sawgrass", ("ramp_linearity",), "Ramp error, 20 mV constant input over the 30 ns window", 2),
        ("sawgrass", ("pulse_linearity",), "Pulse compression, one 2 ns pulse of 150 mV peak", 2),
        ("sawgrass", ("cm_error",), "Output common mode minus vcmref in the window", 2),
        ("sawgrass", ("window_match",), "Window 1 against window 0, largest difference of 16 bits", 4),
    ]),
    ("Offset, untrimmed", [
        ("sawgrass", ("offset",), OFFSET, 2),
        ("sawgrass", ("offset_schematic",), OFFSET, 2),
        ("sawgrass", ("offset_window_asymmetry",),
         "Offset search on a bit with window 1 3 ns longer (check of the bench)", 2),
    ]),
    ("Power at 5 Mbit/s", [
        ("sawgrass", ("power",), "Supply power while decoding, iref included (limit at tt)", 3),
        ("sawgrass", ("energy_per_bit",), "Energy per decoded bit (limit at tt)", 1),
    ]),
    ("Common-mode loop and start-up", [
        ("sawgrass", ("cmfb_stability",), "CMFB phase margin, worst of three loads", 1),
        ("sawgrass", ("cm_settle",), "CM settling to 1 mV after a 20 mV vcmref step, Cp only", 1),
        ("sawgrass", ("startup",), "Start-up, supply at 90% to CM and preamplifier within 20 mV", 1),
        ("sawgrass", ("loop_cm_reset",), "CM minus vcmref in reset, every mismatch sample", 2),
        ("sawgrass", ("loop_cm_run",), "CM minus vcmref in the windows of two bits, every mismatch sample", 2),
        ("sawgrass", ("loop_ni",), "Integrator node ni from its nearest rail, every mismatch sample", 3),
        ("sawgrass", ("vcmref_walk",), "vcmref at each window's opening against reset, every mismatch sample", 3),
    ]),
    ("Comparator", [
        ("sawgrass", ("comparator_resolution",), "+-1 mV from 1 pF decided 0 1 1 0 (1 = yes)", 0),
    ]),
    ("Behavioural model", [
        ("sawgrass", ("model_agreement",), "Model against transistors, worst V_demod error of 16 symbols", 2),
        ("sawgrass", ("model_ber_loss",),
         "Model Eb/N0 loss against the ideal energy detector at BER 1e-3", 2),
    ]),
    ("Phase generator", [
        ("sawgrass", ("logic_bench",), "Self-checking bench against the reference model: failed checks", 0),
        ("sawgrass", ("logic_reset",), "Outputs unknown after reset", 0),
        ("sawgrass", ("flow_setup_slack",), "Setup slack, worst of three Liberty corners, 5% derate", 3),
        ("sawgrass", ("flow_hold_slack",), "Hold slack, worst of three Liberty corners, 5% derate", 3),
        ("sawgrass", ("flow_route",), "Violations after detailed routing", 0),
        ("sawgrass", ("phasegen_power",), "Generator power at 100 MHz, typical Liberty, routed netlist", 1),
    ]),
]

# The power and energy rows are locked at tt; the decode bench runs at every corner, so its
# other corners give the min and max for information.
SPREAD_FROM_BENCH = {"power": "power_mw", "energy_per_bit": "energy_pj"}

# Other figures of the same run: (bench, figure, parameter, unit, digits)
OTHERS = [
    ("decode", "window0_ns", "Window 0 of the first bit, inh opening to int0 opening (switch edges)", "ns", 3),
    ("decode", "window1_ns", "Window 1 of the first bit, inh opening to int1 opening (switch edges)", "ns", 3),
    ("decode", "residual_mv", "Vcin just before cmp closes, largest of bits 1 to 15", "mV", 3),
    ("gm", "gm_slope_us", "Gm_eff from the mid-window slope (5 to 25 ns), wake left out", "uS", 1),
    ("comparator", "gain", "Comparator preamplifier gain", "", 1),
    ("comparator", "delay_ns", "Comparator decision delay, latch to dec", "ns", 2),
    ("comparator", "idd_ua", "Comparator supply current", "uA", 1),
    ("cm_step", "cm_overshoot_pct", "CM overshoot after a 20 mV vcmref step", "%", 1),
    ("startup", "cm_final_v", "Output common mode at the end of start-up", "V", 3),
]


class DatasheetError(Exception):
    pass


# READERS
def read_text(path):
    try:
        with open(path, encoding="utf-8") as handle:
            return handle.read()
    except OSError as error:
        raise DatasheetError(f"{path}: cannot read ({error.strerror})") from None


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: '{text}' is not a finite number")
    return value


def read_log(path):
    """Figures (`name = number` lines) and `#` comment lines of a post.log or command.log."""
    figures, comments = {}, []
    for count, line in enumerate(read_text(path).splitlines(), start=1):
        text = line.strip()
        if text.startswith("#"):
            comments.append(text)
            continue
        if "=" not in text:
            continue
        match = FIGURE.match(text)
        if not match:
            raise DatasheetError(f"{path}:{count}: garbled line '{text}'")
        name = match.group(1)
        if name in figures:
            raise DatasheetError(f"{path}:{count}: {name} given twice")
        figures[name] = number(match.group(2), f"{path}:{count}")
    return figures, comments


def figure(figures, name, path):
    if name not in figures:
        raise DatasheetError(f"{path}: no figure {name}")
    return figures[name]


def read_values(path):
    """Each row's (where, value, unit) entries from signoff's values.csv."""
    lines = read_text(path).splitlines()
    reader = csv.reader(lines)
    if next(reader, None) != VALUES_HEADER:
        raise DatasheetError(f"{path}: the header is not {','.join(VALUES_HEADER)}")
    rows = {}
    for count, fields in enumerate(reader, start=2):
        if len(fields) != len(VALUES_HEADER) or not fields[0] or not fields[1]:
            raise DatasheetError(f"{path}:{count}: garbled line '{lines[count - 1]}'")
        name, where, value, unit, _ = fields
        rows.setdefault(name, []).append((where, number(value, f"{path}:{count}"), unit))
    if not rows:
        raise DatasheetError(f"{path}: no rows")
    return rows


def read_json(path):
    try:
        return json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: not JSON ({error.msg}, line {error.lineno})") from None


def read_table_status(path):
    """Status column of signoff's spec/table.md, by the row's description."""
    statuses = {}
    lines = read_text(path).splitlines()
    rows = [line for line in lines if line.startswith("|")]
    if len(rows) < 3 or "Status" not in rows[0]:
        raise DatasheetError(f"{path}: no table with a Status column")
    for line in rows[2:]:
        cells = [cell.strip() for cell in re.split(r"(?<!\\)\|", line.strip().strip("|"))]
        if len(cells) < 2:
            raise DatasheetError(f"{path}: unparsed line {line!r}")
        statuses[cells[0].replace("\\|", "|")] = cells[-1]
    return statuses


def read_ber(path):
    lines = read_text(path).splitlines()
    reader = csv.reader(lines)
    if next(reader, None) != BER_HEADER:
        raise DatasheetError(f"{path}: the header is not {','.join(BER_HEADER)}")
    points = []
    for count, fields in enumerate(reader, start=2):
        if len(fields) != len(BER_HEADER):
            raise DatasheetError(f"{path}:{count}: garbled line '{lines[count - 1]}'")
        point = [number(field, f"{path}:{count}") for field in fields]
        if not all(0 <= ber <= 1 for ber in point[1:]):
            raise DatasheetError(f"{path}:{count}: a BER outside 0 to 1")
        points.append(point)
    if len(points) < 2:
        raise DatasheetError(f"{path}: fewer than two points")
    return points


def read_samples(folder, bench, count):
    """vos_mv of each mismatch sample of an offset bench, in sample order."""
    pattern = re.compile(r"^tt_sample_(\d+)$")
    try:
        names = os.listdir(folder)
    except OSError as error:
        raise DatasheetError(f"{folder}: cannot read ({error.strerror})") from None
    samples = {}
    for name in names:
        match = pattern.match(name)
        if match:
            path = os.path.join(folder, name, "post.log")
            samples[int(match.group(1))] = figure(read_log(path)[0], "vos_mv", path)
    if len(samples) != count:
        raise DatasheetError(f"{folder}: {len(samples)} samples of {bench}, the row has {count}")
    return [samples[key] for key in sorted(samples)]


def read_config(root, name):
    """Corners and rows of a signoff configuration and the limits file it includes."""
    path = os.path.join(root, name)
    try:
        data = tomllib.loads(read_text(path))
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    corners, rows = [], {}
    if "include" in data:
        corners, rows = read_config(root, data["include"])
    corners += [corner["name"] for corner in data.get("corner", [])]
    for spec in data.get("spec", []):
        rows[spec["name"]] = dict(spec, locked=name.endswith(".limits.toml"))
    return corners, rows


# STATISTICS
def per_corner(values, name, corners, path):
    """A row's value at each of its corners, in the configuration's order."""
    if name not in values:
        raise DatasheetError(f"{path}: no row {name}")
    found = {}
    for where, value, _ in values[name]:
        if where not in corners:
            raise DatasheetError(f"{path}: row {name} at '{where}', which is not one of its corners")
        if where in found:
            raise DatasheetError(f"{path}: row {name} at {where} twice")
        found[where] = value
    missing = [corner for corner in corners if corner not in found]
    if missing:
        raise DatasheetError(f"{path}: row {name} has no value at {', '.join(missing)}")
    return {corner: found[corner] for corner in corners}


def per_sample(values, name, corners, samples, path):
    """A row held by every mismatch sample: its nominal value at each corner and every value,
    nominal and samples, in one list. Each corner must have its nominal value and exactly
    `samples` samples, numbered 1 to `samples`."""
    nominal, found = {}, {}
    for where, value, _ in values.get(name, []):
        corner, _, number = where.partition(" sample ")
        if corner not in corners:
            raise DatasheetError(f"{path}: row {name} at '{where}', which is not one of its corners")
        key = (corner, number)
        if key in found:
            raise DatasheetError(f"{path}: row {name} at {where} twice")
        found[key] = value
        if not number:
            nominal[corner] = value
    if name not in values:
        raise DatasheetError(f"{path}: no row {name}")
    wanted = {(corner, str(k) if k else "") for corner in corners for k in range(samples + 1)}
    missing = sorted(wanted - set(found))
    extra = sorted(set(found) - wanted)
    if missing or extra:
        names = [f"{c} sample {k}" if k else c for c, k in missing + extra]
        raise DatasheetError(f"{path}: row {name} has {'no value' if missing else 'an unexpected value'} "
                             f"at {', '.join(names)}")
    return {corner: nominal[corner] for corner in corners}, list(found.values())


def spread(by_corner):
    """Least, typical (tt) and greatest of a row's values."""
    if "tt" not in by_corner:
        raise DatasheetError("no value at tt")
    values = list(by_corner.values())
    return min(values), by_corner["tt"], max(values)


def bound(samples):
    """Mean, sigma (n - 1) and |mean| + 3 sigma of mismatch samples."""
    if len(samples) < 2:
        raise DatasheetError("fewer than two samples")
    mean = statistics.fmean(samples)
    sigma = statistics.stdev(samples)
    return mean, sigma, abs(mean) + 3 * sigma


def bound_from_row(values, name, path):
    """|mean| + 3 sigma from a statistic row's two entries, mean - 3 sigma and mean + 3 sigma."""
    entries = values.get(name)
    if not entries or len(entries) != 2 or any(not where.startswith("tt") for where, _, _ in entries):
        raise DatasheetError(f"{path}: row {name} is not two bounds at tt")
    low, high = sorted(value for _, value, _ in entries)
    return abs((low + high) / 2) + (high - low) / 2


def agree(first, second, what, tolerance=1e-3):
    if abs(first - second) > tolerance * max(abs(first), abs(second), 1e-12):
        raise DatasheetError(f"{what}: {first:g} and {second:g} disagree")


# FORMATTING
def fixed(value, digits):
    return DASH if value is None else f"{value:.{digits}f}"


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if row.get("statistic") == "3sigma":
        text = f"<= {high:g}"
    elif low is not None and high is not None:
        text = f"= {low:g}" if low == high else f"{low:g} to {high:g}"
    elif low is not None:
        text = f">= {low:g}"
    elif high is not None:
        text = f"<= {high:g}"
    else:
        return "none"
    return text if row["locked"] else f"{text} (project)"


def status_text(met, stretch):
    if met:
        return "met (stretch)" if stretch else "met"
    return "**not met** (stretch, gates nothing)" if stretch else "**not met**"


def table(head, lines):
    out = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    out += ["| " + " | ".join(line) + " |" for line in lines]
    return "\n".join(out)


def run_date(path):
    try:
        stamp = os.path.getmtime(path)
    except OSError as error:
        raise DatasheetError(f"{path}: cannot read ({error.strerror})") from None
    return datetime.datetime.fromtimestamp(stamp, datetime.timezone.utc).date().isoformat()


# RUNS
class Run:
    """One signoff run: its configuration, values.csv, report.json and run folders."""

    def __init__(self, runs, root, name, config):
        self.name = name
        self.config = config
        self.folder = os.path.join(runs, name)
        self.spec = os.path.join(self.folder, "spec")
        self.values_path = os.path.join(self.spec, "values.csv")
        self.report_path = os.path.join(self.folder, "report.json")
        self.corners, self.rows = read_config(root, config)
        self.values = read_values(self.values_path)
        self.report = read_json(self.report_path)
        if not isinstance(self.report, dict) or "verdict" not in self.report:
            raise DatasheetError(f"{self.report_path}: no verdict")
        self.date = run_date(self.report_path)
        self.judged = {item.get("name"): item.get("status")
                       for item in self.report.get("checks", {}).get("spec", {}).get("items", [])}
        self.table_path = os.path.join(self.spec, "table.md")
        self.table_status = read_table_status(self.table_path)

    def command(self):
        return f"`signoff run {self.config}` of {self.date}"

    def row(self, name):
        if name not in self.rows:
            raise DatasheetError(f"{self.config}: no row {name}")
        return self.rows[name]

    def bench(self, name):
        return self.row(name)["figure"].split(".")[0]

    def corners_of(self, name):
        return self.row(name).get("corners", self.corners)

    def by_corner(self, name):
        return per_corner(self.values, name, self.corners_of(name), self.values_path)

    def unit(self, name):
        units = {unit for _, _, unit in self.values.get(name, [])}
        wanted = self.row(name).get("unit", "")
        if units != {wanted}:
            raise DatasheetError(f"{self.values_path}: row {name} in {sorted(units)}, "
                                 f"configured in '{wanted}'")
        return wanted

    def met(self, name):
        """signoff's own judgement of a row: the report's item, or for a stretch row (which
        the report leaves out) the status column of its table.md."""
        status = self.judged.get(name)
        if status in ("pass", "fail"):
            return status == "pass"
        about = self.row(name).get("about")
        found = self.table_status.get(about)
        if found is None:
            raise DatasheetError(f"row {name}: judged neither in {self.report_path} nor in {self.table_path}")
        if found.startswith("met"):
            return True
        if found.startswith(("missed", "not measured")):
            return False
        raise DatasheetError(f"{self.table_path}: row {name} has the status '{found}'")

    def log(self, bench, corner, log="post.log"):
        path = os.path.join(self.spec, bench, corner, log)
        return read_log(path), path


# ELECTRICAL CHARACTERISTICS
CHARACTERISTIC_HEAD = ["parameter", "min", "typ", "max", "unit", "limit", "netlist", "run", "status"]


def characteristic(run, names, label, digits, netlist):
    """One line of the electrical tables: min, typ, max, unit, limit, netlist, run, status."""
    name = names[0]
    row = run.row(name)
    unit = run.unit(name)
    met_all = True
    for each in names:
        met_all &= run.met(each)

    if row.get("statistic") == "3sigma":
        least = greatest = None
        typical = bound_from_row(run.values, name, run.values_path)
    elif row.get("samples"):
        nominal, every = per_sample(run.values, name, run.corners_of(name), row["samples"], run.values_path)
        if "tt" not in nominal:
            raise DatasheetError(f"row {name}: no value at tt")
        least, typical, greatest = min(every), nominal["tt"], max(every)
    else:
        values = run.by_corner(name)
        if list(values) == ["tt"] and name in SPREAD_FROM_BENCH:
            bench, wanted = run.bench(name), SPREAD_FROM_BENCH[name]
            values = {}
            for corner in run.corners:
                (figures, _), path = run.log(bench, corner)
                values[corner] = figure(figures, wanted, path)
            agree(values["tt"], run.by_corner(name)["tt"], f"{name} at tt in values.csv and the {bench} run")
        least, typical, greatest = spread(values)
        if len(values) == 1:
            least = greatest = None
    return {"parameter": label, "min": fixed(least, digits), "typ": fixed(typical, digits),
            "max": fixed(greatest, digits), "unit": unit or DASH, "limit": limit_text(row),
            "netlist": netlist, "run": run.name, "status": status_text(met_all, row.get("stretch", False))}


def characteristic_line(entry):
    return [entry[key] for key in CHARACTERISTIC_HEAD]


def electrical_tables(runs, model_netlist, extra):
    """The tables of section Electrical characteristics; every row of both runs must be placed."""
    placed = {name: set() for name in runs}
    out = []
    for heading, entries in GROUPS:
        lines = []
        for run_name, names, label, digits in entries:
            run = runs[run_name]
            bench = run.bench(names[0])
            if bench != "model" and bench not in NETLIST:
                raise DatasheetError(f"row {names[0]}: bench {bench} has no netlist in the datasheet")
            netlist = f"model vs {model_netlist} core" if bench == "model" else NETLIST[bench]
            lines.append(characteristic_line(characteristic(run, names, label, digits, netlist)))
            placed[run_name].update(names)
        lines += [characteristic_line(entry) for entry in extra.get(heading, [])]
        out.append(f"### {heading}\n\n{table(CHARACTERISTIC_HEAD, lines)}")
    for name, run in runs.items():
        left = sorted(set(run.rows) - placed[name])
        if left:
            raise DatasheetError(f"{run.config}: rows {', '.join(left)} have no place in the datasheet")
    return "\n\n".join(out)


def other_table(run):
    lines = []
    for bench, name, label, unit, digits in OTHERS:
        values = {}
        for corner in run.corners:
            (figures, _), path = run.log(bench, corner)
            values[corner] = figure(figures, name, path)
        least, typical, greatest = spread(values)
        lines.append([label, fixed(least, digits), fixed(typical, digits), fixed(greatest, digits),
                      unit or DASH, NETLIST[bench]])
    return table(["parameter", "min", "typ", "max", "unit", "netlist"], lines)


def corner_table(root, config):
    path = os.path.join(root, config)
    data = tomllib.loads(read_text(path))
    if "include" in data:
        path = os.path.join(root, data["include"])
        data = tomllib.loads(read_text(path))
    lines = []
    for corner in data.get("corner", []):
        try:
            passives = ", ".join(f"{kind} {corner[kind]}" for kind in ("res", "cap") if kind in corner)
            lines.append([corner["name"], corner["process"], f"{corner['vdd']:g}", f"{corner['temp']:g}",
                          passives or "typical"])
        except KeyError as error:
            raise DatasheetError(f"{path}: a corner has no {error.args[0]}") from None
    return table(["corner", "devices", "vdd, V", "temperature, C", "resistors and capacitors"], lines)


# FLOW
def flow_figures(run):
    folders = sorted(glob.glob(os.path.join(run.spec, "flow", "*", "")))
    if not folders:
        raise DatasheetError(f"{os.path.join(run.spec, 'flow')}: no run folder of the flow bench")
    if len(folders) > 1:
        raise DatasheetError(f"{os.path.join(run.spec, 'flow')}: {len(folders)} run folders, one expected")
    path = os.path.join(folders[0], "command.log")
    figures, _ = read_log(path)
    found = {name: figure(figures, name, path)
             for name in ("setup_slack_ns", "hold_slack_ns", "route_violations", "power_uw")}
    for row, name in (("flow_setup_slack", "setup_slack_ns"), ("flow_hold_slack", "hold_slack_ns"),
                      ("flow_route", "route_violations")):
        agree(run.by_corner(row)["tt"], found[name], f"{row} in values.csv and {path}")
    return found


# MODEL
def noise_total(comments, path):
    """Total sigma of V_demod, in uV, from the model's '# noise:' estimate line."""
    found = [match for match in map(NOISE.match, comments) if match]
    if len(found) != 1:
        raise DatasheetError(f"{path}: {len(found)} '# noise: ... total' lines, one expected")
    return number(found[0].group(1), path)


def model_runs(run):
    """Parameters, figures and BER curve of the model bench at each corner of its rows."""
    found = {}
    for corner in run.corners_of("model_agreement"):
        folder = os.path.join(run.spec, "model", corner)
        if not os.path.isdir(folder):
            raise DatasheetError(f"{folder}: no run folder of the model bench")
        params_path = os.path.join(folder, "params.json")
        params = read_json(params_path)
        for key in ("gm_eff_s", "tau_s", "pulse_error_150", "x_v"):
            value = params.get(key) if isinstance(params, dict) else None
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise DatasheetError(f"{params_path}: no number {key}")
        if params.get("corner") != corner:
            raise DatasheetError(f"{params_path}: corner {params.get('corner')!r} in the folder of {corner}")
        if params.get("netlist") not in MODEL_CORE:
            raise DatasheetError(f"{params_path}: netlist {params.get('netlist')!r}")
        (figures, comments), log_path = run.log("model", corner, "command.log")
        entry = {name: figure(figures, name, log_path)
                 for name in ("agree_pct", "ber_loss_db", "ber_loss_limit_db", "ebn0_ideal_db", "ebn0_model_db",
                              "model_gm_us")}
        agree(entry["model_gm_us"], params["gm_eff_s"] * 1e6, f"model Gm in {log_path} and {params_path}")
        for row, name in (("model_agreement", "agree_pct"), ("model_ber_loss", "ber_loss_db")):
            agree(run.by_corner(row)[corner], entry[name], f"{row} at {corner} in values.csv and {log_path}")
        entry.update(params=params, core=MODEL_CORE[params["netlist"]],
                     noise_uv=noise_total(comments, log_path))
        for key, name in (("ber", "ber.csv"), ("ber_limit", "ber_limit.csv")):
            ber_path = os.path.join(folder, name)
            entry[key] = read_ber(ber_path)
            if not any(point[1] > 0 for point in entry[key]):
                raise DatasheetError(f"{ber_path}: no point with errors")
        found[corner] = entry
    if "tt" not in found:
        raise DatasheetError(f"{os.path.join(run.spec, 'model')}: no run at tt")
    netlists = {entry["core"] for entry in found.values()}
    if len(netlists) != 1:
        raise DatasheetError(f"{os.path.join(run.spec, 'model')}: parameters from mixed netlists")
    return found, netlists.pop()


def model_table(models):
    lines = []
    for corner, entry in models.items():
        params = entry["params"]
        lines.append([corner, entry["core"], f"{params['gm_eff_s'] * 1e6:.1f}",
                      f"{params['tau_s'] * 1e9:.0f}", f"{params['pulse_error_150'] * 100:.2f}",
                      f"{params['x_v'] * 1e3:.2f}", f"{entry['noise_uv']:.0f}", f"{entry['agree_pct']:.2f}",
                      f"{entry['ber_loss_db']:.2f}", f"{entry['ber_loss_limit_db']:.2f}"])
    return table(["corner", "core", "Gm_eff, uS", "tau, ns", "compression at 150 mV, %", "X, mV",
                  "noise sigma of V_demod (estimate), uV", "agreement, %", "BER loss at 1e-3, dB",
                  "BER loss at the offset limit, dB"], lines)


# PLOTS
def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def save(fig, path):
    fig.tight_layout()
    fig.savefig(path, dpi=100, metadata={"Software": None})
    pyplot().close(fig)


def plot_gm(path, corners, gm_eff, gm_core, model_gm, limit):
    plt = pyplot()
    fig, axes = plt.subplots(figsize=(7, 3.4))
    positions = list(range(len(corners)))
    axes.plot([x - 0.1 for x in positions], [gm_eff[c] for c in corners], "o",
              label="gm bench, extracted core with bias")
    axes.plot(positions, [gm_core[c] for c in corners], "s", mfc="none",
              label="gm_core, extracted core alone")
    if model_gm:
        axes.plot([x + 0.1 for x in positions], [model_gm.get(c, math.nan) for c in corners], "x", ms=9,
                  label="model parameter Gm_eff")
    axes.axhline(limit, color="k", ls="--", lw=1, label=f"limit {limit:g} uS")
    axes.set_xticks(positions, corners)
    axes.set_ylim(0, 1.15 * max(list(gm_eff.values()) + list(gm_core.values())))
    axes.set_ylabel("Gm_eff, uS")
    axes.set_title("Gm_eff over the corners")
    axes.grid(True, axis="y", alpha=0.3)
    axes.legend(loc="lower right", fontsize=8)
    save(fig, path)


def plot_offset(path, samples, limit):
    plt = pyplot()
    fig, axes = plt.subplots(figsize=(7, 3.4))
    edges = [k - 15.5 for k in range(32)]
    for (label, values), style in zip(samples.items(), ({"alpha": 0.6}, {"histtype": "step", "lw": 2})):
        _, _, bound_mv = bound(values)
        axes.hist(values, bins=edges, label=f"{label}: |mean| + 3 sigma = {bound_mv:.2f} mV", **style)
    for side in (-limit, limit):
        axes.axvline(side, color="k", ls="--", lw=1)
    axes.set_xlabel("offset, mV of V0d - V1d")
    axes.set_ylabel("samples")
    axes.set_title(f"Decision offset, {len(next(iter(samples.values())))} mismatch samples at tt "
                   f"(limit ±{limit:g} mV)")
    axes.legend(fontsize=8)
    save(fig, path)


def plot_ber(path, models):
    plt = pyplot()
    fig, axes = plt.subplots(figsize=(7, 3.8))
    ideal = models["tt"]["ber"]
    axes.semilogy([p[0] for p in ideal], [p[2] for p in ideal], "k-", label="ideal energy detector")
    for corner, entry in models.items():
        points = [p for p in entry["ber"] if p[1] > 0]
        line, = axes.semilogy([p[0] for p in points], [p[1] for p in points], "o-", ms=4,
                              label=f"model, {corner} ({entry['core']} core)")
        points = [p for p in entry["ber_limit"] if p[1] > 0]
        axes.semilogy([p[0] for p in points], [p[1] for p in points], "s--", ms=3, mfc="none",
                      color=line.get_color(), label=f"model, {corner}, offset at the limit")
    axes.axhline(1e-3, color="grey", ls=":", lw=1)
    counted = [p for entry in models.values() for key in ("ber", "ber_limit") for p in entry[key] if p[1] > 0]
    axes.set_xlim(min(p[0] for p in ideal) - 0.25, max(p[0] for p in counted) + 0.75)
    axes.set_ylim(max(min(p[1] for p in counted) / 5, 1e-7), 2 * max(p[1] for p in counted + ideal))
    axes.set_xlabel("Eb/N0, dB")
    axes.set_ylabel("BER")
    axes.set_title("Model BER against the ideal energy detector")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    save(fig, path)


# TEMPLATE
def fill(template, fields, path):
    names = set(PLACEHOLDER.findall(template))
    missing = sorted(names - set(fields))
    if missing:
        raise DatasheetError(f"{path}: no value for {', '.join(missing)}")
    return PLACEHOLDER.sub(lambda match: fields[match.group(1)], template)


def build(runs_folder, out, root=ROOT):
    sawgrass = Run(runs_folder, root, "sawgrass", "signoff/sawgrass.toml")
    core = Run(runs_folder, root, "core", "signoff/core.toml")
    runs = {"sawgrass": sawgrass, "core": core}
    for image in ("bpi_core.png", "decode_tt.png"):
        if not os.path.isfile(os.path.join(root, "doc", "img", image)):
            raise DatasheetError(f"{os.path.join(root, 'doc', 'img', image)}: missing")

    # offset samples
    offset_lines, samples = [], {}
    for bench, row, label in (("offset", "offset", "extracted core"),
                              ("offset_sch", "offset_schematic", "schematic core")):
        values = read_samples(os.path.join(sawgrass.spec, bench), bench, sawgrass.row(row)["samples"])
        mean, sigma, _ = bound(values)
        # the bound as signoff judged it (its row), beside the samples' own mean and sigma
        bound_mv = bound_from_row(sawgrass.values, row, sawgrass.values_path)
        worst = max(range(len(values)), key=lambda k: abs(values[k]))
        samples[label] = values
        offset_lines.append([bench, NETLIST[bench], str(len(values)), f"{mean:.2f}", f"{sigma:.2f}",
                             f"{bound_mv:.2f}", f"{values[worst]:.2f}"])

    # model and flow
    models, model_netlist = model_runs(sawgrass)
    flow = flow_figures(sawgrass)

    # power
    analog_mw = sawgrass.by_corner("power")["tt"]
    generator_mw = flow["power_uw"] / 1e3
    total_mw = analog_mw + generator_mw
    energy_pj = total_mw * 1e-3 / BIT_RATE * 1e12
    extra = {"Power at 5 Mbit/s": [
        {"parameter": "Phase generator power, 100 MHz, typical Liberty", "min": DASH,
         "typ": f"{generator_mw:.3f}", "max": DASH, "unit": "mW", "limit": "none", "netlist": NETLIST["flow"],
         "run": "sawgrass", "status": "information"},
        {"parameter": "Total power of the IP, analog top at tt and phase generator", "min": DASH,
         "typ": f"{total_mw:.3f}", "max": DASH, "unit": "mW", "limit": "none",
         "netlist": "extracted core and flow", "run": "sawgrass", "status": "information"},
        {"parameter": "Total energy per bit of the IP", "min": DASH, "typ": f"{energy_pj:.1f}", "max": DASH,
         "unit": "pJ", "limit": "none", "netlist": "extracted core and flow", "run": "sawgrass",
         "status": "information"},
    ]}
    electrical = electrical_tables(runs, model_netlist, extra)

    # layout
    area = core.report.get("figures", {}).get("bpi_core.area_um2")
    if area is None:
        area_text = f"The core run ({core.command()}) recorded no area."
    else:
        area_text = (f"The drawn core covers {number(str(area), core.report_path):,.0f} um2 "
                     f"({core.command()}, verdict {core.report['verdict']}).")

    checks = []
    for check in ("drc", "lvs"):
        found = core.report.get("checks", {}).get(check)
        if not isinstance(found, dict) or "status" not in found:
            raise DatasheetError(f"{core.report_path}: no {check} check")
        texts = "; ".join(item.get("text", "") for item in found.get("items", []))
        checks.append(f"{check.upper()} {found['status']}" + (f" ({texts})" if texts else ""))

    # text
    tt = models["tt"]
    gm_eff = sawgrass.by_corner("gm_eff")
    gm_core = core.by_corner("gm_core")
    startup = sawgrass.by_corner("startup")
    fields = {
        "sawgrass_run": f"{sawgrass.command()} (verdict {sawgrass.report['verdict']})",
        "core_run": f"{core.command()} (verdict {core.report['verdict']})",
        "sawgrass_command": sawgrass.command(),
        "core_command": core.command(),
        "corner_table": corner_table(root, sawgrass.config),
        "electrical_tables": electrical,
        "other_table": other_table(sawgrass),
        "analog_mw": f"{analog_mw:.3f}",
        "generator_mw": f"{generator_mw:.3f}",
        "total_mw": f"{total_mw:.3f}",
        "total_pj": f"{energy_pj:.1f}",
        "offset_table": table(["bench", "netlist", "samples", "mean, mV", "sigma, mV",
                               "\\|mean\\| + 3 sigma, mV", "worst sample, mV"], offset_lines),
        "model_table": model_table(models),
        "model_netlist": model_netlist,
        "model_corners": ", ".join(models),
        "ebn0_ideal_tt": f"{tt['ebn0_ideal_db']:.2f}",
        "ebn0_model_tt": f"{tt['ebn0_model_db']:.2f}",
        "ber_loss_tt": f"{tt['ber_loss_db']:.2f}",
        "ber_loss_limit_tt": f"{tt['ber_loss_limit_db']:.2f}",
        "offset_limit": f"{sawgrass.row('offset')['max']:g}",
        "gm_least": f"{min(gm_eff.values()):.1f}",
        "gm_least_corner": min(gm_eff, key=gm_eff.get),
        "area_text": area_text,
        "core_checks": ", ".join(checks),
        "startup_max": f"{max(startup.values()):.0f}",
        "startup_limit": f"{sawgrass.row('startup')['max']:g}",
    }
    template_path = os.path.join(root, TEMPLATE)
    header = (f"<!-- Generated by scripts/datasheet.py from {TEMPLATE} and the runs "
              f"{sawgrass.command()} and {core.command()} (read from {runs_folder}); do not edit. -->\n")
    text = header + fill(read_text(template_path), fields, template_path)

    # plots and datasheet
    images = os.path.join(out, "img")
    os.makedirs(images, exist_ok=True)
    model_gm = {corner: entry["params"]["gm_eff_s"] * 1e6 for corner, entry in models.items()}
    plot_gm(os.path.join(images, "gm_corners.png"), sawgrass.corners, gm_eff, gm_core, model_gm,
            sawgrass.row("gm_eff")["min"])
    plot_offset(os.path.join(images, "offset_hist.png"), samples, sawgrass.row("offset")["max"])
    plot_ber(os.path.join(images, "ber.png"), models)
    with open(os.path.join(out, "datasheet.md"), "w", encoding="utf-8") as handle:
        handle.write(text)
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description="The datasheet and its plots, from the sign-off runs.")
    parser.add_argument("--runs", required=True, help="the folder of the signoff runs (build/signoff)")
    parser.add_argument("--out", required=True, help="where datasheet.md and img/ are written")
    args = parser.parse_args(argv)
    try:
        build(args.runs, args.out)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"datasheet: wrote {os.path.join(args.out, 'datasheet.md')} and {os.path.join(args.out, 'img')}/")
    return 0


if __name__ == "__main__":
    sys.exit(main())
