"""Clock edges and integrator cycles in transient waveforms.

The transient benches write the phase P1 and the synchronised reset RSTI as
logic columns whose high level is the supply; a column's threshold is half
of its maximum. Crossings are interpolated linearly between samples, so the
non-uniform time steps of a transient need no resampling.

The integrator cycle k (the Baudrel plan, 'Benches and figures'): P1 rises
at edge k, the input is sampled at P1's falling edge k, the charge moves to
the output later in the same period, and the output's change from P1's
rising edge k to rising edge k+1 is the step of cycle k.
"""

from dataclasses import dataclass

import numpy as np

from measure import MeasureError, finite_array, increasing, same_length
from measure.integrator import values_at


def logic_threshold(name, v):
    """Half of the column's maximum, the threshold of a logic column whose
    high level is the supply. Raises if the maximum is not above zero."""
    v = finite_array(name, v, 2)
    vmax = float(v.max())
    if vmax <= 0.0:
        raise MeasureError(f"{name}: maximum {vmax:g} <= 0, no logic high in the record")
    return vmax / 2.0


def crossings(t, v, level, rising):
    """Times at which v crosses `level`, upward (rising=True) or downward,
    interpolated linearly between the two samples around each crossing.

    A sample at or above the level counts as above, so the upward and the
    downward crossings of one level alternate. Returns an increasing array,
    possibly empty.
    """
    t = finite_array("t", t, 2)
    v = finite_array("v", v, 2)
    same_length(("t", "v"), t, v)
    increasing("t", t)
    above = v >= level
    if rising:
        i = np.flatnonzero(~above[:-1] & above[1:])
    else:
        i = np.flatnonzero(above[:-1] & ~above[1:])
    v0, v1 = v[i], v[i + 1]
    return t[i] + (level - v0) / (v1 - v0) * (t[i + 1] - t[i])


def edges(t, v, name, rising):
    """Rising (rising=True) or falling edges of a logic column at half of its
    maximum, in the units of t."""
    return crossings(t, v, logic_threshold(name, v), rising)


def is_high(t, v, name, times):
    """Boolean array: the logic column is above half of its maximum at each
    of `times` (interpolated linearly)."""
    return np.asarray(values_at(t, v, np.atleast_1d(times))) > logic_threshold(name, v)


def cycle_rate(rising_times):
    """fs = 1 / median of the periods between successive rising edges, in Hz
    for times in s. Needs at least two edges."""
    r = finite_array("rising edges", rising_times, 2)
    increasing("rising edges", r)
    return 1.0 / float(np.median(np.diff(r)))


@dataclass(frozen=True)
class Cycles:
    """The integrator cycles of a record, one entry a cycle k:
    start[k] = P1 rising edge k, sample[k] = P1 falling edge k,
    end[k] = P1 rising edge k+1 (= start[k+1]); valid[k] is False when RSTI
    is high at start[k] or end[k]; fs = 1/median period."""
    start: np.ndarray
    sample: np.ndarray
    end: np.ndarray
    valid: np.ndarray
    fs: float

    def __len__(self):
        return self.start.size


def integrator_cycles(t, p1, rsti=None):
    """Cut a transient record into integrator cycles at P1's edges.

    Every pair of successive P1 rising edges bounds one cycle, whose falling
    edge (the sampling instant) lies between them; a falling edge before the
    first rising edge is ignored. With rsti given, the cycles with RSTI high
    at either rising edge are marked invalid. Raises with fewer than two
    rising edges.
    """
    rise = edges(t, p1, "p1", rising=True)
    fall = edges(t, p1, "p1", rising=False)
    if rise.size < 2:
        raise MeasureError(f"p1: {rise.size} rising edges, at least 2 needed for one cycle")
    start, end = rise[:-1], rise[1:]
    j = np.searchsorted(fall, start, side="right")
    if np.any(j >= fall.size) or np.any(fall[np.minimum(j, fall.size - 1)] >= end):
        raise MeasureError("p1: a cycle without a falling edge between its rising edges")
    sample = fall[j]
    if rsti is None:
        valid = np.ones(start.size, dtype=bool)
    else:
        high = is_high(t, rsti, "rsti", rise)
        valid = ~(high[:-1] | high[1:])
    return Cycles(start, sample, end, valid, cycle_rate(rise))


def runs(labels):
    """Runs of equal labels: a list of (label, first, stop), stop exclusive,
    in order, covering the whole sequence."""
    lab = np.asarray(labels)
    if lab.ndim != 1:
        raise MeasureError(f"runs: expected a 1-D sequence, got shape {lab.shape}")
    if lab.size == 0:
        return []
    cut = np.flatnonzero(lab[1:] != lab[:-1]) + 1
    bounds = np.concatenate(([0], cut, [lab.size]))
    return [(lab[a].item(), int(a), int(b)) for a, b in zip(bounds[:-1], bounds[1:])]


def sign_runs(x, valid):
    """Runs of one sign of x among valid cycles: a list of (sign, first, stop)
    with sign +1 or -1; invalid cycles end a run and belong to none. Raises
    on a valid x of exactly zero, whose sign is undefined."""
    x = finite_array("x", x, 1)
    valid = np.asarray(valid, dtype=bool)
    if valid.shape != x.shape:
        raise MeasureError(f"sign_runs: {valid.size} flags for {x.size} values")
    if np.any(valid & (x == 0.0)):
        raise MeasureError("sign_runs: a valid cycle with x = 0 exactly has no sign")
    labels = np.where(valid, np.sign(x), 0).astype(int)
    return [r for r in runs(labels) if r[0] != 0]
