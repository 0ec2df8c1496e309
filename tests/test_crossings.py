import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import crossings  # noqa: E402


def write_run(root, bench, corner, run_log="", post_log=None):
    folder = root / bench / "spec" / bench / corner
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(run_log)
    if post_log is not None:
        (folder / "post.log").write_text(post_log)


def test_reads_deck_and_post_figures(tmp_path):
    write_run(tmp_path, "gm", "ff_hot_low", "ngspice noise\nib = 3\n", "gm_us = 276.5\ncm_err_mv = -12.5\n")
    f = crossings.read_figures(str(tmp_path / "gm" / "spec" / "gm" / "ff_hot_low"))
    assert f == {"ib": 3.0, "gm_us": 276.5, "cm_err_mv": -12.5}


def test_missing_run_is_none(tmp_path):
    assert crossings.read_figures(str(tmp_path / "none")) is None


@pytest.mark.parametrize("value, low, high, misses", [(249.9, 250, None, True), (250.1, 250, None, False),
                                                      (-30.5, -30, 30, True), (30.5, -30, 30, True),
                                                      (29.5, -30, 30, False), (0, 1, 1, True)])
def test_limits_both_sides(value, low, high, misses):
    text, missing = crossings.cell(value, low, high)
    assert ("misses" in text) == misses
    assert not missing


def test_table_marks_missing_and_fails(tmp_path):
    write_run(tmp_path, "gm", "ff_hot_low", "", "gm_us = 240\ncm_err_mv = 5\n")
    body, failed = crossings.tables(str(tmp_path))
    assert failed
    assert "**240 (misses)**" in body
    assert "no figure" in body


def test_garbled_line_is_not_a_figure(tmp_path):
    write_run(tmp_path, "gm", "tt_rc_low", "", "gm_us = 2x6\n")
    f = crossings.read_figures(str(tmp_path / "gm" / "spec" / "gm" / "tt_rc_low"))
    assert "gm_us" not in f
