"""Tests of the datasheet plot script's own readers (runs/plot_datasheet.py)."""

import numpy as np
import pytest

from measure import MeasureError
from runs.plot_datasheet import sample_offsets


def _sample(spec, n, text):
    d = spec / "offset" / f"tt_sample_{n}"
    d.mkdir(parents=True)
    (d / "post.log").write_text(text)


def test_sample_offsets_reads_each_sample(tmp_path):
    _sample(tmp_path, 1, "vos_mv = 1.5\nugf_khz = 21.3\nretries = 0\n")
    _sample(tmp_path, 2, "vos_mv = -3.25\nugf_khz = 21.4\n")
    v = sample_offsets(tmp_path)
    assert sorted(v.tolist()) == [-3.25, 1.5]


def test_sample_offsets_other_corner_not_read(tmp_path):
    _sample(tmp_path, 1, "vos_mv = 2.0\n")
    d = tmp_path / "offset" / "slow_sample_1"
    d.mkdir(parents=True)
    (d / "post.log").write_text("vos_mv = 9.0\n")
    assert sample_offsets(tmp_path).tolist() == [2.0]


def test_sample_offsets_missing_log_fails(tmp_path):
    (tmp_path / "offset" / "tt_sample_1").mkdir(parents=True)
    with pytest.raises(MeasureError):
        sample_offsets(tmp_path)


def test_sample_offsets_no_figure_fails(tmp_path):
    _sample(tmp_path, 1, "ugf_khz = 21.3\n")
    with pytest.raises(MeasureError):
        sample_offsets(tmp_path)


def test_sample_offsets_garbled_fails(tmp_path):
    _sample(tmp_path, 1, "vos_mv = 1.2.3\n")
    with pytest.raises(MeasureError):
        sample_offsets(tmp_path)


def test_sample_offsets_no_samples_fails(tmp_path):
    (tmp_path / "offset").mkdir()
    with pytest.raises(MeasureError):
        sample_offsets(tmp_path)
