"""Tests of measure.ac on analytic loops with known margins."""

import math

import numpy as np
import pytest

from measure import MeasureError
from measure.ac import loop_gain_middlebrook, margins, worst


def loop(f, a0, poles_hz):
    """T(f) = a0 / prod(1 + j f / p)."""
    T = np.full(np.shape(f), a0, dtype=complex)
    for p in poles_hz:
        T = T / (1 + 1j * np.asarray(f) / p)
    return T


def crossing(a0, poles_hz):
    """|T| = 1 solved by bisection in log f (|T| falls monotonically)."""
    lo, hi = 0.0, 12.0
    for _ in range(200):
        mid = (lo + hi) / 2
        lo, hi = (mid, hi) if abs(loop(10 ** mid, a0, poles_hz)) > 1 else (lo, mid)
    fu = 10 ** lo
    pm = 180 - sum(math.degrees(math.atan(fu / p)) for p in poles_hz)
    return fu, pm


def test_two_pole_loop_known_margins():
    a0, poles = 1000.0, (1e3, 2e6)
    # independent closed form: x = f^2 solves (1 + x/p1^2)(1 + x/p2^2) = a0^2
    x = max(np.roots([1 / (poles[0] * poles[1]) ** 2,
                      1 / poles[0] ** 2 + 1 / poles[1] ** 2, 1 - a0 ** 2]).real)
    fu = math.sqrt(x)
    pm = 180 - math.degrees(math.atan(fu / poles[0]) + math.atan(fu / poles[1]))
    assert (fu, pm) == pytest.approx(crossing(a0, poles), rel=1e-9)
    f = np.logspace(0, 9, 451)
    gain_db, f_u, pm_deg = margins(f, loop(f, a0, poles))
    assert gain_db == pytest.approx(60.0, abs=1e-3)
    assert f_u == pytest.approx(fu, rel=0.01)
    assert pm_deg == pytest.approx(pm, abs=0.5)   # about 64 deg


def test_three_pole_unstable_loop_negative_margin():
    a0, poles = 1000.0, (1e3, 1e5, 2e5)
    fu, pm = crossing(a0, poles)
    assert pm < 0                                 # phase wraps past -180 before unity
    f = np.logspace(0, 9, 451)
    _, f_u, pm_deg = margins(f, loop(f, a0, poles))
    assert f_u == pytest.approx(fu, rel=0.01)
    assert pm_deg == pytest.approx(pm, abs=0.5)


@pytest.mark.parametrize("case", ["no_crossing", "below_one", "inverted", "decreasing_f"])
def test_margins_bad_loops_raise(case):
    f = np.logspace(0, 4, 41)
    T = loop(f, 1000.0, (1e3, 2e6))               # still |T| > 1 at 10 kHz
    if case == "below_one":
        T = T / 2000.0
    elif case == "inverted":
        T = -loop(np.logspace(0, 9, 91), 1000.0, (1e3, 2e6))
        f = np.logspace(0, 9, 91)
    elif case == "decreasing_f":
        f = f[::-1]
    with pytest.raises(MeasureError):
        margins(f, T)


def test_middlebrook_recovers_loop_and_limit():
    T = loop(np.logspace(0, 8, 9), 1000.0, (1e3, 2e6))
    r = 0.37 + 0.2j                               # Zs/Zl at the break point
    tv = T + (T + 1) * r
    ti = T + (T + 1) / r
    assert np.allclose(loop_gain_middlebrook(tv, ti), T, rtol=1e-9)
    assert np.allclose(loop_gain_middlebrook(T, np.full_like(T, 1e12)), T, rtol=1e-6)


def test_middlebrook_bad_inputs_raise():
    with pytest.raises(MeasureError):
        loop_gain_middlebrook([1.0, 2.0], [1.0])
    with pytest.raises(MeasureError):
        loop_gain_middlebrook([-1.0], [-1.0])     # tv + ti + 2 = 0


@pytest.mark.parametrize("lowest,expect", [(True, ("p2", 58.0)), (False, ("p1", 71.0))])
def test_worst_both_orders(lowest, expect):
    first = {"p2": 58.0, "p1": 71.0, "p3": 64.0}
    last = {"p1": 71.0, "p3": 64.0, "p2": 58.0}
    assert worst(first, lowest) == expect
    assert worst(last, lowest) == expect


@pytest.mark.parametrize("bad", [{}, {"p1": 60.0, "p2": float("nan")}, {"p1": None}])
def test_worst_bad_inputs_raise(bad):
    with pytest.raises(MeasureError):
        worst(bad)
