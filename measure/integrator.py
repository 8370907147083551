"""Integrator figures from transient waveforms and per-cycle output steps.

Sign convention (the Baudrel plan): INP above INN makes OUTP - OUTN rise. A
per-cycle step s is the change of OUTP - OUTN over one integrator cycle in
volts per cycle; a slope is in V/s (or A/s for a current).
"""

import math

import numpy as np

from measure import MeasureError, finite_array, increasing, real_scalar, same_length

LEVELS_MV = (-250, 0, 250)
POLARITIES = (+1, -1)


def values_at(t, v, times):
    """Linear interpolation of v(t) at each of `times` (units of t and v).

    t must be strictly increasing; every time must lie in [t[0], t[-1]].
    Returns a float for a scalar time, else an array shaped like `times`.
    """
    t = finite_array("t", t, 2)
    v = finite_array("v", v, 2)
    same_length(("t", "v"), t, v)
    increasing("t", t)
    scalar = np.ndim(times) == 0
    x = finite_array("times", np.atleast_1d(times), 1)
    if np.any(x < t[0]) or np.any(x > t[-1]):
        raise MeasureError(f"values_at: times outside [{t[0]:g}, {t[-1]:g}]")
    y = np.interp(x, t, v)
    return float(y[0]) if scalar else y.reshape(np.shape(times))


def slope(x, y):
    """Least-squares slope dy/dx = sum((x-mean x)(y-mean y)) / sum((x-mean x)^2),
    in units of y per unit of x. Needs at least 3 points and x not all equal."""
    x = finite_array("x", x, 3)
    y = finite_array("y", y, 3)
    same_length(("x", "y"), x, y)
    dx = x - x.mean()
    sxx = float(np.dot(dx, dx))
    if sxx == 0.0:
        raise MeasureError("slope: all x values are equal")
    return float(np.dot(dx, y - y.mean()) / sxx)


def ugf_khz(s_pos, s_neg, vid, fs):
    """Unity-gain frequency in kHz from the per-cycle steps (V per cycle) at
    +vid and -vid differential input (vid in V, > 0; fs the cycle rate in Hz):

        f_u = ((s_pos - s_neg) / 2) * fs / (2 pi vid) / 1e3

    Since s+- = a (+-vid + vos), the differenced step is a vid, free of the
    offset, as the plan's 'Benches and figures' section has the unity-gain row
    use differenced slopes. A reversed integrator (s_pos < s_neg) gives a
    negative figure, returned so that the row fails.
    """
    s_pos, s_neg = real_scalar("s_pos", s_pos), real_scalar("s_neg", s_neg)
    vid, fs = _positive("vid", vid), _positive("fs", fs)
    return (s_pos - s_neg) / 2.0 * fs / (2.0 * math.pi * vid) / 1e3


def vos_mv(s_pos, s_neg, vid):
    """Input-referred offset in mV from the steps at +vid and -vid (vid in V):

        vos = 1e3 * vid * (s_pos + s_neg) / (s_pos - s_neg)

    (the half-sum a vos over the half-difference a vid). Raises if
    s_pos - s_neg <= 0: with no integration the offset is undefined.
    """
    s_pos, s_neg = real_scalar("s_pos", s_pos), real_scalar("s_neg", s_neg)
    vid = _positive("vid", vid)
    if s_pos - s_neg <= 0.0:
        raise MeasureError(f"vos_mv: s_pos - s_neg = {s_pos - s_neg:g} <= 0, no integration")
    return 1e3 * vid * (s_pos + s_neg) / (s_pos - s_neg)


def irate_ua_ms(r_pos, r_neg):
    """Differenced ramp rate of the differential correction current in uA/ms,
    from the slopes of I(IOUTP) - I(IOUTN) in A/s at +vid and at -vid:

        irate = (r_pos - r_neg) / 2 * 1e3      (1 A/s = 1e3 uA/ms)

    The figure of the plan's 'ugf' bench; a reversed sign is returned.
    """
    r_pos, r_neg = real_scalar("r_pos", r_pos), real_scalar("r_neg", r_neg)
    return (r_pos - r_neg) / 2.0 * 1e3


def step_figures(steps, vid):
    """dev_pct and leak_mv of the step bench, as the plan's 'Benches and
    figures' section defines dev_pct (review finding R6).

    steps: dict (p, L) -> per-cycle differential output step in V, p in
    (+1, -1) the input polarity, L in (-250, 0, 250) the output level in mV;
    exactly these six keys. vid: the input amplitude in V.

      d       = (s(+1,0) - s(-1,0)) / 2                 (must be > 0)
      dev_pct = max over p, L = +-250 of |s(p,L) - s(p,0)| / d * 100
      h(L)    = (s(+1,L) + s(-1,L)) / 2
      leak(L) = (h(L) - h(0)) / d * vid * 1e3           (mV, input-referred)
      leak_mv = leak(L) at the L of +-250 with the larger |leak|; on a tie
                L = +250 (a leak towards mid-scale is then negative).

    Returns (dev_pct, worst_key, leak_mv); of equal deviations the first in
    the order (+1,-250), (+1,250), (-1,-250), (-1,250) is the worst key.
    """
    s = _six_steps(steps)
    vid = _positive("vid", vid)
    d = (s[(1, 0)] - s[(-1, 0)]) / 2.0
    if d <= 0.0:
        raise MeasureError(f"step_figures: mid-scale differenced step {d:g} V <= 0")
    devs = [((p, lv), abs(s[(p, lv)] - s[(p, 0)]) / d * 100.0)
            for p in POLARITIES for lv in (-250, 250)]
    worst_key, dev_pct = max(devs, key=lambda kv: kv[1])
    half = {lv: (s[(1, lv)] + s[(-1, lv)]) / 2.0 for lv in LEVELS_MV}
    leak = {lv: (half[lv] - half[0]) / d * vid * 1e3 for lv in (-250, 250)}
    leak_mv = leak[250] if abs(leak[250]) >= abs(leak[-250]) else leak[-250]
    return dev_pct, worst_key, leak_mv


def _six_steps(steps):
    """Check that steps holds exactly the six (p, L) keys with finite values."""
    if not isinstance(steps, dict):
        raise MeasureError(f"steps: expected a dict, got {type(steps).__name__}")
    keys = {(p, lv) for p in POLARITIES for lv in LEVELS_MV}
    missing = sorted(keys - set(steps))
    extra = [k for k in steps if k not in keys]
    if missing or extra:
        raise MeasureError(f"steps: missing keys {missing}, unknown keys {extra}")
    return {k: real_scalar(f"steps[{k}]", steps[k]) for k in keys}


def settle_time(times, values, tol, t_from, n_hold):
    """Settling time in s of a signal read once a cycle, at the given sample
    instants (for the bias outputs: P1E falling, where VCMI is sampled).

    The final value is the last sample. Of the samples at or after t_from,
    the signal counts as settled from the first one after which every sample
    lies in the band |v - final| <= tol (units of v); the figure is that
    sample's instant less t_from, an upper bound of the true settling time
    (quantised to the sampling period). Raises MeasureError unless at least
    n_hold samples, the last included, lie inside the band at the record's
    end: a signal that has only just arrived, or that drifts through the
    band, has not been shown to settle. Also raises on fewer than n_hold
    samples after t_from, on unequal lengths and on times that do not
    increase.
    """
    times = finite_array("times", times, 1)
    values = finite_array("values", values, 1)
    same_length(("times", "values"), times, values)
    increasing("times", times)
    tol, t_from = _positive("tol", tol), real_scalar("t_from", t_from)
    if isinstance(n_hold, bool) or not isinstance(n_hold, int) or n_hold < 1:
        raise MeasureError(f"n_hold: a count >= 1 expected, got {n_hold!r}")
    after = times >= t_from
    tt, vv = times[after], values[after]
    if tt.size < n_hold:
        raise MeasureError(f"settle_time: {tt.size} samples at or after {t_from:g}, "
                           f"at least {n_hold} needed")
    final = float(vv[-1])
    outside = np.flatnonzero(np.abs(vv - final) > tol)
    first_in = 0 if outside.size == 0 else int(outside[-1]) + 1
    held = tt.size - first_in
    if held < n_hold:
        raise MeasureError(f"settle_time: inside {final:g} +- {tol:g} for the last {held} "
                           f"samples only, {n_hold} needed: not shown to settle")
    return float(tt[first_in] - t_from)


def _window(what, t, y, t0, t1):
    """t, y and the window [t0, t1] checked for average and peak_to_peak:
    finite, equal lengths, t increasing, t0 < t1, the window inside t."""
    t = finite_array("t", t, 2)
    y = finite_array("y", y, 2)
    same_length(("t", "y"), t, y)
    increasing("t", t)
    t0, t1 = real_scalar("t0", t0), real_scalar("t1", t1)
    if t1 <= t0:
        raise MeasureError(f"{what}: empty window [{t0:g}, {t1:g}]")
    if t0 < t[0] or t1 > t[-1]:
        raise MeasureError(f"{what}: window [{t0:g}, {t1:g}] outside [{t[0]:g}, {t[-1]:g}]")
    return t, y, t0, t1


def average(t, y, t0, t1):
    """Trapezoidal mean of y over [t0, t1]: (1/(t1-t0)) * integral of y dt,
    in units of y, with y interpolated linearly at t0 and t1. Raises if
    t1 <= t0 or the window lies outside [t[0], t[-1]]."""
    t, y, t0, t1 = _window("average", t, y, t0, t1)
    inner = (t > t0) & (t < t1)
    tt = np.concatenate(([t0], t[inner], [t1]))
    yy = np.concatenate(([np.interp(t0, t, y)], y[inner], [np.interp(t1, t, y)]))
    return float(np.sum(np.diff(tt) * (yy[1:] + yy[:-1]) / 2.0) / (t1 - t0))


def peak_to_peak(t, y, t0, t1):
    """max - min of y over [t0, t1], in units of y: every sample inside the
    window and y interpolated linearly at t0 and t1. Raises if t1 <= t0 or
    the window lies outside [t[0], t[-1]]."""
    t, y, t0, t1 = _window("peak_to_peak", t, y, t0, t1)
    yy = np.concatenate((np.interp([t0, t1], t, y), y[(t > t0) & (t < t1)]))
    return float(yy.max() - yy.min())


# The exponential fit's search range of tau, in units of the sample index,
# and its logarithmic grid; a minimum at either end is not a fit.
EXP_TAU_RANGE = (0.2, 1e4)
EXP_GRID_POINTS = 600
EXP_MIN_POINTS = 10


def _exp_sse(k, y, tau):
    """(sum of squared residuals, y_f, amp) of the least-squares fit of
    y_f + amp * exp(-k / tau) at one tau (a linear fit in y_f and amp)."""
    z = np.exp(-k / tau)
    a = np.column_stack((np.ones_like(z), z))
    coef, _, rank, _ = np.linalg.lstsq(a, y, rcond=None)
    if rank < 2:                             # z constant to rounding: no decay at this tau
        coef = np.array([float(np.mean(y)), 0.0])
    r = y - a @ coef
    return float(np.dot(r, r)), float(coef[0]), float(coef[1])


def exp_fit(k, y):
    """Least-squares fit of a decaying exponential to samples y taken once
    a cycle at indices k (cycles, increasing):

        y(k) = y_f + amp * exp(-(k - k[0]) / tau)

    Returns (tau in cycles, y_f, amp, rms residual), in the units of k and
    y. The model is that of a level pulled a fixed fraction of its distance
    to y_f each cycle (a steady charge each cycle shifts y_f, it adds no
    drift); a record with a drift of its own biases tau and y_f, and its
    rms residual shows the misfit. For a given tau the model is linear in y_f and amp, which least
    squares gives exactly; tau minimises the sum of squared residuals, found
    on a logarithmic grid over EXP_TAU_RANGE and refined by golden-section
    search between the grid points beside the minimum. Raises when the
    minimum lies at an end of the range (a record with no decay, a straight
    drift, or a decay within a fraction of a cycle: no tau is resolved), on
    flat samples, when the exponential takes less than half of the squared
    deviation from the mean (not a decaying step), with fewer than EXP_MIN_POINTS
    samples, and on unequal lengths or indices that do not increase.
    """
    k = finite_array("k", k, EXP_MIN_POINTS)
    y = finite_array("y", y, EXP_MIN_POINTS)
    same_length(("k", "y"), k, y)
    increasing("k", k)
    if np.ptp(y) <= 1e-12 * float(np.max(np.abs(y))):
        raise MeasureError("exp_fit: the samples are flat: no step in the record to fit")
    x = k - k[0]
    lo, hi = EXP_TAU_RANGE
    grid = np.geomspace(lo, hi, EXP_GRID_POINTS)
    sse = np.array([_exp_sse(x, y, tau)[0] for tau in grid])
    i = int(np.argmin(sse))
    if i == 0 or i == grid.size - 1:
        end = "lower" if i == 0 else "upper"
        raise MeasureError(f"exp_fit: the best tau lies at the {end} end of "
                           f"{lo:g}-{hi:g}: no decay resolved in the record")
    a, b = math.log(grid[i - 1]), math.log(grid[i + 1])
    g = (math.sqrt(5.0) - 1.0) / 2.0
    c, d = b - g * (b - a), a + g * (b - a)
    fc, fd = _exp_sse(x, y, math.exp(c))[0], _exp_sse(x, y, math.exp(d))[0]
    for _ in range(60):
        if fc < fd:
            b, d, fd = d, c, fc
            c = b - g * (b - a)
            fc = _exp_sse(x, y, math.exp(c))[0]
        else:
            a, c, fc = c, d, fd
            d = a + g * (b - a)
            fd = _exp_sse(x, y, math.exp(d))[0]
    tau = math.exp((a + b) / 2.0)
    s, y_f, amp = _exp_sse(x, y, tau)
    total = float(np.dot(y - y.mean(), y - y.mean()))
    if not s < 0.5 * total:
        raise MeasureError(f"exp_fit: the exponential leaves {s:g} of the {total:g} squared "
                           "deviation from the mean: not a decaying step")
    return tau, y_f, amp, math.sqrt(s / y.size)


def _positive(name, x):
    """Return x as a float; raise unless it is finite and > 0."""
    x = real_scalar(name, x)
    if x <= 0.0:
        raise MeasureError(f"{name}: must be > 0, got {x:g}")
    return x
