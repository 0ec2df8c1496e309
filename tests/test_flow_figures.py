"""Known answers, worst-of picks in both orders and bad inputs for flow/figures.py."""
import itertools
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "flow"))
import figures as f  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "flow")


def case(name):
    return os.path.join(CASES, name)


def text(name):
    with open(case(name), encoding="utf-8") as handle:
        return handle.read()


def run(capsys, timing="timing_slow_setup.rpt", route="route_clean.log", power="power.rpt"):
    status = f.main(["--timing", case(timing), "--route", case(route), "--power", case(power)])
    captured = capsys.readouterr()
    figures = dict(line.split(" = ") for line in captured.out.splitlines() if " = " in line)
    remarks = [line for line in captured.out.splitlines() if " = " not in line]
    return status, figures, remarks, captured.err


# KNOWN ANSWER
def test_figures_of_a_clean_run(capsys):
    status, values, _, _ = run(capsys)
    assert status == 0
    assert values == {
        "setup_slack_ns": "0.1633",
        "hold_slack_ns": "0.2486",
        "route_violations": "0",
        "power_uw": "219.42",
        "cell_count": "157",
        "core_area_um2": "3415.78",
    }


def test_remarks_are_comments(capsys):
    status, _, remarks, _ = run(capsys)
    assert status == 0
    assert remarks == [
        "# power_uw: activity of 529 pins from the VCD of the flow's netlist in Icarus, "
        "0 pins unannotated",
        "# setup slack by corner, ns: slow 0.1633, fast 1.8849, slow_cold 0.2100",
        "# hold slack by corner, ns: slow 0.6019, fast 0.2486, slow_cold 0.3100",
    ]


def test_figures_with_the_worst_at_the_cold_corner(capsys):
    status, values, _, _ = run(capsys, timing="timing_cold_worst.rpt")
    assert status == 0
    assert values["setup_slack_ns"] == "0.1190"
    assert values["hold_slack_ns"] == "0.2100"
    assert values["cell_count"] == "111"


# WORST OF CORNERS AND GROUPS
def test_worst_setup_at_slow_and_hold_at_fast():
    found = f.sections(text("timing_slow_setup.rpt"))
    assert f.worst_slack(found, "setup") == pytest.approx(0.1633)
    assert f.worst_slack(found, "hold") == pytest.approx(0.2486)


def test_worst_setup_at_fast_and_hold_at_slow():
    found = f.sections(text("timing_fast_setup.rpt"))
    assert f.worst_slack(found, "setup") == pytest.approx(-0.0310)
    assert f.worst_slack(found, "hold") == pytest.approx(0.0420)


def test_worst_setup_and_hold_at_slow_cold():
    found = f.sections(text("timing_cold_worst.rpt"))
    assert f.worst_slack(found, "setup") == pytest.approx(0.1190)
    assert f.worst_slack(found, "hold") == pytest.approx(0.2100)
    assert f.corner_slacks(found, "hold") == {
        "slow": pytest.approx(0.6050),
        "fast": pytest.approx(0.2489),
        "slow_cold": pytest.approx(0.2100),
    }


def test_every_corner_is_read():
    assert set(f.CORNERS) == {"slow", "fast", "slow_cold"}


@pytest.mark.parametrize("corners", list(itertools.permutations(f.CORNERS)))
def test_worst_pick_does_not_depend_on_corner_order(corners):
    expected = {
        "timing_slow_setup.rpt": (0.1633, 0.2486),
        "timing_fast_setup.rpt": (-0.0310, 0.0420),
        "timing_cold_worst.rpt": (0.1190, 0.2100),
    }
    for name, (setup, hold) in expected.items():
        found = f.sections(text(name))
        assert f.worst_slack(found, "setup", corners) == pytest.approx(setup)
        assert f.worst_slack(found, "hold", corners) == pytest.approx(hold)


def test_group_slacks_are_read_per_group():
    found = f.sections(text("timing_fast_setup.rpt"))
    slacks = f.group_slacks(found["slow hold"], "slow hold")
    assert slacks == {"asynchronous": pytest.approx(0.0420), "clk": pytest.approx(0.3000)}


# ROUTING
def test_route_violations_clean():
    assert f.route_violations(text("route_clean.log")) == 0


def test_route_violations_left_after_the_last_iteration():
    assert f.route_violations(text("route_left.log")) == 6


# POWER
def test_power_total_in_microwatts():
    total, from_vcd, unannotated = f.power(text("power.rpt"))
    assert total == pytest.approx(219.4187)
    assert (from_vcd, unannotated) == (529, 0)


# BAD INPUT
@pytest.mark.parametrize("name", [
    "timing_no_fast_hold.rpt",
    "timing_no_cold_hold.rpt",
    "timing_garbled.rpt",
    "timing_empty_section.rpt",
    "timing_no_core_area.rpt",
])
def test_bad_timing_report_fails(capsys, name):
    status, values, remarks, err = run(capsys, timing=name)
    assert status == 1
    assert (values, remarks) == ({}, [])
    assert err.startswith("error: ")


@pytest.mark.parametrize("name", [
    "route_unfinished.log",
    "route_garbled.log",
    "route_no_count.log",
])
def test_bad_route_log_fails(capsys, name):
    status, values, remarks, err = run(capsys, route=name)
    assert status == 1
    assert (values, remarks) == ({}, [])
    assert err.startswith("error: ")


@pytest.mark.parametrize("name", [
    "power_no_total.rpt",
    "power_garbled.rpt",
    "power_no_activity.rpt",
])
def test_bad_power_report_fails(capsys, name):
    status, values, remarks, err = run(capsys, power=name)
    assert status == 1
    assert (values, remarks) == ({}, [])
    assert err.startswith("error: ")


def test_missing_file_fails(capsys, tmp_path):
    status, values, remarks, err = run(capsys, power=str(tmp_path / "absent.rpt"))
    assert status == 1
    assert (values, remarks) == ({}, [])
    assert err.startswith("error: ")


def test_each_bad_input_names_its_fault():
    with pytest.raises(f.FigureError, match="'fast hold' missing"):
        f.worst_slack(f.sections(text("timing_no_fast_hold.rpt")), "hold")
    with pytest.raises(f.FigureError, match="'slow_cold hold' missing"):
        f.worst_slack(f.sections(text("timing_no_cold_hold.rpt")), "hold")
    with pytest.raises(f.FigureError, match="unreadable row"):
        f.worst_slack(f.sections(text("timing_garbled.rpt")), "setup")
    with pytest.raises(f.FigureError, match="no 'Group Slack' table"):
        f.worst_slack(f.sections(text("timing_empty_section.rpt")), "setup")
    with pytest.raises(f.FigureError, match="no core area"):
        f.design(f.sections(text("timing_no_core_area.rpt")))
    with pytest.raises(f.FigureError, match="did not complete"):
        f.route_violations(text("route_unfinished.log"))
    with pytest.raises(f.FigureError, match="unreadable line"):
        f.route_violations(text("route_garbled.log"))
    with pytest.raises(f.FigureError, match="no violation count"):
        f.route_violations(text("route_no_count.log"))
    with pytest.raises(f.FigureError, match="no total"):
        f.power(text("power_no_total.rpt"))
    with pytest.raises(f.FigureError, match="unreadable total"):
        f.power(text("power_garbled.rpt"))
    with pytest.raises(f.FigureError, match="no pin was annotated"):
        f.power(text("power_no_activity.rpt"))
