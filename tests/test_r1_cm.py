"""Tests of the r1_cm measure (design review G1, R1) and of its exponential
fit, on synthetic records with known answers.

Each period of 100 ns: P1 high from 1.0-1.1 to 48.0-48.1 ns, so the reading
instant (1 ns before P1's rising edge) is 0.05 ns into the period. Every
common mode holds its level L_k at that instant, carries a decoy of +80 mV
(X) or -80 mV (the output) from 0.5 to 60 ns (over P1's edges, which the
measure must not read) and moves to L_{k+1} in P3 (70-90 ns). RSTI is high
over the first RESET rising edges, so reading i after reset is the one
before P1 rising edge RESET + i. The bench's kick node is 1 V from 20 to
31 ns (1 ns edges) of period KICK, between the readings before edges KICK
and KICK + 1; the summing nodes carry the kick's step in that period.
"""

import math

import numpy as np
import pytest

from measure import MeasureError
from measure.integrator import exp_fit
from measure.post import (OCM_TOL_MV, R1_DRIFT_CYCLES, R1_FIT_MIN_CYCLES, R1_PRE_CYCLES,
                          R1_SETTLE_CYCLES, R1_SLOPE_CYCLES, XCM_RANGE_V)
from test_post import NS, T, VDD, assert_fails, run, write_table

RESET, KICK, PERIODS = 12, 72, 312
KEPT = PERIODS - 1 - RESET                      # cycles after reset: 299
LAST = PERIODS - 1                              # the last reading, before P1 rising edge 311
VCMO = 0.70
X0, XKICK = 0.30, 0.05


def xcm_exp(tau=20.0, final=X0, pre=X0, kick=XKICK, ripple=0.0, drift=0.0, at=KICK, dip=()):
    """X common mode at reading k (period index): pre up to the kick's
    period `at`, then final + (pre + kick - final) exp(-(k - at - 1)/tau),
    plus +-ripple alternating by cycle and drift V a cycle after the kick;
    dip: V added at the readings 1, 2, ... after the first one after the
    kick (the cmfb's transient, which the fit must leave out)."""
    def f(k):
        k = np.asarray(k, dtype=float)
        after = k >= at + 1
        m = k - at - 1
        v = np.where(after, final + (pre + kick - final) * np.exp(-np.maximum(m, 0) / tau), pre)
        for i, dv in enumerate(dip, start=1):
            v = v + np.where(m == i, dv, 0.0)
        return v + ripple * np.where(after, (-1.0) ** k, 0.0) + drift * np.where(after, m, 0.0)
    return f


def err_of(k):
    """Output common mode - VCMO: +25 mV after reset settling to -1 mV,
    tau 15 cycles."""
    return -1e-3 + 26e-3 * np.exp(-(np.asarray(k, dtype=float) - RESET) / 15.0)


def vod_of(k):
    """Differential output: a triangle of +-0.15 V, 40 cycles a side."""
    k = np.asarray(k, dtype=float)
    return 0.15 * (2.0 * np.abs(((k - RESET) / 80.0) % 1.0 - 0.5) * 2.0 - 1.0)


def write_r1(folder, xcm=None, err=err_of, periods=PERIODS, reset=RESET, columns=None,
             decoy=0.08, rearm=None, kicks=(KICK,), kick_at_ns=20.0):
    xcm = xcm or xcm_exp()
    k = np.arange(periods + 1)
    lx, le, lv = xcm(k), err(k), vod_of(k)
    t, x, o, v = [], [], [], []
    for j in range(periods):
        b = j * T
        for dt in (0.0, 0.3, 0.5, 19.0, 60.0, 60.2, 70.0, 90.0, 99.9):
            t.append(b + dt * NS)
            i = j if dt < 90.0 else j + 1
            dd = decoy if 0.5 <= dt <= 60.0 else 0.0
            x.append(lx[i] + dd)
            o.append(VCMO + le[i] - dd)
            v.append(lv[i])
    t = np.array(t)
    extra = np.concatenate([j * T + np.array([1.0, 1.1, 48.0, 48.1]) * NS for j in range(periods)])
    kk = []
    for p in kicks:
        kk.append(p * T + np.array([kick_at_ns, kick_at_ns + 1, kick_at_ns + 10,
                                    kick_at_ns + 11]) * NS)
    tt = np.unique(np.concatenate([t, extra] + kk))
    x, o, v = np.interp(tt, t, x), np.interp(tt, t, o), np.interp(tt, t, v)
    p1 = np.interp((tt % T) / NS, [0, 1.0, 1.1, 48.0, 48.1, 100], [0, 0, VDD, VDD, 0, 0])
    kick = np.zeros_like(tt)
    for e in kk:
        kick = np.maximum(kick, np.interp(tt, e, [0.0, 1.0, 1.0, 0.0], left=0.0, right=0.0))
    t_rel = reset * T + 0.5 * NS
    rsti = np.where(tt < t_rel, VDD, 0.0)
    if rearm is not None:
        rsti = np.where((tt > rearm * T) & (tt < (rearm + 1.5) * T), VDD, rsti)
    cols = {"p1": p1, "rsti": rsti, "outp": o + v / 2, "outn": o - v / 2, "xp": x + 0.01,
            "xn": x - 0.01, "vcmo": np.full_like(tt, VCMO), "vcmi": np.full_like(tt, 0.35),
            "kick": kick}
    names = columns or list(cols)
    write_table(folder / "tran.txt", ["time"] + names, [tt] + [cols[n] for n in names])


def fit_fails(folder, capsys, text):
    """The run fails after printing the figures that need no fit: (figures, message)."""
    rc, f, err = run("r1_cm", folder, capsys)
    assert rc != 0 and f is not None
    assert "xcm_tau_cycles" not in f and "xcm_final_v" not in f and "g1_met" not in f
    assert "xcm_drift_mv_cycle" in f and "ocm_err_max_mv" in f
    assert len(err.strip().splitlines()) == 1 and text in err
    return f, err


def ls_slope(y):
    """Least-squares slope of y against its index (numpy's polyfit)."""
    return float(np.polyfit(np.arange(len(y), dtype=float), y, 1)[0])


# ---- the fit alone --------------------------------------------------------------------

@pytest.mark.parametrize("tau", [3.0, 20.0, 40.0, 150.0])
@pytest.mark.parametrize("amp", [+0.05, -0.05])
def test_exp_fit_known_exponential(tau, amp):
    k = np.arange(100.0, 340.0)
    y = 0.31 + amp * np.exp(-(k - 100.0) / tau)
    got_tau, final, got_amp, rms = exp_fit(k, y)
    assert got_tau == pytest.approx(tau, rel=1e-6)
    assert final == pytest.approx(0.31, abs=1e-9) and got_amp == pytest.approx(amp, rel=1e-6)
    assert rms < 1e-9


@pytest.mark.parametrize("tau", [20.0, 40.0, 150.0])
def test_exp_fit_with_a_cycle_ripple(tau):
    # +-0.3 mV alternating every cycle on a 50 mV step: tau within 0.5%,
    # the final level within 20 uV, the rms residual the ripple's
    k = np.arange(240.0)
    y = 0.35 + 0.05 * np.exp(-k / tau) + 0.3e-3 * (-1.0) ** k
    got_tau, final, _, rms = exp_fit(k, y)
    assert got_tau == pytest.approx(tau, rel=5e-3)
    assert final == pytest.approx(0.35, abs=20e-6)
    assert rms == pytest.approx(0.3e-3, rel=0.02)


def test_exp_fit_fails_without_a_decay():
    k = np.arange(240.0)
    with pytest.raises(MeasureError, match="no decay"):
        exp_fit(k, 0.3 + 1e-5 * k)                 # a straight drift: tau runs to the range's end
    with pytest.raises(MeasureError, match="flat"):
        exp_fit(k, np.full(240, 0.3))              # nothing to fit
    with pytest.raises(MeasureError, match="no decay resolved"):
        exp_fit(k, 0.3 + 1e-3 * (-1.0) ** k)       # ripple alone: a tau under a cycle
    with pytest.raises(MeasureError, match="not a decaying step"):
        # an oscillation larger than the step
        exp_fit(k, 0.3 + 0.01 * np.exp(-k / 10.0) + 0.02 * np.sin(2 * np.pi * k / 50.0))
    with pytest.raises(MeasureError, match="at least"):
        exp_fit(k[:9], 0.3 + 0.05 * np.exp(-k[:9] / 3.0))
    with pytest.raises(MeasureError, match="increasing"):
        exp_fit(k[::-1], 0.3 + 0.05 * np.exp(-k / 20.0))


# ---- the bench ------------------------------------------------------------------------

def test_r1_known_answer(tmp_path, capsys):
    write_r1(tmp_path)
    rc, f, err = run("r1_cm", tmp_path, capsys)
    assert rc == 0, err
    x = xcm_exp()
    assert f["ncycles"] == KEPT
    assert f["kick_cycle"] == KICK - RESET
    assert f["xcm_pre_v"] == pytest.approx(X0, abs=1e-9)
    assert f["xcm_kick_mv"] == pytest.approx(50.0, abs=1e-6)      # not the +80 mV decoy
    assert f["xcm_tau_cycles"] == pytest.approx(20.0, rel=1e-6)
    assert f["xcm_final_v"] == pytest.approx(X0, abs=1e-9)
    assert f["xcm_fit_rms_mv"] < 1e-6
    assert f["xcm_end_v"] == pytest.approx(float(x(LAST)), abs=1e-9)
    last = 1e3 * x(np.arange(LAST + 1 - R1_SLOPE_CYCLES, LAST + 1))
    assert f["xcm_drift_mv_cycle"] == pytest.approx(ls_slope(last), abs=1e-9)
    assert f["xcm_margin_hi_mv"] == pytest.approx(1e3 * (XCM_RANGE_V[1] - X0), abs=1e-6)
    assert f["xcm_margin_lo_mv"] == pytest.approx(1e3 * (X0 - XCM_RANGE_V[0]), abs=1e-6)
    assert (f["xcm_final_in_range"], f["g1_met"]) == (1, 1)
    assert f["xcm_max_v"] == pytest.approx(X0 + XKICK, abs=1e-9)
    assert f["xcm_min_v"] == pytest.approx(X0, abs=1e-9)
    assert f["vod_max_mv"] == pytest.approx(150.0, abs=1e-6)
    assert f["ocm_end_v"] == pytest.approx(VCMO + err_of(LAST), abs=1e-9)
    assert f["ocm_max_v"] == pytest.approx(VCMO + 0.025, abs=1e-9)
    assert f["ocm_err_end_mv"] == pytest.approx(1e3 * err_of(LAST), abs=1e-6)
    assert f["ocm_err_end_mv"] < 0                       # the sign: below VCMO
    assert f["ocm_err_max_mv"] == pytest.approx(25.0, abs=1e-6)
    assert f["ocm_err_late_max_mv"] == pytest.approx(1e3 * err_of(LAST), abs=1e-6)
    assert f["ocm_drift_mv"] == pytest.approx(
        1e3 * (err_of(LAST) - err_of(LAST - R1_DRIFT_CYCLES)), abs=1e-6)
    assert f["ocm_in_range"] == 1
    assert f["vcmo_end_v"] == pytest.approx(VCMO) and f["vcmi_end_v"] == pytest.approx(0.35)


@pytest.mark.parametrize("tau, kick", [(40.0, +0.05), (40.0, -0.05), (8.0, +0.05)])
def test_r1_fit_after_the_kick(tmp_path, capsys, tau, kick):
    # the final level differs from the level before the kick (X still on its
    # way there, as after reset), a ripple of +-0.2 mV each cycle, and the
    # cmfb's transient over the 9 readings after the first (a 14 mV dip
    # against the kick, ringing out), which the fit leaves out
    dip = [-0.28 * kick, -0.2 * kick, -0.1 * kick, -0.05 * kick, 0.02 * kick, -0.02 * kick,
           0.01 * kick, -0.01 * kick, 0.005 * kick]
    write_r1(tmp_path, xcm=xcm_exp(tau=tau, final=0.33, pre=0.32, kick=kick, ripple=0.2e-3,
                                   dip=dip))
    rc, f, err = run("r1_cm", tmp_path, capsys)
    assert rc == 0, err
    assert f["xcm_tau_cycles"] == pytest.approx(tau, rel=0.01)
    assert f["xcm_final_v"] == pytest.approx(0.33, abs=30e-6)
    # the first reading after the kick (edge 73, odd) carries -0.2 mV of ripple
    assert f["xcm_kick_mv"] == pytest.approx(1e3 * kick - 0.2, abs=1e-6)
    assert f["xcm_fit_rms_mv"] == pytest.approx(0.2, rel=0.05)


@pytest.mark.parametrize("tau, ok", [(150.0, True), (170.0, False)])
def test_r1_tau_must_be_resolved(tmp_path, capsys, tau, ok):
    # 239 readings after the kick (edges 73..311), the first 10 left out:
    # the window spans 228 cycles, tau up to 228 / 1.5 = 152 is resolved
    write_r1(tmp_path, xcm=xcm_exp(tau=tau))
    if ok:
        rc, f, err = run("r1_cm", tmp_path, capsys)
        assert rc == 0, err
        assert f["xcm_tau_cycles"] == pytest.approx(tau, rel=1e-5)
        assert f["g1_met"] == 0                            # tau above 50 cycles
    else:
        fit_fails(tmp_path, capsys, "not resolved")


@pytest.mark.parametrize("tau, met", [(49.0, 1), (52.0, 0)])
def test_r1_g1_tau_limit(tmp_path, capsys, tau, met):
    write_r1(tmp_path, xcm=xcm_exp(tau=tau))
    rc, f, err = run("r1_cm", tmp_path, capsys)
    assert rc == 0, err
    assert f["g1_met"] == met and f["xcm_final_in_range"] == 1


@pytest.mark.parametrize("drift_mv", [+0.15, -0.15])
def test_r1_large_drift(tmp_path, capsys, drift_mv):
    # a steady drift from the +50 mV kick on, tau 20: 36 mV over the record;
    # the slope of the last 20 readings is the drift plus the step's
    # remaining 46 nV a cycle. Drifting on upward (+), the record is no
    # decaying step (the best tau runs to the search's upper end) and the
    # fit fails after the other figures; drifting back
    # down (-), one exponential still takes most of the squared deviation:
    # the fit stands, biased (tau about 64 cycles), and g1_met is 0
    x = xcm_exp(drift=1e-3 * drift_mv)
    write_r1(tmp_path, xcm=x)
    expect = ls_slope(1e3 * x(np.arange(LAST + 1 - R1_SLOPE_CYCLES, LAST + 1)))
    assert expect == pytest.approx(drift_mv, abs=1e-4)
    if drift_mv > 0:
        f, _ = fit_fails(tmp_path, capsys,
                         "X's fit after the kick: exp_fit: the best tau lies at the upper end")
    else:
        rc, f, err = run("r1_cm", tmp_path, capsys)
        assert rc == 0, err
        assert f["xcm_tau_cycles"] > 20.0 and f["g1_met"] == 0
    assert f["xcm_drift_mv_cycle"] == pytest.approx(expect, abs=1e-9)


@pytest.mark.parametrize("drift_mv, met", [(+0.09, 1), (-0.09, 1), (+0.11, 0), (-0.11, 0)])
def test_r1_drift_per_cycle(tmp_path, capsys, drift_mv, met):
    # an exponential (tau 20, 50 mV) whose final level moves by drift_mv
    # a cycle over the last 40 readings only (X pulled to a moving level):
    # the fit takes the exponential, the slope the late drift
    base = xcm_exp()

    def x(k):
        k = np.asarray(k, dtype=float)
        return base(k) + 1e-3 * drift_mv * np.maximum(k - (LAST - 40), 0.0)

    write_r1(tmp_path, xcm=x)
    rc, f, err = run("r1_cm", tmp_path, capsys)
    assert rc == 0, err
    expect = ls_slope(1e3 * x(np.arange(LAST + 1 - R1_SLOPE_CYCLES, LAST + 1)))
    assert f["xcm_drift_mv_cycle"] == pytest.approx(expect, abs=1e-9)
    assert expect == pytest.approx(drift_mv, abs=1e-3)
    assert f["g1_met"] == met


@pytest.mark.parametrize("final, inside", [
    (XCM_RANGE_V[1] - 0.039, 0), (XCM_RANGE_V[1] - 0.041, 1),
    (XCM_RANGE_V[0] + 0.039, 0), (XCM_RANGE_V[0] + 0.041, 1)])
def test_r1_final_level_40_mv_inside(tmp_path, capsys, final, inside):
    write_r1(tmp_path, xcm=xcm_exp(final=final, pre=final))
    rc, f, err = run("r1_cm", tmp_path, capsys)
    assert rc == 0, err
    assert f["xcm_margin_hi_mv"] == pytest.approx(1e3 * (XCM_RANGE_V[1] - final), abs=1e-5)
    assert f["xcm_margin_lo_mv"] == pytest.approx(1e3 * (final - XCM_RANGE_V[0]), abs=1e-5)
    assert f["xcm_final_in_range"] == inside and f["g1_met"] == inside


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
def test_r1_output_range_judged_after_settling(tmp_path, capsys, cycle, ok):
    # one cycle 12 mV off VCMO: before the settling cycles it only shows in
    # the extremes, from them on it fails the range
    write_r1(tmp_path, err=lambda k: np.where(np.asarray(k) == cycle, 12e-3, 0.0))
    rc, f, msg = run("r1_cm", tmp_path, capsys)
    assert rc == 0, msg
    assert f["ocm_in_range"] == ok
    assert f["ocm_err_max_mv"] == pytest.approx(12.0)


@pytest.mark.parametrize("periods, ok", [(KICK + 1 + R1_FIT_MIN_CYCLES, True),
                                         (KICK + R1_FIT_MIN_CYCLES, False)])
def test_r1_readings_after_the_kick(tmp_path, capsys, periods, ok):
    # readings after the kick: those before P1 rising edges KICK+1 .. periods-1
    write_r1(tmp_path, periods=periods)
    if ok:
        rc, f, err = run("r1_cm", tmp_path, capsys)
        assert rc == 0, err
        assert f["xcm_tau_cycles"] == pytest.approx(20.0, rel=1e-6)
    else:
        assert_fails("r1_cm", tmp_path, capsys, f"{R1_FIT_MIN_CYCLES - 1} readings after the kick")


@pytest.mark.parametrize("kick, ok", [(RESET + R1_PRE_CYCLES, True),
                                      (RESET + R1_PRE_CYCLES - 1, False)])
def test_r1_kick_after_settled_cycles(tmp_path, capsys, kick, ok):
    # the kick in cycle kick - RESET after reset: 20 whole cycles before it at least
    write_r1(tmp_path, kicks=(kick,), xcm=xcm_exp(at=kick))
    if ok:
        rc, f, err = run("r1_cm", tmp_path, capsys)
        assert rc == 0, err
        assert f["kick_cycle"] == kick - RESET
    else:
        assert_fails("r1_cm", tmp_path, capsys, "before it")


def test_r1_kick_faults_fail(tmp_path, capsys):
    write_r1(tmp_path, kicks=())
    assert_fails("r1_cm", tmp_path, capsys, "no kick")
    write_r1(tmp_path, kicks=(KICK, KICK + 40))
    assert_fails("r1_cm", tmp_path, capsys, "one pulse needed")
    # a kick over a reading instant (starting at 99.5 ns of its period)
    write_r1(tmp_path, kick_at_ns=99.5)
    assert_fails("r1_cm", tmp_path, capsys, "a reading falls inside it")
    write_r1(tmp_path, kicks=(5,))
    assert_fails("r1_cm", tmp_path, capsys, "before the first cycle after reset")
    write_r1(tmp_path, columns=["p1", "rsti", "outp", "outn", "xp", "xn", "vcmo", "vcmi"])
    assert_fails("r1_cm", tmp_path, capsys, "kick")


def test_r1_not_from_reset_and_second_reset_fail(tmp_path, capsys):
    write_r1(tmp_path, reset=0)
    assert_fails("r1_cm", tmp_path, capsys, "does not start in reset")
    write_r1(tmp_path, rearm=150)
    assert_fails("r1_cm", tmp_path, capsys, "RSTI rises again")


def test_r1_missing_and_garbled_input_fail(tmp_path, capsys):
    assert_fails("r1_cm", tmp_path, capsys, "no such file")
    write_r1(tmp_path, columns=["p1", "rsti", "outp", "outn", "xp", "xn", "vcmi", "kick"])
    assert_fails("r1_cm", tmp_path, capsys, "vcmo")
    write_r1(tmp_path)
    path = tmp_path / "tran.txt"
    lines = path.read_text().splitlines()
    lines[4000] = lines[4000].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    assert_fails("r1_cm", tmp_path, capsys)
