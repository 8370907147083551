"""Tests of measure.integrator on signals with known answers."""

import math

import numpy as np
import pytest

from measure import MeasureError
from measure.integrator import (average, irate_ua_ms, settle_time, slope,
                                step_figures, ugf_khz, values_at, vos_mv)

A, FS, VID = 0.0125, 10e6, 0.02       # the plan's a = Ceff/Cint, cycle rate, +-20 mV


def test_slope_and_values_on_ramp():
    t = np.linspace(0, 1e-6, 11)
    v = 0.3 - 2.5e4 * t                           # -25 mV/us from 0.3 V
    assert slope(t, v) == pytest.approx(-2.5e4, rel=1e-9)
    assert values_at(t, v, 0.35e-6) == pytest.approx(0.29125, rel=1e-9)
    assert values_at(t, v, [0.0, 1e-6]) == pytest.approx([0.3, 0.275])


@pytest.mark.parametrize("times", [-1e-9, 1.001e-6, [0.5e-6, 2e-6]])
def test_values_at_outside_raises(times):
    t = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasureError):
        values_at(t, t, times)


def test_values_at_and_slope_bad_inputs_raise():
    with pytest.raises(MeasureError):
        values_at([0, 2, 1], [0, 1, 2], 0.5)      # t not increasing
    with pytest.raises(MeasureError):
        slope([1, 2], [1, 2])                     # two points
    with pytest.raises(MeasureError):
        slope([1, 1, 1], [1, 2, 3])               # x all equal
    with pytest.raises(MeasureError):
        slope([1, 2, 3], [1, float("nan"), 3])


def steps_pm(vos):
    """Per-cycle steps at +-VID for gain A and input offset vos (V)."""
    return A * (VID + vos), A * (-VID + vos)


def test_ugf_known_answer_and_sign():
    s_pos, s_neg = steps_pm(3e-3)
    exact = A * FS / (2 * math.pi) / 1e3          # 19.894 kHz
    assert exact == pytest.approx(19.894, rel=1e-4)
    assert ugf_khz(s_pos, s_neg, VID, FS) == pytest.approx(exact, rel=1e-3)
    assert ugf_khz(s_neg, s_pos, VID, FS) == pytest.approx(-exact, rel=1e-3)


@pytest.mark.parametrize("args", [(1e-4, -1e-4, 0.0, FS), (1e-4, -1e-4, VID, -FS),
                                  (float("nan"), -1e-4, VID, FS), ("1e-4", -1e-4, VID, FS)])
def test_ugf_bad_inputs_raise(args):
    with pytest.raises(MeasureError):
        ugf_khz(*args)


@pytest.mark.parametrize("vos", [3e-3, -3e-3])
def test_vos_recovers_offset_and_sign(vos):
    assert vos_mv(*steps_pm(vos), VID) == pytest.approx(vos * 1e3, rel=1e-9)


def test_vos_without_integration_raises():
    s_pos, s_neg = steps_pm(3e-3)
    for a, b in ((s_neg, s_pos), (s_pos, s_pos)):
        with pytest.raises(MeasureError):
            vos_mv(a, b, VID)


def test_irate_known_answer_and_sign():
    r_pos, r_neg = 0.1005 + 0.004, -0.1005 + 0.004     # A/s, with an offset term
    assert irate_ua_ms(r_pos, r_neg) == pytest.approx(100.5, rel=1e-9)
    assert irate_ua_ms(r_neg, r_pos) == pytest.approx(-100.5, rel=1e-9)


def model_steps(eps, vos, gain_err=None):
    """s(p, L) = a (1 - g(p, L)) (p vid + vos) - eps Vod, Vod = L mV."""
    g = gain_err or {}
    return {(p, lv): A * (1 - g.get((p, lv), 0.0)) * (p * VID + vos) - eps * lv * 1e-3
            for p in (1, -1) for lv in (-250, 0, 250)}


def test_step_figures_finite_gain_leak():
    eps = 0.2 / (2500 * 4.0)                     # Cs/(A Cint) at A = 2500
    dev, key, leak = step_figures(model_steps(eps, 3e-3), VID)
    assert dev == pytest.approx(eps * 0.25 / (A * VID) * 100, rel=1e-9)   # 2.0 %
    assert dev == pytest.approx(2.0, rel=1e-9)
    assert key == (1, -250)                      # a four-way tie: the first in order
    assert leak == pytest.approx(-eps * 0.25 / A * 1e3, rel=1e-9)        # -0.4 mV at +250


@pytest.mark.parametrize("worst", [(1, -250), (-1, 250)])
def test_step_figures_worst_key_both_ends(worst):
    other = (-1, 250) if worst == (1, -250) else (1, -250)
    steps = model_steps(0.0, 3e-3, {worst: 0.03, other: 0.01})
    dev, key, leak = step_figures(steps, VID)
    assert key == worst
    p = worst[0]
    assert dev == pytest.approx(0.03 * abs(p * VID + 3e-3) / VID * 100, rel=1e-9)


def test_step_figures_leak_sign_and_end():
    steps = model_steps(0.0, 0.0)
    steps[(1, -250)] += 2e-6                     # half-sum up 1e-6 V at -250
    steps[(-1, 250)] -= 1e-6                     # half-sum down 0.5e-6 V at +250
    d = A * VID
    assert step_figures(steps, VID)[2] == pytest.approx(1e-6 / d * VID * 1e3, rel=1e-9)
    steps = model_steps(0.0, 0.0)
    steps[(1, 250)] -= 2e-6
    steps[(-1, -250)] += 1e-6
    assert step_figures(steps, VID)[2] == pytest.approx(-1e-6 / d * VID * 1e3, rel=1e-9)


def test_step_figures_bad_inputs_raise():
    steps = model_steps(1e-5, 0.0)
    del steps[(-1, 250)]
    with pytest.raises(MeasureError):
        step_figures(steps, VID)
    reversed_ = {(-p, lv): s for (p, lv), s in model_steps(1e-5, 0.0).items()}
    with pytest.raises(MeasureError):
        step_figures(reversed_, VID)             # d < 0
    flat = {k: 1e-4 for k in model_steps(0.0, 0.0)}
    with pytest.raises(MeasureError):
        step_figures(flat, VID)                  # d = 0
    with pytest.raises(MeasureError):
        step_figures({**model_steps(0.0, 0.0), (1, 500): 0.0}, VID)


# samples once a cycle, at 47.05 ns of each 100 ns period (P1E falling)
def p1e_times(n):
    return np.arange(n) * 100e-9 + 47.05e-9


@pytest.mark.parametrize("sign", [+1, -1])
def test_settle_time_exponential(sign):
    # 20 mV away at t0 = 0.9 us, tau = 100 ns: inside 1 mV from
    # t0 + tau ln 20 = 1.1996 us on, so the first sample inside for good is
    # the one at 1.24705 us: 0.34705 us after t0 (a factor of 2 in tau, or
    # reading the continuous crossing, gives another figure)
    tau, t0 = 100e-9, 0.9e-6
    t = p1e_times(40)
    v = 0.35 + sign * 20e-3 * np.exp(-np.clip(t - t0, 0.0, None) / tau)
    assert settle_time(t, v, 1e-3, t0, 5) == pytest.approx(0.34705e-6, rel=1e-9)
    assert settle_time(t, v, 2e-3, t0, 5) == pytest.approx(0.24705e-6, rel=1e-9)


def test_settle_time_inside_from_the_first_sample():
    t = p1e_times(30)
    v = np.full(t.size, 0.7)
    v[:9] = 0.8                                  # far off, but before t_from
    assert settle_time(t, v, 1e-3, 0.9e-6, 5) == pytest.approx(0.04705e-6, rel=1e-9)


def test_settle_time_needs_the_hold():
    t = p1e_times(30)
    v = 0.7 + np.where(np.arange(30) < 25, 5e-3, 0.0)     # inside for the last 5 only
    assert settle_time(t, v, 1e-3, 0.0, 5) == pytest.approx(t[25], rel=1e-9)
    with pytest.raises(MeasureError, match="last 5 samples only, 6 needed"):
        settle_time(t, v, 1e-3, 0.0, 6)
    # still moving at the record's end: the last sample is inside by
    # definition (it is the final value), the one before is not
    ramp = 0.7 + 2e-3 * np.arange(30)
    with pytest.raises(MeasureError, match="not shown to settle"):
        settle_time(t, ramp, 1e-3, 0.0, 5)
    # a ripple that alternates around the final value never holds
    alt = 0.7 + 3e-3 * (-1.0) ** np.arange(30)
    with pytest.raises(MeasureError, match="not shown to settle"):
        settle_time(t, alt, 1e-3, 0.0, 5)


@pytest.mark.parametrize("args, text", [
    ((p1e_times(10), np.full(9, 0.7), 1e-3, 0.0, 5), "unequal length"),
    ((p1e_times(10)[::-1], np.full(10, 0.7), 1e-3, 0.0, 5), "increasing"),
    ((p1e_times(10), np.r_[np.full(9, 0.7), np.nan], 1e-3, 0.0, 5), "NaN"),
    ((p1e_times(10), ["0.7"] * 9 + ["x"], 1e-3, 0.0, 5), "not numeric"),
    ((p1e_times(10), np.full(10, 0.7), 0.0, 0.0, 5), "tol"),
    ((p1e_times(10), np.full(10, 0.7), 1e-3, 0.0, 0), "n_hold"),
    ((p1e_times(10), np.full(10, 0.7), 1e-3, 0.6e-6, 5), "4 samples at or after"),
])
def test_settle_time_bad_input_raises(args, text):
    with pytest.raises(MeasureError, match=text):
        settle_time(*args)


def test_average_sine_and_square():
    f = 1e6
    t = np.linspace(0, 5e-6, 50001)
    y = 0.7 + 0.3 * np.sin(2 * np.pi * f * t + 0.4)
    assert average(t, y, 0.37e-6, 3.37e-6) == pytest.approx(0.7, abs=1e-6)
    # 100 ns period, 1 ns edges, high from 1 to 30 ns: mean (0.5 + 29 + 0.5)/100
    tp = np.arange(0, 400.001, 0.1) * 1e-9
    ph = np.mod(tp, 100e-9)
    sq = np.interp(ph, [0, 1e-9, 30e-9, 31e-9, 100e-9], [0, 1, 1, 0, 0])
    assert average(tp, sq, 0.05e-9, 300.05e-9) == pytest.approx(0.3, rel=1e-6)
    assert average(tp, 1 - sq, 20e-9, 120e-9) == pytest.approx(0.7, rel=1e-6)


@pytest.mark.parametrize("window", [(-1e-9, 1e-6), (0, 5.1e-6), (2e-6, 2e-6), (3e-6, 2e-6)])
def test_average_bad_window_raises(window):
    t = np.linspace(0, 5e-6, 51)
    with pytest.raises(MeasureError):
        average(t, np.ones_like(t), *window)
