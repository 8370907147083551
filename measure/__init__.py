"""Baudrel measurement library: reads ngspice output and computes the figures
that the benches print (the Baudrel plan, section 'Benches and figures').

Every function raises MeasureError on a missing, empty, garbled or
out-of-range input; none returns a silent zero or NaN in place of a figure.
"""

import numbers

import numpy as np


class MeasureError(Exception):
    """A figure could not be measured from the given input."""


def real_scalar(name, x):
    """Return x as a finite float; raise MeasureError if it is not a real number."""
    if isinstance(x, bool) or not isinstance(x, numbers.Real):
        raise MeasureError(f"{name}: not a real number: {x!r}")
    x = float(x)
    if not np.isfinite(x):
        raise MeasureError(f"{name}: not finite: {x!r}")
    return x


def finite_array(name, x, min_len, dtype=float):
    """Return x as a 1-D finite numpy array of at least min_len samples."""
    try:
        a = np.asarray(x, dtype=dtype)
    except (TypeError, ValueError) as exc:
        raise MeasureError(f"{name}: not numeric: {exc}") from exc
    if a.ndim != 1:
        raise MeasureError(f"{name}: expected a 1-D array, got shape {a.shape}")
    if a.size < min_len:
        raise MeasureError(f"{name}: {a.size} samples, at least {min_len} needed")
    if not np.all(np.isfinite(a)):
        raise MeasureError(f"{name}: holds NaN or infinite values")
    return a


def increasing(name, t):
    """Raise MeasureError unless t is strictly increasing."""
    if not np.all(np.diff(t) > 0):
        raise MeasureError(f"{name}: not strictly increasing")


def same_length(names, *arrays):
    """Raise MeasureError unless all arrays have one length."""
    if len({a.size for a in arrays}) != 1:
        sizes = ", ".join(f"{n}={a.size}" for n, a in zip(names, arrays))
        raise MeasureError(f"arrays of unequal length: {sizes}")


from measure import ac, integrator, spicedata  # noqa: E402  (after MeasureError)

__all__ = ["MeasureError", "ac", "integrator", "spicedata"]
