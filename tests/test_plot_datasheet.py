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
    _sample(tmp_path, 1, "vos_mv = 1.5\nugf_khz = 21.3\n")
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


# ---- make model-step's table --------------------------------------------------

from runs.plot_datasheet import model_step_table  # noqa: E402

TABLE = ("level_mv step_pos_uv step_neg_uv dev_pos_pct dev_neg_pct leak_mv\n"
         "-250 269.5 -268.9 0.1 0.1 0.02\n"
         "0 269.1 -269.3 0 0 0\n"
         "250 268.7 -269.7 0.1 0.1 -0.02\n")


def test_model_step_table_known_answer(tmp_path):
    f = tmp_path / "step_levels.txt"
    f.write_text(TABLE)
    lv, sp, sn = model_step_table(f)
    assert lv.tolist() == [-250.0, 0.0, 250.0]
    assert sp.tolist() == [269.5, 269.1, 268.7]
    assert sn.tolist() == [-268.9, -269.3, -269.7]


def test_model_step_table_columns_by_name(tmp_path):
    f = tmp_path / "step_levels.txt"
    f.write_text("step_neg_uv level_mv step_pos_uv\n-2 10 3\n-4 20 5\n")
    lv, sp, sn = model_step_table(f)
    assert (lv[0], sp[0], sn[0]) == (10.0, 3.0, -2.0)


@pytest.mark.parametrize("text", [
    "level_mv step_pos_uv\n0 1\n",                     # a column missing
    TABLE.replace("268.7", "268,7"),                   # garbled number
    TABLE + "300 1 2\n",                               # short row
    "level_mv step_pos_uv step_neg_uv\n",              # no rows
])
def test_model_step_table_bad_input_fails(tmp_path, text):
    f = tmp_path / "step_levels.txt"
    f.write_text(text)
    with pytest.raises(MeasureError):
        model_step_table(f)


def test_model_step_table_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        model_step_table(tmp_path / "none.txt")
