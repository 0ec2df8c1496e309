import os
import shutil
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import decode_mismatch as dm  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "decode_mismatch")
SMALL = os.path.join(CASES, "small.toml")


def put_run(root, out, name, case):
    folder = root / out / "spec" / "decode" / name
    folder.mkdir(parents=True)
    if case is not None:
        shutil.copy(os.path.join(CASES, f"post_{case}.log"), folder / "post.log")
    return str(folder)


def put_all(root, cases):
    """cases: {run name: case}; nominal runs in one --out folder, samples in another, as the
    Makefile runs them."""
    for name, case in cases.items():
        put_run(root, "samples" if "_sample_" in name else "nominal", name, case)
    (root / "commit.txt").write_text("f236a4f\n")
    return str(root)


# ---- one run -------------------------------------------------------------------------------

def test_read_run_all_correct(tmp_path):
    figures, wrong, reason = dm.read_run(put_run(tmp_path, "s", "tt", "16"))
    assert reason is None and wrong == []
    assert figures == {"correct": 16.0, "vcin_margin_mv": pytest.approx(15.2926)}


def test_read_run_wrong_bits_and_negative_margin(tmp_path):
    figures, wrong, reason = dm.read_run(put_run(tmp_path, "s", "ss_cold_sample_3", "14"))
    assert reason is None and wrong == [5, 11]
    assert figures["correct"] == 14 and figures["vcin_margin_mv"] == pytest.approx(-3.41)


@pytest.mark.parametrize("case, reason", [("garbled", "unparsed vcin_margin_mv"),
                                          ("no_margin", "no vcin_margin_mv"),
                                          ("disagree", "disagrees"),
                                          ("short", "15 bit lines"),
                                          (None, "no post.log")])
def test_read_run_without_figures(tmp_path, case, reason):
    figures, wrong, why = dm.read_run(put_run(tmp_path, "s", "tt", case))
    assert figures is None and wrong is None and reason in why


def test_read_run_no_folder(tmp_path):
    assert dm.read_run(str(tmp_path / "none"))[2] == "no run folder"


# ---- configuration and commit ----------------------------------------------------------------

def test_config_corners_in_row_order_with_descriptions():
    corners, samples = dm.read_config(SMALL)
    assert samples == 2
    assert corners == [("ss_cold", "ss, 1.62 V, -40 C, res and cap high"), ("tt", "tt, 1.8 V, 27 C")]


def test_project_config_has_the_four_corners():
    corners, samples = dm.read_config(os.path.join(ROOT, "signoff", "mismatch", "decode.toml"))
    assert [c for c, _ in corners] == ["tt", "ss_cold", "ss_hot", "ff_cold"] and samples == 10


def test_config_without_the_row_fails(tmp_path):
    bad = tmp_path / "bad.toml"
    bad.write_text(open(SMALL).read().replace("decode.correct", "gm.gm_us"))
    with pytest.raises(dm.ReportError):
        dm.read_config(str(bad))
    with pytest.raises(dm.ReportError):
        dm.read_config(str(tmp_path / "none.toml"))


@pytest.mark.parametrize("text, revision", [("f236a4f\n", "f236a4f"),
                                            ("f236a4f-dirty\n", "f236a4f with uncommitted changes")])
def test_commit(tmp_path, text, revision):
    (tmp_path / "commit.txt").write_text(text)
    assert dm.read_commit(str(tmp_path)) == revision


@pytest.mark.parametrize("text", [None, "", "fatal: not a git repository\n"])
def test_commit_missing_or_garbled_fails(tmp_path, text):
    if text is not None:
        (tmp_path / "commit.txt").write_text(text)
    with pytest.raises(dm.ReportError):
        dm.read_commit(str(tmp_path))


# ---- the page --------------------------------------------------------------------------------

def test_page_counts_and_rows(tmp_path):
    runs = put_all(tmp_path, {"tt": "16", "tt_sample_1": "16", "tt_sample_2": "16", "ss_cold": "16",
                              "ss_cold_sample_1": "14", "ss_cold_sample_2": "16"})
    corners, samples = dm.read_config(SMALL)
    text, failed = dm.page(runs, SMALL, samples, corners, ["make it"], "f236a4f")
    assert failed == 0
    assert "2 of 2 samples at tt decode 16 of 16.\n" in text
    assert "1 of 2 samples at ss_cold decode 16 of 16.\n" in text
    assert "| sample 1 | **14** | -3.41 | 5, 11 |" in text
    assert "| nominal | 16 | 15.29 | - |" in text
    assert text.index("## ss_cold") < text.index("## tt")
    assert "    make it\n" in text and "f236a4f" in text


def test_page_reports_runs_without_figures(tmp_path):
    # ss_cold_sample_2 never ran and tt_sample_1 left a garbled log: both are failed rows,
    # neither a pass nor a skipped line
    runs = put_all(tmp_path, {"tt": "16", "tt_sample_1": "garbled", "tt_sample_2": "16", "ss_cold": "16",
                              "ss_cold_sample_1": "16"})
    corners, samples = dm.read_config(SMALL)
    text, failed = dm.page(runs, SMALL, samples, corners, ["make it"], "f236a4f")
    assert failed == 2
    assert "| sample 1 | **failed** (unparsed vcin_margin_mv) | | |" in text
    assert "| sample 2 | **failed** (no run folder) | | |" in text
    assert "1 of 2 samples at tt decode 16 of 16, and 1 run gave no figures." in text


def test_page_refuses_strange_or_doubled_runs(tmp_path):
    corners, samples = dm.read_config(SMALL)
    runs = put_all(tmp_path / "a", {"tt": "16", "ss_hot_sample_1": "16"})
    with pytest.raises(dm.ReportError, match="does not name"):
        dm.page(runs, SMALL, samples, corners, ["make it"], "f236a4f")
    runs = put_all(tmp_path / "b", {"tt": "16"})
    put_run(tmp_path / "b", "samples", "tt", "16")
    with pytest.raises(dm.ReportError, match="both"):
        dm.page(runs, SMALL, samples, corners, ["make it"], "f236a4f")
    with pytest.raises(dm.ReportError, match="no decode runs"):
        dm.page(str(tmp_path / "none"), SMALL, samples, corners, ["make it"], "f236a4f")


def test_main_exit_status(tmp_path):
    good = {n: "16" for n in ("tt", "tt_sample_1", "tt_sample_2", "ss_cold", "ss_cold_sample_1")}
    good["ss_cold_sample_2"] = "14"
    runs = put_all(tmp_path / "good", good)
    out = tmp_path / "page.md"
    assert dm.main(["decode_mismatch.py", runs, str(out), "--config", SMALL, "--command", "make it"]) == 0
    assert "at commit f236a4f." in out.read_text()
    del good["ss_cold_sample_2"]
    runs = put_all(tmp_path / "lost", good)
    assert dm.main(["decode_mismatch.py", runs, str(out), "--config", SMALL, "--command", "make it"]) == 1
    assert "**failed** (no run folder)" in out.read_text()
    os.remove(os.path.join(runs, "commit.txt"))
    assert dm.main(["decode_mismatch.py", runs, str(out), "--config", SMALL, "--command", "make it"]) == 1
