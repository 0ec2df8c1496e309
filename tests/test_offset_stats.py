import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import offset_stats  # noqa: E402


def make_run(root, values, text=None):
    for k, v in enumerate(values, start=1):
        folder = root / f"tt_sample_{k}"
        folder.mkdir()
        body = text if text is not None else f"vos_mv = {v}\nzero_mv = 0.1\n"
        (folder / "post.log").write_text(body)
    return str(root)


def test_known_answer(tmp_path):
    s = offset_stats.summary(offset_stats.read_samples(make_run(tmp_path, [1.0, 2.0, 3.0])))
    assert s["n"] == 3
    assert s["mean"] == pytest.approx(2.0)
    assert s["sigma"] == pytest.approx(1.0)
    assert s["bound"] == pytest.approx(5.0)


def test_negative_mean_counts_by_magnitude(tmp_path):
    s = offset_stats.summary(offset_stats.read_samples(make_run(tmp_path, [-1.0, -2.0, -3.0])))
    assert s["bound"] == pytest.approx(5.0)


@pytest.mark.parametrize("values, worst, sample", [([-5.0, 4.0], -5.0, 1), ([4.0, -5.0], -5.0, 2),
                                                    ([5.0, -4.0], 5.0, 1), ([-4.0, 5.0], 5.0, 2)])
def test_worst_in_both_orders(tmp_path, values, worst, sample):
    s = offset_stats.summary(offset_stats.read_samples(make_run(tmp_path, values)))
    assert (s["worst"], s["worst_sample"]) == (worst, sample)


def test_garbled_sample_fails(tmp_path):
    with pytest.raises(offset_stats.StatsError):
        offset_stats.read_samples(make_run(tmp_path, [1.0, 2.0], text="vos_mv = abc\n"))


def test_missing_reading_fails(tmp_path):
    with pytest.raises(offset_stats.StatsError):
        offset_stats.read_samples(make_run(tmp_path, [1.0, 2.0], text="zero_mv = 0.1\n"))


def test_missing_log_fails(tmp_path):
    (tmp_path / "tt_sample_1").mkdir()
    (tmp_path / "tt_sample_2").mkdir()
    with pytest.raises(offset_stats.StatsError):
        offset_stats.read_samples(str(tmp_path))


def test_missing_folder_fails(tmp_path):
    with pytest.raises(offset_stats.StatsError):
        offset_stats.read_samples(str(tmp_path / "none"))
