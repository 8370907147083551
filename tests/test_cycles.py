"""Tests of measure.cycles on clock waveforms with known edges."""

import numpy as np
import pytest

from measure import MeasureError
from measure.cycles import (crossings, cycle_rate, edges, integrator_cycles, logic_threshold,
                            runs, sign_runs)

T = 100e-9
VDD = 1.2


def clock(n, rise=1e-9, fall=48e-9, tr=0.2e-9, t0=0.0, extra=0, seed=1):
    """P1 of n periods: ramps of tr starting at t0 + k T + rise and + fall,
    sampled at the corners plus `extra` random points (a non-uniform grid)."""
    bt, bv = [t0], [0.0]
    for k in range(n):
        b = t0 + k * T
        bt += [b + rise, b + rise + tr, b + fall, b + fall + tr]
        bv += [0.0, VDD, VDD, 0.0]
    bt.append(t0 + n * T)
    bv.append(0.0)
    rng = np.random.default_rng(seed)
    t = np.unique(np.concatenate((bt, rng.uniform(t0, t0 + n * T, extra))))
    return t, np.interp(t, bt, bv)


def test_crossings_interpolate_both_directions():
    t = np.array([0.0, 1.0, 3.0, 4.0, 8.0])
    v = np.array([0.0, 1.0, 1.0, 0.5, -0.5])
    assert crossings(t, v, 0.25, rising=True) == pytest.approx([0.25])
    assert crossings(t, v, 0.25, rising=False) == pytest.approx([5.0])
    assert crossings(t, v, 2.0, rising=True).size == 0


def test_edges_at_half_of_max():
    t, p1 = clock(5, extra=300)
    assert logic_threshold("p1", p1) == pytest.approx(VDD / 2)
    r = edges(t, p1, "p1", rising=True)
    f = edges(t, p1, "p1", rising=False)
    assert r == pytest.approx(np.arange(5) * T + 1.1e-9, abs=1e-15)
    assert f == pytest.approx(np.arange(5) * T + 48.1e-9, abs=1e-15)
    assert cycle_rate(r) == pytest.approx(1 / T, rel=1e-9)


def test_threshold_follows_column_max():
    t, p1 = clock(3)
    r = edges(t, 0.5 * p1, "p1", rising=True)          # a 0.6 V logic high
    assert r == pytest.approx(np.arange(3) * T + 1.1e-9, abs=1e-15)
    with pytest.raises(MeasureError):
        logic_threshold("rsti", np.zeros(5))
    with pytest.raises(MeasureError):
        edges(t[::-1], p1, "p1", rising=True)          # time not increasing


def test_integrator_cycles_edges_and_reset():
    t, p1 = clock(9, t0=-160e-9, extra=100)
    keep = t >= -140e-9                                # starts inside a P1 high
    t, p1 = t[keep], p1[keep]
    starts = np.arange(1, 9) * T - 160e-9 + 1.1e-9     # the 8 rising edges in the record
    # high until before rising edge 2, and again from before edge 6 to after it
    rsti = np.where((t < starts[2] - 0.5e-9) | ((t > starts[6] - 2e-9) & (t < starts[6] + 2e-9)),
                    VDD, 0.0)
    c = integrator_cycles(t, p1, rsti)
    assert len(c) == 7
    assert c.start == pytest.approx(starts[:-1], abs=1e-15)
    assert c.end == pytest.approx(starts[1:], abs=1e-15)
    assert c.sample == pytest.approx(starts[:-1] + 47e-9, abs=1e-15)   # falling, not rising
    assert list(c.valid) == [False, False, True, True, True, False, False]
    assert c.fs == pytest.approx(1 / T, rel=1e-9)
    assert integrator_cycles(t, p1).valid.all()


def test_integrator_cycles_too_few_edges():
    t, p1 = clock(1)
    with pytest.raises(MeasureError):
        integrator_cycles(t, p1)


def test_runs_and_sign_runs():
    assert runs([1, 1, -1, -1, -1, 0, 1]) == [(1, 0, 2), (-1, 2, 5), (0, 5, 6), (1, 6, 7)]
    assert runs([]) == []
    x = np.array([0.02, 0.021, -0.02, -0.02, 0.3, 0.02, 0.02])
    valid = np.array([True, True, True, True, False, True, True])
    assert sign_runs(x, valid) == [(1, 0, 2), (-1, 2, 4), (1, 5, 7)]
    with pytest.raises(MeasureError):
        sign_runs([0.02, 0.0], [True, True])           # exact zero has no sign
    with pytest.raises(MeasureError):
        sign_runs([0.02, 0.01], [True])
