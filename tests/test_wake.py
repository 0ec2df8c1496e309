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


def edge(a, t_edge, rising):
    x = min(1.0, max(0.0, (a - t_edge) / (0.2 * NS)))
    return VDD * (x if rising else 1 - x)


def wake_cols(cm_step=0.1, cm_tau=2 * NS, cm_rest=1e-3, vd=5e-3, vd_tau=1 * NS,
              i_awake=300e-6, i_sleep=50e-6):
    """The outputs after pwr rises: the common mode decays from cm_step to cm_rest over
    vcmref = 0.9 V with cm_tau, Vd rises to vd with vd_tau; i(vdd) as a source delivering."""
    t = [k * 0.05 * NS for k in range(int(round(115 / 0.05)) + 1)]
    cols = [t, [], [], [], [], [], []]
    for a in t:
        pwr = edge(a, T_SLEEP, False) if a < 40 * NS else edge(a, T_WAKE, True)
        woke = a >= T_WAKE + 0.1 * NS               # from pwr crossing vdd/2
        x = (a - T_WAKE - 0.1 * NS) if woke else 0.0
        cm = cm_rest + (cm_step * math.exp(-x / cm_tau) if woke else 0.0)
        d = vd * (1 - math.exp(-x / vd_tau)) if woke else 0.0
        asleep = T_SLEEP <= a < T_WAKE
        cols[1].append(pwr)
        cols[2].append(edge(a, T_OPEN, False))
        cols[3].append(0.9 + cm + d / 2)
        cols[4].append(0.9 + cm - d / 2)
        cols[5].append(0.9)
        cols[6].append(-(i_sleep if asleep else i_awake))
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
    # still moving when the window opens
    with pytest.raises(m.MeasureError):
        m.wake_figures(wake_cols(cm_tau=20 * NS), VDD)


def test_wake_post_step_reads_its_file(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert m.main(["measure.py", "wake"]) == 1
    names = ["v(pwr)", "v(xcore.xbp.inh_g)", "v(outp)", "v(outm)", "v(vcmref)", "i(vdd)"]
    rows = [" time " + " ".join(names)]
    rows += [" ".join(f"{c[k]:.9g}" for c in wake_cols()) for k in range(len(wake_cols()[0]))]
    (tmp_path / "wake_meas.txt").write_text("\n".join(rows) + "\n")
    assert m.main(["measure.py", "wake"]) == 0
    assert "wake_ns = 7.0" in capsys.readouterr().out
    rows[5] = rows[5].replace(rows[5].split()[3], "nan?", 1)
    (tmp_path / "wake_meas.txt").write_text("\n".join(rows) + "\n")
    assert m.main(["measure.py", "wake"]) == 1
