"""Known answers, both orders and bad inputs for the wake bench's figures (benches/measure.py)."""
import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure as m  # noqa: E402

NS = 1e-9
VDD = 1.8
T_SLEEP, T_WAKE, T_OPEN = 10 * NS, 70 * NS, 110 * NS
NAMES = ["v(pwr)", "v(xcore.xbp.inh_g)", "v(outp)", "v(outm)", "v(vcmref)", "i(vdd)",
         "v(routp)", "v(routm)", "v(rvcmref)"]


def edge(a, t_edge, rising):
    x = min(1.0, max(0.0, (a - t_edge) / (0.2 * NS)))
    return VDD * (x if rising else 1 - x)


def outputs(a, cm_step, cm_tau, cm_rest, vd, vd_tau):
    """outp, outm over vcmref = 0.9 V: the common mode decays from cm_step to cm_rest with
    cm_tau after pwr crosses vdd/2, Vd rises to vd with vd_tau."""
    woke = a >= T_WAKE + 0.1 * NS
    x = (a - T_WAKE - 0.1 * NS) if woke else 0.0
    cm = cm_rest + (cm_step * math.exp(-x / cm_tau) if woke else 0.0)
    d = vd * (1 - math.exp(-x / vd_tau)) if woke else vd
    return 0.9 + cm + d / 2, 0.9 + cm - d / 2


def wake_cols(cm_step=0.1, cm_tau=2 * NS, cm_rest=1e-3, vd=5e-3, vd_tau=1 * NS,
              i_awake=300e-6, i_sleep=50e-6, twin=None):
    """The sleeping core's columns as outputs() gives them, i(vdd) as a source delivering, and
    the twin's from its own arguments (twin: a dict for outputs(); default settled at the
    sleeping core's rest values)."""
    twin = dict(dict(cm_step=0.0, cm_tau=1 * NS, cm_rest=cm_rest, vd=vd, vd_tau=0.01 * NS), **(twin or {}))
    t = [k * 0.05 * NS for k in range(int(round(115 / 0.05)) + 1)]
    cols = [t] + [[] for _ in NAMES]
    for a in t:
        pwr = edge(a, T_SLEEP, False) if a < 40 * NS else edge(a, T_WAKE, True)
        outp, outm = outputs(a, cm_step, cm_tau, cm_rest, vd, vd_tau)
        routp, routm = outputs(a, **twin)
        asleep = T_SLEEP <= a < T_WAKE
        row = [pwr, edge(a, T_OPEN, False), outp, outm, 0.9, -(i_sleep if asleep else i_awake),
               routp, routm, 0.9]
        for col, value in zip(cols[1:], row):
            col.append(value)
    return cols


def test_wake_known_answer():
    f = m.wake_figures(wake_cols(), VDD)
    # 0.1 exp(-x / 2 ns) = 3 mV at 7.01 ns; 1 - exp(-x / 1 ns) within 2% at 3.91 ns
    assert f["cm_settle_ns"] == pytest.approx(2 * math.log(0.1 / 3e-3), abs=0.02)
    assert f["vd_settle_ns"] == pytest.approx(math.log(50), abs=0.02)
    assert f["wake_ns"] == pytest.approx(f["cm_settle_ns"])
    assert f["cm_peak_mv"] == pytest.approx(101, abs=0.5)
    assert f["cm_rest_mv"] == pytest.approx(1, abs=1e-3)
    assert f["vd_mv"] == pytest.approx(5, abs=1e-3)
    assert f["idd_sleep_ua"] == pytest.approx(50) and f["idd_awake_ua"] == pytest.approx(300)
    # a twin already settled at the same values
    assert f["ref_ns"] == pytest.approx(0, abs=0.06)
    assert f["twin_cm_mv"] == pytest.approx(0, abs=1e-3) and f["twin_vd_pct"] == pytest.approx(0, abs=1e-3)


def test_wake_twin_known_answer():
    # the twin's Vd takes 2 ns to 1 - 1/e, 7.82 ns to 2%; the sleeping core's 1 ns
    f = m.wake_figures(wake_cols(cm_step=0.0, twin=dict(vd_tau=2 * NS)), VDD)
    assert f["ref_ns"] == pytest.approx(2 * math.log(50), abs=0.03)
    assert f["wake_ns"] == pytest.approx(math.log(50), abs=0.03)


def test_wake_twin_and_core_swapped():
    slow = dict(cm_step=0.1, cm_tau=3 * NS, cm_rest=1e-3, vd=5e-3, vd_tau=1 * NS)
    fast = dict(cm_step=0.02, cm_tau=1 * NS, cm_rest=1e-3, vd=5e-3, vd_tau=1 * NS)
    a = m.wake_figures(wake_cols(**slow, twin=fast), VDD)
    b = m.wake_figures(wake_cols(**fast, twin=slow), VDD)
    assert a["wake_ns"] == pytest.approx(b["ref_ns"]) and a["ref_ns"] == pytest.approx(b["wake_ns"])
    assert a["wake_ns"] > a["ref_ns"] + 5


def test_wake_twin_offset_signs():
    # a core that settles 2 mV above its twin, or 1% of Vd under it, reads that with its sign
    f = m.wake_figures(wake_cols(twin=dict(cm_rest=-1e-3)), VDD)
    assert f["twin_cm_mv"] == pytest.approx(2, abs=1e-3)
    g = m.wake_figures(wake_cols(vd=4.95e-3, twin=dict(vd=5e-3)), VDD)
    assert g["twin_vd_pct"] == pytest.approx(-1, abs=1e-3)


def test_wake_takes_the_later_of_both_in_both_orders():
    slow_vd = m.wake_figures(wake_cols(cm_tau=1 * NS, vd_tau=3 * NS), VDD)
    assert slow_vd["wake_ns"] == pytest.approx(3 * math.log(50), abs=0.05)
    assert slow_vd["wake_ns"] == pytest.approx(slow_vd["vd_settle_ns"])
    slow_cm = m.wake_figures(wake_cols(cm_tau=3 * NS, vd_tau=1 * NS), VDD)
    assert slow_cm["wake_ns"] == pytest.approx(3 * math.log(0.1 / 3e-3), abs=0.05)
    assert slow_cm["wake_ns"] == pytest.approx(slow_cm["cm_settle_ns"])


def test_wake_signs():
    # a negative dip and a negative Vid settle alike and keep their signs
    f = m.wake_figures(wake_cols(cm_step=-0.1, vd=-5e-3), VDD)
    assert f["wake_ns"] == pytest.approx(2 * math.log(0.1 / 3e-3), abs=0.02)
    assert f["cm_peak_mv"] < -90 and f["vd_mv"] == pytest.approx(-5, abs=1e-3)


def test_wake_already_settled_reads_zero():
    f = m.wake_figures(wake_cols(cm_step=1e-3, vd_tau=0.01 * NS), VDD)
    assert f["wake_ns"] == pytest.approx(0, abs=0.06)


def test_wake_bad_runs_fail():
    cols = wake_cols()
    # pwr never rises again
    stuck = [cols[0], [0.0 if a > T_SLEEP else VDD for a in cols[0]]] + cols[2:]
    with pytest.raises(m.MeasureError):
        m.wake_figures(stuck, VDD)
    # the window never opens
    with pytest.raises(m.MeasureError):
        m.wake_figures(cols[:2] + [[VDD] * len(cols[0])] + cols[3:], VDD)
    # no differential current
    with pytest.raises(m.MeasureError):
        m.wake_figures(wake_cols(vd=0.0), VDD)
    # still moving when the window opens, in the core or in the twin
    with pytest.raises(m.MeasureError):
        m.wake_figures(wake_cols(cm_tau=20 * NS), VDD)
    with pytest.raises(m.MeasureError):
        m.wake_figures(wake_cols(twin=dict(cm_step=0.1, cm_tau=20 * NS)), VDD)
    # no twin
    with pytest.raises(ValueError):
        m.wake_figures(cols[:7], VDD)


def test_wake_post_step_reads_its_file(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert m.main(["measure.py", "wake"]) == 1
    cols = wake_cols()
    rows = [" time " + " ".join(NAMES)]
    rows += [" ".join(f"{c[k]:.9g}" for c in cols) for k in range(len(cols[0]))]
    (tmp_path / "wake_meas.txt").write_text("\n".join(rows) + "\n")
    assert m.main(["measure.py", "wake"]) == 0
    out = capsys.readouterr().out
    assert "wake_ns = 7.0" in out and "ref_ns = 0" in out
    # without the twin's columns
    short = [" ".join(r.split()[:7]) for r in rows]
    (tmp_path / "wake_meas.txt").write_text("\n".join(short) + "\n")
    assert m.main(["measure.py", "wake"]) == 1
    rows[5] = rows[5].replace(rows[5].split()[3], "nan?", 1)
    (tmp_path / "wake_meas.txt").write_text("\n".join(rows) + "\n")
    assert m.main(["measure.py", "wake"]) == 1
