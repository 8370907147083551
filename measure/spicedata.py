"""Readers for ngspice output: `wrdata` tables and printed figures."""

import math
import re

import numpy as np

from measure import MeasureError


def _number(text, where):
    """Parse one field as a finite float (ngspice may print nan or garbage)."""
    try:
        x = float(text)
    except ValueError:
        raise MeasureError(f"{where}: not a number: {text!r}") from None
    if not math.isfinite(x):
        raise MeasureError(f"{where}: not finite: {text!r}")
    return x


def _columns(header, path):
    """Map the header's names to column slices.

    ngspice writes a complex vector (AC) as two adjacent columns under one
    name, real part first; such a pair becomes one complex vector. A name
    that appears again anywhere else is ambiguous (e.g. `wr_singlescale`
    not set, so each vector carries its own scale) and raises.
    """
    cols, i = {}, 0
    while i < len(header):
        name = header[i]
        width = 2 if i + 1 < len(header) and header[i + 1] == name else 1
        if name in cols:
            raise MeasureError(f"{path}: vector {name!r} appears twice in the header "
                               "(was wr_singlescale set?)")
        cols[name] = (i, width)
        i += width
    return cols


def read_table(path, required):
    """Read an ngspice `wrdata` file written with `set wr_singlescale` and
    `set wr_vecnames`.

    The first line holds the vector names (the first is the scale, time in s
    or frequency in Hz), kept exactly as written (e.g. `v(xdut.outp)`); each
    further line holds one row of numbers. Returns a dict name -> 1-D numpy
    array, float, or complex for a vector written as a real/imaginary pair.
    Raises MeasureError for a missing or empty file, a header of numbers, a
    name of `required` absent, a non-numeric or non-finite field, rows of
    unequal length, or fewer than 2 rows.
    """
    try:
        with open(path, encoding="ascii") as fh:
            lines = [ln.split() for ln in fh if ln.strip()]
    except (OSError, UnicodeDecodeError) as exc:
        raise MeasureError(f"{path}: cannot read: {exc}") from exc
    if not lines:
        raise MeasureError(f"{path}: empty file")
    header = lines[0]
    if all(_is_number(tok) for tok in header):
        raise MeasureError(f"{path}: first line is numbers, not vector names "
                           "(was wr_vecnames set?)")
    cols = _columns(header, path)
    missing = [name for name in required if name not in cols]
    if missing:
        raise MeasureError(f"{path}: vectors {missing} not in header {header}")
    rows = []
    for lineno, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{lineno}: {len(fields)} fields, "
                               f"header has {len(header)}")
        rows.append([_number(f, f"{path}:{lineno}") for f in fields])
    if len(rows) < 2:
        raise MeasureError(f"{path}: {len(rows)} data rows, at least 2 needed")
    data = np.array(rows)
    out = {}
    for name, (i, width) in cols.items():
        out[name] = data[:, i] if width == 1 else data[:, i] + 1j * data[:, i + 1]
    return out


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


# "name = number", optionally followed by .meas annotations such as "at= 2.5e-04".
_FIGURE = re.compile(r"^\s*([^\s=]+)\s*=(.*)$")
_ANNOTATION = re.compile(r"^[A-Za-z]+=$")


def read_figures(text):
    """Parse lines "name = number", as ngspice `echo`, `print` and `.meas`
    write them, into a dict name -> float.

    A line is a figure line when it begins with one word followed by "=";
    other lines are ignored. After the number only `.meas` annotations of the
    form "key= number" may follow. Raises MeasureError when a figure line has
    no parsable finite number (a failed `.meas` or an `echo` of NaN prints
    "name = " or garbage), when one name is given two different values, or
    when the text holds no figure at all.
    """
    if not isinstance(text, str):
        raise MeasureError(f"read_figures: expected text, got {type(text).__name__}")
    figures = {}
    for lineno, line in enumerate(text.splitlines(), start=1):
        m = _FIGURE.match(line)
        if not m:
            continue
        name, rest = m.group(1), m.group(2).split()
        where = f"line {lineno} ({line.strip()!r})"
        if not rest:
            raise MeasureError(f"{where}: no number after '{name} ='")
        value = _number(rest[0], where)
        tail = rest[1:]
        for key, num in zip(tail[0::2], tail[1::2]):
            if not _ANNOTATION.match(key):
                raise MeasureError(f"{where}: unexpected text {key!r}")
            _number(num, where)
        if len(tail) % 2:
            raise MeasureError(f"{where}: unexpected text {tail[-1]!r}")
        if name in figures and figures[name] != value:
            raise MeasureError(f"{where}: {name} given twice: {figures[name]} and {value}")
        figures[name] = value
    if not figures:
        raise MeasureError("read_figures: no 'name = number' line in the text")
    return figures
