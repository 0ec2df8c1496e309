"""Known answers and bad inputs for the datasheet's readers and statistics (scripts/datasheet.py)."""
import math
import os
import sys
import types

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import datasheet as d  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "datasheet")
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]


def case(name):
    return os.path.join(CASES, name)


def write_samples(root, values, text=None):
    for number, value in enumerate(values, start=1):
        folder = root / f"tt_sample_{number}"
        folder.mkdir()
        (folder / "post.log").write_text(text if text is not None else f"vos_mv = {value}\nzero_mv = 0.1\n")
    return str(root)


# MIN, TYP, MAX
@pytest.mark.parametrize("row", ["gm_eff", "gm_core"])
def test_spread_in_both_orders(row):
    values = d.read_values(case("values.csv"))
    by_corner = d.per_corner(values, row, CORNERS, "values.csv")
    assert d.spread(by_corner) == (250.5, 300.0, 400.0)


def test_spread_keeps_signs():
    values = d.read_values(case("values.csv"))
    assert d.spread(d.per_corner(values, "cm_error", CORNERS, "values.csv")) == (-3.5, 1.5, 2.0)


def sample_values(tmp_path, rows):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"loop_ni,{w},{v},V,schematic\n" for w, v in rows))
    return d.read_values(str(path))


@pytest.mark.parametrize("low_first", [True, False])
def test_per_sample_known_answer_in_both_orders(tmp_path, low_first):
    rows = [("tt", 0.8), ("tt sample 1", 0.7), ("tt sample 2", 0.9),
            ("ss_cold", 0.6), ("ss_cold sample 1", 0.55), ("ss_cold sample 2", 0.65)]
    if not low_first:
        rows[1], rows[2] = ("tt sample 1", 0.9), ("tt sample 2", 0.7)
        rows[4], rows[5] = ("ss_cold sample 1", 0.65), ("ss_cold sample 2", 0.55)
    nominal, every = d.per_sample(sample_values(tmp_path, rows), "loop_ni", ["tt", "ss_cold"], 2, "v")
    assert nominal == {"tt": 0.8, "ss_cold": 0.6}
    assert (min(every), max(every)) == (0.55, 0.9)


def test_per_sample_missing_sample_fails(tmp_path):
    rows = [("tt", 0.8), ("tt sample 1", 0.7)]
    with pytest.raises(d.DatasheetError, match="tt sample 2"):
        d.per_sample(sample_values(tmp_path, rows), "loop_ni", ["tt"], 2, "v")


def test_per_sample_missing_nominal_fails(tmp_path):
    rows = [("tt sample 1", 0.7), ("tt sample 2", 0.9)]
    with pytest.raises(d.DatasheetError, match="no value at tt"):
        d.per_sample(sample_values(tmp_path, rows), "loop_ni", ["tt"], 2, "v")


def test_per_sample_unknown_corner_fails(tmp_path):
    rows = [("tt", 0.8), ("tt sample 1", 0.7), ("ff_hot sample 1", 0.7)]
    with pytest.raises(d.DatasheetError, match="not one of its corners"):
        d.per_sample(sample_values(tmp_path, rows), "loop_ni", ["tt"], 1, "v")


def test_spread_needs_tt():
    with pytest.raises(d.DatasheetError):
        d.spread({"ss_cold": 1.0, "ff_cold": 2.0})


def test_missing_corner_fails():
    values = d.read_values(case("values.csv"))
    with pytest.raises(d.DatasheetError, match="no value at ss_fast"):
        d.per_corner(values, "gm_eff", CORNERS + ["ss_fast"], "values.csv")


def test_unknown_corner_fails():
    values = d.read_values(case("values.csv"))
    with pytest.raises(d.DatasheetError):
        d.per_corner(values, "gm_eff", ["tt", "ss_cold", "ss_hot"], "values.csv")


def test_missing_row_fails():
    values = d.read_values(case("values.csv"))
    with pytest.raises(d.DatasheetError, match="no row ramp_linearity"):
        d.per_corner(values, "ramp_linearity", CORNERS, "values.csv")


# MEAN + 3 SIGMA
def test_bound_known_answer():
    mean, sigma, bound = d.bound([1.0, 2.0, 3.0])
    assert (mean, sigma, bound) == pytest.approx((2.0, 1.0, 5.0))


def test_bound_counts_mean_by_magnitude():
    assert d.bound([-1.0, -2.0, -3.0])[2] == pytest.approx(5.0)


def test_bound_uses_sample_sigma():
    assert d.bound([0.0, 2.0])[2] == pytest.approx(1.0 + 3.0 * math.sqrt(2.0))


@pytest.mark.parametrize("row", ["offset", "offset_schematic"])
def test_bound_from_row_in_both_orders(row):
    assert d.bound_from_row(d.read_values(case("values.csv")), row, "values.csv") == pytest.approx(10.5)


def test_bound_from_a_corner_row_fails():
    with pytest.raises(d.DatasheetError):
        d.bound_from_row(d.read_values(case("values.csv")), "gm_eff", "values.csv")


def test_samples_in_order(tmp_path):
    assert d.read_samples(write_samples(tmp_path, [1.5, -2.0, 0.5]), "offset", 3) == [1.5, -2.0, 0.5]


def test_sample_count_must_match(tmp_path):
    with pytest.raises(d.DatasheetError, match="2 samples"):
        d.read_samples(write_samples(tmp_path, [1.0, 2.0]), "offset", 30)


def test_garbled_sample_fails(tmp_path):
    with pytest.raises(d.DatasheetError):
        d.read_samples(write_samples(tmp_path, [1.0, 2.0], "vos_mv = abc\n"), "offset", 2)


def test_sample_without_reading_fails(tmp_path):
    with pytest.raises(d.DatasheetError, match="no figure vos_mv"):
        d.read_samples(write_samples(tmp_path, [1.0, 2.0], "zero_mv = 0.1\n"), "offset", 2)


# LIMITS AND STATUS
@pytest.mark.parametrize("row, text", [
    ({"min": 250, "locked": True}, ">= 250"), ({"max": 10, "locked": True}, "<= 10"),
    ({"min": 16, "max": 16, "locked": True}, "= 16"),
    ({"min": -30, "max": 30, "locked": False}, "-30 to 30 (project)"),
    ({"min": -15, "max": 15, "statistic": "3sigma", "locked": True}, "<= 15"), ({"locked": True}, "none")])
def test_limit_text(row, text):
    assert d.limit_text(row) == text


def test_status_marks_misses_and_stretch():
    assert d.status_text(True, False) == "met"
    assert "not met" in d.status_text(False, False)
    assert "stretch" in d.status_text(False, True) and "not met" in d.status_text(False, True)


# LOGS
def test_command_log_figures_and_noise():
    figures, comments = d.read_log(case("command.log"))
    assert figures == {"model_gm_us": 432.24, "agree_pct": 1.584, "ebn0_ideal_db": 17.94,
                       "ber_loss_db": 0.234}
    assert d.noise_total(comments, "command.log") == pytest.approx(1334.0)


def test_noise_line_missing_fails():
    with pytest.raises(d.DatasheetError):
        d.noise_total(["# corner tt, schematic"], "command.log")


def test_garbled_log_line_fails():
    with pytest.raises(d.DatasheetError, match="is not a number"):
        d.read_log(case("command_garbled.log"))


def test_log_line_twice_fails(tmp_path):
    path = tmp_path / "post.log"
    path.write_text("gm_us = 1\ngm_us = 2\n")
    with pytest.raises(d.DatasheetError, match="twice"):
        d.read_log(str(path))


def test_ber_curve():
    points = d.read_ber(case("ber.csv"))
    assert points[1] == [17.94, 0.00157, 0.001]
    assert len(points) == 3


@pytest.mark.parametrize("name", ["values_garbled.csv", "values_short.csv", "values_header.csv"])
def test_garbled_values_fail(name):
    with pytest.raises(d.DatasheetError):
        d.read_values(case(name))


def test_garbled_ber_fails():
    with pytest.raises(d.DatasheetError):
        d.read_ber(case("ber_garbled.csv"))


@pytest.mark.parametrize("reader", [d.read_values, d.read_log, d.read_ber, d.read_json])
def test_missing_file_fails(reader):
    with pytest.raises(d.DatasheetError, match="cannot read"):
        reader(case("none.csv"))


# FLOW
def flow_run(root, setup=0.1633):
    return types.SimpleNamespace(spec=str(root), by_corner=lambda row: {
        "flow_setup_slack": {"tt": setup}, "flow_hold_slack": {"tt": 0.2486}, "flow_route": {"tt": 0.0}}[row])


def write_flow(root, folder="tt", power="power_uw = 219.42\n"):
    path = root / "flow" / folder
    path.mkdir(parents=True)
    (path / "command.log").write_text("# flow: sky130hd\nsetup_slack_ns = 0.1633\nhold_slack_ns = 0.2486\n"
                                      "route_violations = 0\n" + power)


def test_flow_figures(tmp_path):
    write_flow(tmp_path)
    assert d.flow_figures(flow_run(tmp_path))["power_uw"] == pytest.approx(219.42)


def test_flow_missing_fails(tmp_path):
    with pytest.raises(d.DatasheetError, match="no run folder"):
        d.flow_figures(flow_run(tmp_path))


def test_flow_without_power_fails(tmp_path):
    write_flow(tmp_path, power="")
    with pytest.raises(d.DatasheetError, match="no figure power_uw"):
        d.flow_figures(flow_run(tmp_path))


def test_flow_disagreeing_with_values_fails(tmp_path):
    write_flow(tmp_path)
    with pytest.raises(d.DatasheetError, match="disagree"):
        d.flow_figures(flow_run(tmp_path, setup=-0.1633))


# TEMPLATE
def test_fill_and_unfilled_placeholder():
    assert d.fill("Gm {{ gm }} uS", {"gm": "280.5"}, "t") == "Gm 280.5 uS"
    with pytest.raises(d.DatasheetError, match="no value for area"):
        d.fill("{{gm}} {{area}}", {"gm": "280.5"}, "t")


# ROWS OF A RUN
def tiny_run():
    return d.Run(case("runs"), CASES, "tiny", "signoff/tiny.toml")


def test_row_not_met_at_one_corner():
    line = d.characteristic(tiny_run(), ("gm_eff",), "Gm_eff", 1, "extracted core")
    assert [line[key] for key in ("min", "typ", "max", "unit", "limit", "status")] == \
        ["240.0", "300.0", "300.0", "uS", ">= 250", "**not met**"]


def test_stretch_row_at_tt_spreads_over_the_bench_corners():
    line = d.characteristic(tiny_run(), ("energy_per_bit",), "Energy", 1, "extracted core")
    assert [line[key] for key in ("min", "typ", "max", "status")] == \
        ["166.2", "189.0", "189.0", "**not met** (stretch, gates nothing)"]


def test_project_row_keeps_signs():
    line = d.characteristic(tiny_run(), ("cm_error",), "CM error", 2, "extracted core")
    assert [line[key] for key in ("min", "typ", "max", "limit", "status")] == \
        ["-3.50", "-3.50", "2.00", "-30 to 30 (project)", "met"]


def test_status_is_signoffs_own():
    run = tiny_run()
    run.judged["gm_eff"] = "pass"
    line = d.characteristic(run, ("gm_eff",), "Gm_eff", 1, "extracted core")
    assert line["status"] == "met"


def test_row_judged_nowhere_fails():
    run = tiny_run()
    del run.judged["cm_error"]
    with pytest.raises(d.DatasheetError, match="judged neither"):
        d.characteristic(run, ("cm_error",), "CM error", 2, "extracted core")


def test_table_without_status_column_fails(tmp_path):
    path = tmp_path / "table.md"
    path.write_text("| Row | Limit |\n|---|---|\n| a | b |\n")
    with pytest.raises(d.DatasheetError, match="Status"):
        d.read_table_status(str(path))


def test_run_names_its_command():
    assert tiny_run().command().startswith("`signoff run signoff/tiny.toml` of ")
