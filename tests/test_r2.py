"""Tests of measure.r2 (design review R2) on made-up run folders."""

import pytest

from measure.r2 import R2_BAR_MV, main
from measure.spicedata import read_figures


def write_runs(root, vos, extra=""):
    """vos: {corner: {vicm: value}}; each run folder gets a post.log as
    measure.post offset prints it."""
    for corner, runs in vos.items():
        for vicm, v in runs.items():
            d = root / f"{corner}_vicm_{vicm}"
            d.mkdir(parents=True, exist_ok=True)
            (d / "post.log").write_text(f"vos_mv = {v!r}\nugf_khz = 20.1\n{extra}")


def run(root, capsys):
    rc = main([str(root)])
    out, err = capsys.readouterr()
    return rc, (read_figures(out) if out.strip() else None), err


def test_known_answer_and_sign(tmp_path, capsys):
    write_runs(tmp_path, {"tt": {"0.45": -0.30, "0.75": 0.45}, "slow": {"0.45": 0.9, "0.75": -0.4},
                          "ss_bcs": {"0.45": 0.1, "0.75": 0.2}})
    rc, f, err = run(tmp_path, capsys)
    assert rc == 0, err
    assert f["dvos_tt_mv"] == pytest.approx(0.75)          # 0.75 V end minus 0.45 V end
    assert f["dvos_slow_mv"] == pytest.approx(-1.3)        # the sign kept
    assert f["dvos_ss_bcs_mv"] == pytest.approx(0.1)       # a corner name with '_'
    assert (f["r2_met_tt"], f["r2_met_slow"], f["r2_met_ss_bcs"]) == (1, 0, 1)
    assert f["vos_slow_0.45_mv"] == pytest.approx(0.9)


@pytest.mark.parametrize("d, met", [(R2_BAR_MV * 0.99, 1), (R2_BAR_MV * 1.01, 0),
                                    (-R2_BAR_MV * 0.99, 1), (-R2_BAR_MV * 1.01, 0)])
def test_bar_both_signs(tmp_path, capsys, d, met):
    write_runs(tmp_path, {"tt": {"0.45": 0.2, "0.75": 0.2 + d}})
    rc, f, err = run(tmp_path, capsys)
    assert rc == 0, err
    assert f["r2_met_tt"] == met


def test_missing_inputs_fail(tmp_path, capsys):
    rc, f, err = run(tmp_path / "none", capsys)
    assert rc != 0 and f is None and "no such folder" in err
    rc, f, err = run(tmp_path, capsys)
    assert rc != 0 and "no run folder" in err
    write_runs(tmp_path, {"tt": {"0.45": 0.2}})
    rc, f, err = run(tmp_path, capsys)
    assert rc != 0 and f is None and "vicm = 0.75" in err
    (tmp_path / "tt_vicm_0.75").mkdir()
    rc, f, err = run(tmp_path, capsys)
    assert rc != 0 and f is None and "post.log" in err


def test_garbled_or_absent_figure_fails(tmp_path, capsys):
    write_runs(tmp_path, {"tt": {"0.45": 0.2, "0.75": 0.3}})
    (tmp_path / "tt_vicm_0.75" / "post.log").write_text("vos_mv = 0.3x\n")
    rc, f, err = run(tmp_path, capsys)
    assert rc != 0 and f is None
    (tmp_path / "tt_vicm_0.75" / "post.log").write_text("ugf_khz = 20.1\n")
    rc, f, err = run(tmp_path, capsys)
    assert rc != 0 and "no vos_mv" in err
    (tmp_path / "odd").mkdir()
    rc, f, err = run(tmp_path, capsys)
    assert rc != 0 and "not a run folder" in err
