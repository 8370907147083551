"""Loop-gain figures from AC sweeps (the plan's 'ota_ac' bench)."""

import math
import numbers

import numpy as np

from measure import MeasureError, finite_array, increasing, same_length


def loop_gain_middlebrook(tv, ti):
    """Middlebrook's combination of the voltage- and current-injection loop
    gains (complex arrays, both as return ratios):

        T = (tv * ti - 1) / (tv + ti + 2)

    It is exact for any ratio of the impedances at the break point, and
    reduces to tv as ti grows without bound. Raises where tv + ti + 2 = 0.
    """
    tv = finite_array("tv", np.atleast_1d(tv), 1, dtype=complex)
    ti = finite_array("ti", np.atleast_1d(ti), 1, dtype=complex)
    same_length(("tv", "ti"), tv, ti)
    den = tv + ti + 2.0
    if np.any(den == 0):
        raise MeasureError("loop_gain_middlebrook: tv + ti + 2 = 0")
    return (tv * ti - 1.0) / den


def margins(f, T):
    """DC gain, unity-gain frequency and phase margin of a loop gain T(f).

    T is the complex return ratio, positive real at low frequency for a
    stable negative-feedback loop; f in Hz, > 0 and strictly increasing.
    Returns (gain_db, f_unity_hz, pm_deg):
      gain_db    = 20 log10 |T(f[0])|
      f_unity_hz = the first downward crossing of |T| = 1, interpolated
                   linearly in dB against log10 f between the two samples
      pm_deg     = 180 + phase of T in degrees at f_unity_hz, the phase
                   unwrapped from its value near 0 at f[0] and interpolated
                   linearly in log10 f.
    Raises if |T(f[0])| < 1, if |T| never falls through 1 in the sweep, or
    if the phase at f[0] is more than 90 degrees from 0 (the loop's sign or
    the sweep's start is wrong).
    """
    f = finite_array("f", f, 2)
    T = finite_array("T", T, 2, dtype=complex)
    same_length(("f", "T"), f, T)
    increasing("f", f)
    if f[0] <= 0:
        raise MeasureError(f"margins: f[0] = {f[0]:g} Hz, must be > 0")
    mag = np.abs(T)
    if np.any(mag == 0):
        raise MeasureError("margins: |T| = 0 at some frequency")
    db = 20.0 * np.log10(mag)
    if db[0] < 0:
        raise MeasureError(f"margins: |T(f[0])| = {mag[0]:g} < 1")
    phase = np.degrees(np.unwrap(np.angle(T)))
    if abs(phase[0]) > 90.0:
        raise MeasureError(f"margins: phase of T at f[0] is {phase[0]:.1f} deg, "
                           "not near 0 (sign of the loop or sweep start)")
    below = np.flatnonzero(db < 0)
    if below.size == 0:
        raise MeasureError(f"margins: |T| stays >= 1 up to {f[-1]:g} Hz")
    i = int(below[0]) - 1
    lf = np.log10(f[i:i + 2])
    frac = (0.0 - db[i]) / (db[i + 1] - db[i])
    lfu = lf[0] + frac * (lf[1] - lf[0])
    ph_u = phase[i] + frac * (phase[i + 1] - phase[i])
    return float(db[0]), float(10.0 ** lfu), float(180.0 + ph_u)


def worst(values_by_name, lowest=True):
    """The worst of a dict name -> figure: the minimum (lowest=True) or the
    maximum, as (name, value); of equal values the first in dict order.
    Raises on an empty dict or a value that is not a finite real number."""
    if not isinstance(values_by_name, dict) or not values_by_name:
        raise MeasureError("worst: no figures given")
    items = []
    for name, x in values_by_name.items():
        if isinstance(x, bool) or not isinstance(x, numbers.Real) or not math.isfinite(x):
            raise MeasureError(f"worst: figure {name!r} is {x!r}, not a finite number")
        items.append((name, float(x)))
    pick = min if lowest else max
    return pick(items, key=lambda kv: kv[1])
