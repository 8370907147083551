"""Tests of the r1_cm measure (design review R1) on synthetic records.

Each period of 100 ns: P1 high from 1.0-1.1 to 48.0-48.1 ns, so the quiet
instant (1 ns before P1's rising edge) is 0.05 ns into the period. Every
common mode holds its level L_k at that instant, carries a decoy kick from
0.5 to 60 ns (over P1's edges, which the measure must not read) and moves to
L_{k+1} in P3 (70-90 ns). RSTI is high over the first RESET rising edges.
"""

import math

import numpy as np
import pytest

from measure.post import (OCM_TOL_MV, R1_DRIFT_CYCLES, R1_MIN_CYCLES, R1_SETTLE_CYCLES,
                          XCM_RANGE_V)
from test_post import NS, T, VDD, assert_fails, run, write_table

RESET, PERIODS = 12, 512
KEPT = PERIODS - 1 - RESET                      # cycles after reset: 499
VCMO = 0.70


def xcm_of(k):
    """X common mode: from VCMI (0.35 V, above the range) at reset down to
    0.25 V, tau 20 cycles."""
    return 0.25 + 0.10 * np.exp(-(np.asarray(k, dtype=float) - RESET) / 20.0)


def err_of(k):
    """Output common mode - VCMO: +25 mV after reset (out of range) settling
    to -1 mV, tau 15 cycles."""
    return -1e-3 + 26e-3 * np.exp(-(np.asarray(k, dtype=float) - RESET) / 15.0)


def write_r1(folder, xcm=xcm_of, err=err_of, periods=PERIODS, reset=RESET, columns=None,
             kick=0.08, rearm=None):
    k = np.arange(periods + 1)
    lx, le = xcm(k), err(k)
    t, p1, x, o = [], [], [], []
    for j in range(periods):
        b = j * T
        for dt in (0.0, 0.3, 0.5, 60.0, 60.2, 70.0, 90.0, 99.9):
            t.append(b + dt * NS)
            i = j if dt < 90.0 else j + 1
            kk = kick if 0.5 <= dt <= 60.0 else 0.0
            x.append(lx[i] + kk)
            o.append(VCMO + le[i] - kk)
    t = np.array(t)
    ph = (t % T) / NS
    p1 = np.interp(ph, [0, 1.0, 1.1, 48.0, 48.1, 100], [0, 0, VDD, VDD, 0, 0])
    # P1's edges on the grid itself: add its corners so that they are exact
    extra = np.concatenate([j * T + np.array([1.0, 1.1, 48.0, 48.1]) * NS for j in range(periods)])
    tt = np.unique(np.concatenate((t, extra)))
    x, o = np.interp(tt, t, x), np.interp(tt, t, o)
    p1 = np.interp((tt % T) / NS, [0, 1.0, 1.1, 48.0, 48.1, 100], [0, 0, VDD, VDD, 0, 0])
    t_rel = reset * T + 0.5 * NS
    rsti = np.where(tt < t_rel, VDD, 0.0)
    if rearm is not None:
        rsti = np.where((tt > rearm * T) & (tt < (rearm + 1.5) * T), VDD, rsti)
    cols = {"p1": p1, "rsti": rsti, "outp": o + 0.05, "outn": o - 0.05, "xp": x + 0.01,
            "xn": x - 0.01, "vcmo": np.full_like(tt, VCMO), "vcmi": np.full_like(tt, 0.35)}
    names = columns or list(cols)
    write_table(folder / "tran.txt", ["time"] + names, [tt] + [cols[n] for n in names])


def test_r1_known_answer(tmp_path, capsys):
    write_r1(tmp_path)
    rc, f, err = run("r1_cm", tmp_path, capsys)
    assert rc == 0, err
    k = np.arange(RESET, PERIODS)               # the edges read: start of each kept cycle and the last end
    assert f["ncycles"] == KEPT
    assert f["xcm_end_v"] == pytest.approx(xcm_of(PERIODS - 1), abs=1e-9)
    assert f["xcm_max_v"] == pytest.approx(0.35, abs=1e-9)      # not the +80 mV kick
    assert f["xcm_min_v"] == pytest.approx(xcm_of(PERIODS - 1), abs=1e-9)
    # judged from R1_SETTLE_CYCLES after reset on: the start above the range is left out
    assert f["xcm_late_max_v"] == pytest.approx(xcm_of(RESET + R1_SETTLE_CYCLES), abs=1e-9)
    assert f["xcm_late_min_v"] == pytest.approx(xcm_of(PERIODS - 1), abs=1e-9)
    assert f["xcm_drift_mv"] == pytest.approx(
        1e3 * (xcm_of(PERIODS - 1) - xcm_of(PERIODS - 1 - R1_DRIFT_CYCLES)), abs=1e-6)
    assert f["x_in_range"] == 1 and f["ocm_in_range"] == 1
    assert f["ocm_end_v"] == pytest.approx(VCMO + err_of(PERIODS - 1), abs=1e-9)
    assert f["ocm_max_v"] == pytest.approx(VCMO + 0.025, abs=1e-9)
    assert f["ocm_min_v"] == pytest.approx(VCMO + err_of(PERIODS - 1), abs=1e-9)
    assert f["ocm_err_end_mv"] == pytest.approx(1e3 * err_of(PERIODS - 1), abs=1e-6)
    assert f["ocm_err_end_mv"] < 0                       # the sign: below VCMO
    assert f["ocm_err_max_mv"] == pytest.approx(25.0, abs=1e-6)
    # after settling the error crosses zero to -1 mV: the largest magnitude is the end's
    assert f["ocm_err_late_max_mv"] == pytest.approx(1e3 * err_of(PERIODS - 1), abs=1e-6)
    assert f["vcmo_end_v"] == pytest.approx(VCMO) and f["vcmi_end_v"] == pytest.approx(0.35)
    assert k.size == KEPT + 1


@pytest.mark.parametrize("big", [+8e-3, -8e-3])
def test_r1_worst_error_keeps_its_sign_in_either_order(tmp_path, capsys, big):
    # two excursions, one of each sign, the larger one first or last
    def err(k):
        k = np.asarray(k)
        return np.where(k == 200, big, np.where(k == 300, -big * 0.75, 0.0))

    write_r1(tmp_path, err=err)
    rc, f, msg = run("r1_cm", tmp_path, capsys)
    assert rc == 0, msg
    assert f["ocm_err_max_mv"] == pytest.approx(1e3 * big, abs=1e-6)
    assert f["ocm_err_late_max_mv"] == pytest.approx(1e3 * big, abs=1e-6)
    assert f["ocm_in_range"] == 1


@pytest.mark.parametrize("xlevel, x_ok", [(XCM_RANGE_V[0] - 5e-3, 0), (XCM_RANGE_V[0] + 5e-3, 1),
                                          (XCM_RANGE_V[1] + 5e-3, 0), (XCM_RANGE_V[1] - 5e-3, 1)])
def test_r1_x_range(tmp_path, capsys, xlevel, x_ok):
    # X walks linearly from 0.29 V to xlevel over the run
    write_r1(tmp_path, xcm=lambda k: 0.29 + (xlevel - 0.29) * np.asarray(k) / PERIODS)
    rc, f, msg = run("r1_cm", tmp_path, capsys)
    assert rc == 0, msg
    assert f["x_in_range"] == x_ok
    assert f["xcm_drift_mv"] == pytest.approx(1e3 * (xlevel - 0.29) * R1_DRIFT_CYCLES / PERIODS,
                                              abs=1e-6)


@pytest.mark.parametrize("sign", [+1, -1])
@pytest.mark.parametrize("mv, ok", [(OCM_TOL_MV * 1.1, 0), (OCM_TOL_MV * 0.9, 1)])
def test_r1_output_range(tmp_path, capsys, sign, mv, ok):
    write_r1(tmp_path, err=lambda k: sign * 1e-3 * mv * np.asarray(k) / PERIODS)
    rc, f, msg = run("r1_cm", tmp_path, capsys)
    assert rc == 0, msg
    assert f["ocm_in_range"] == ok
    assert math.copysign(1, f["ocm_err_end_mv"]) == sign


@pytest.mark.parametrize("cycle, ok", [(RESET + R1_SETTLE_CYCLES - 1, 1),
                                       (RESET + R1_SETTLE_CYCLES, 0)])
def test_r1_range_judged_after_settling(tmp_path, capsys, cycle, ok):
    # one cycle 12 mV off VCMO and X at 0.40 V: before the settling cycles
    # it only shows in the extremes, from them on it fails both ranges
    write_r1(tmp_path, xcm=lambda k: np.where(np.asarray(k) == cycle, 0.40, 0.29),
             err=lambda k: np.where(np.asarray(k) == cycle, 12e-3, 0.0))
    rc, f, msg = run("r1_cm", tmp_path, capsys)
    assert rc == 0, msg
    assert (f["x_in_range"], f["ocm_in_range"]) == (ok, ok)
    assert f["xcm_max_v"] == pytest.approx(0.40) and f["ocm_err_max_mv"] == pytest.approx(12.0)


def test_r1_short_run_fails(tmp_path, capsys):
    write_r1(tmp_path, periods=RESET + R1_MIN_CYCLES)         # one cycle short
    assert_fails("r1_cm", tmp_path, capsys, "cycles after reset")


def test_r1_not_from_reset_and_second_reset_fail(tmp_path, capsys):
    write_r1(tmp_path, reset=0)
    assert_fails("r1_cm", tmp_path, capsys, "does not start in reset")
    write_r1(tmp_path, rearm=300)
    assert_fails("r1_cm", tmp_path, capsys, "RSTI rises again")


def test_r1_missing_and_garbled_input_fail(tmp_path, capsys):
    assert_fails("r1_cm", tmp_path, capsys, "no such file")
    write_r1(tmp_path, columns=["p1", "rsti", "outp", "outn", "xp", "xn", "vcmi"])
    assert_fails("r1_cm", tmp_path, capsys, "vcmo")
    write_r1(tmp_path)
    path = tmp_path / "tran.txt"
    lines = path.read_text().splitlines()
    lines[4000] = lines[4000].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    assert_fails("r1_cm", tmp_path, capsys)
