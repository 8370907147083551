"""Figures of the Baudrel benches from their ngspice output.

    python3 -m measure.post BENCH [--dir DIR]

DIR (default: the environment variable SIGNOFF_DIR) holds the bench's
`wrdata` files, written with `set wr_singlescale` and `set wr_vecnames`.
The figures go to stdout, one a line, as `name = number`. Any input that
cannot be measured (a missing file or column, a garbled number, too few
cycles) or a failed check ends the run with a one-line message on stderr
and a non-zero exit; no figure is printed in place of a failure. The
definitions follow the plan's section 'Benches and figures'.
"""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from measure import MeasureError, ac, finite_array, increasing, integrator
from measure.cycles import crossings, edges, integrator_cycles, is_high, sign_runs
from measure.spicedata import read_table

TRAN, DC, NOISE, OP, TEND = "tran.txt", "dc.txt", "noise.txt", "op.txt", "tend.txt"
AC_PHASES = (1, 3)                      # the held phases of the ota_ac bench
AC_LEVELS = {-250: "m250", 0: "0", 250: "p250"}   # its held output levels, mV differential
AC_LEVEL_TOL_MV = 60.0                  # a held output this far from its level fails


class Result:
    """Figures in print order, and the failed checks found after them."""

    def __init__(self):
        self.figures = {}
        self.failed = []

    def __setitem__(self, name, value):
        if name in self.figures:
            raise MeasureError(f"figure {name} computed twice")
        if isinstance(value, bool) or not math.isfinite(value):
            raise MeasureError(f"figure {name} is {value!r}, not a finite number")
        self.figures[name] = value


def _table(folder, name, required):
    """The columns of one wrdata file; 'scale' is its first column."""
    path = Path(folder) / name
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    d = read_table(path, required)
    scale = next(iter(d))
    if scale in required:
        raise MeasureError(f"{path}: column {scale!r} is the scale, not a vector")
    if np.iscomplexobj(d[scale]):
        raise MeasureError(f"{path}: scale {scale!r} is a complex pair, a real column expected")
    d["scale"] = d[scale]
    return d


def _real(d, name):
    v = d[name]
    if np.iscomplexobj(v):
        raise MeasureError(f"column {name!r} is complex, a real vector was expected")
    return v


def _tran(folder, required):
    d = _table(folder, TRAN, required)
    increasing("time", d["scale"])
    return d, d["scale"]


# ---- the +-vid benches: ugf and offset ----------------------------------------

def _pm_groups(d, t, n_drop, n_min):
    """Cycles of the +vid and the -vid run, each without its first n_drop.

    Returns (cycles, vid per cycle, vod at P1's rising edges of each cycle's
    start and end, {+1: kept indices, -1: kept indices}). The record starts
    in reset; after it the input holds one sign, then the other.
    """
    c = integrator_cycles(t, _real(d, "p1"), _real(d, "rsti"))
    if c.valid[0]:
        raise MeasureError("the record does not start in reset (RSTI low at the first cycle)")
    if not np.any(c.valid):
        raise MeasureError("no cycle after reset")
    vid = integrator.values_at(t, _real(d, "inp") - _real(d, "inn"), sampled(c.sample))
    vod = _real(d, "outp") - _real(d, "outn")
    groups = {}
    for sign, a, b in sign_runs(vid, c.valid):
        if sign in groups:
            raise MeasureError(f"more than one run of input sign {sign:+d} after reset")
        kept = np.arange(a + n_drop, b)
        if kept.size < n_min:
            raise MeasureError(f"{kept.size} cycles kept at input sign {sign:+d} "
                               f"(run of {b - a}, first {n_drop} dropped), "
                               f"at least {n_min} needed")
        groups[sign] = kept
    if set(groups) != {1, -1}:
        raise MeasureError(f"input signs after reset: {sorted(groups)}, +1 and -1 needed")
    return c, vid, vod, groups


# The integrator's state is read a little before each P1 rising edge: after
# P3 has opened (the clock generator's gaps are at least 1.15 ns at every
# corner) and before the P1 switches move, so that no switch's kick on X and
# the outputs is in the sample.
QUIET_LEAD_S = 1e-9


def quiet(times):
    """The sampling instants QUIET_LEAD_S before the given P1 rising edges."""
    return np.asarray(times, dtype=float) - QUIET_LEAD_S


# The input that a cycle samples is read INPUT_LEAD_S before P1's falling
# edge: P1E, whose opening fixes the charge on Cs, leads P1 by at most
# 1.2 ns (clkgen, slow corner), and both edges kick the input pins through
# their 1 kOhm sources by tens of mV for a fraction of a ns.
INPUT_LEAD_S = 2e-9


def sampled(falling):
    """The instants INPUT_LEAD_S before the given P1 falling edges."""
    return np.asarray(falling, dtype=float) - INPUT_LEAD_S


def _edge_points(c, kept):
    """The rising edges of the kept cycles and the edge that ends the last:
    (cycle index, time) for each, so that a fit covers every kept step."""
    idx = np.append(kept, kept[-1] + 1)
    times = quiet(np.append(c.start[kept], c.end[kept[-1]]))
    return idx, times


def _pm_slopes(c, t, vid, vod, groups):
    """Per-cycle steps s_pos, s_neg (V per cycle, least squares of vod at the
    rising edges against cycle index) and vid = (mean vid+ - mean vid-)/2."""
    s = {}
    for sign, kept in groups.items():
        idx, times = _edge_points(c, kept)
        s[sign] = integrator.slope(idx, integrator.values_at(t, vod, times))
    v = (float(np.mean(vid[groups[1]])) - float(np.mean(vid[groups[-1]]))) / 2.0
    return s[1], s[-1], v


# At about 100 cycles a sign, fewer than 20 kept means that the run was cut
# short; xcm_v takes the last 10 kept cycles.
UGF_MIN_CYCLES = 20
OFFSET_MIN_CYCLES = 6


# VCMI is sampled where P1E falls (B <- VCMI opens there): vcmi_spread_mv is
# max - min of VCMI at the last VCMI_SPREAD_CYCLES such instants, each of
# which must lie after reset. It shows the cycle-to-cycle spread of the level
# that the bottom plates take, which the within-cycle ripple does not reach
# as long as the buffer has recovered by then (design review C4).
VCMI_SPREAD_CYCLES = 20


def p1e_falling(d, t):
    """The sampling instants of VCMI: P1E's falling edges (half of its maximum)."""
    return edges(t, _real(d, "p1e"), "p1e", rising=False)


def vcmi_spread_mv(d, t):
    fall = p1e_falling(d, t)
    if fall.size < VCMI_SPREAD_CYCLES:
        raise MeasureError(f"p1e: {fall.size} falling edges, at least {VCMI_SPREAD_CYCLES} "
                           "needed for vcmi_spread_mv")
    last = fall[-VCMI_SPREAD_CYCLES:]
    if np.any(is_high(t, _real(d, "rsti"), "rsti", last)):
        raise MeasureError(f"rsti is high at one of the last {VCMI_SPREAD_CYCLES} P1E "
                           "falling edges: vcmi_spread_mv needs cycles after reset")
    v = integrator.values_at(t, _real(d, "vcmi"), last)
    return 1e3 * float(v.max() - v.min())


def bench_ugf(folder):
    cols = ["p1", "p1e", "rsti", "outp", "outn", "ioutp", "ioutn", "inp", "inn", "xp", "xn",
            "vcmi"]
    d, t = _tran(folder, cols)
    c, vid, vod, groups = _pm_groups(d, t, n_drop=5, n_min=UGF_MIN_CYCLES)
    s_pos, s_neg, v = _pm_slopes(c, t, vid, vod, groups)
    iod = _real(d, "ioutp") - _real(d, "ioutn")
    r = {}
    for sign, kept in groups.items():
        _, times = _edge_points(c, kept)
        r[sign] = integrator.slope(times, integrator.values_at(t, iod, times))
    last = np.sort(np.concatenate(list(groups.values())))[-10:]
    at = quiet(c.start[last])
    res = Result()
    res["ugf_khz"] = integrator.ugf_khz(s_pos, s_neg, v, c.fs)
    res["vos_mv"] = integrator.vos_mv(s_pos, s_neg, v)
    res["irate_ua_ms"] = integrator.irate_ua_ms(r[1], r[-1])
    xcm = (_real(d, "xp") + _real(d, "xn")) / 2.0
    res["xcm_v"] = float(np.mean(integrator.values_at(t, xcm, at)))
    res["vcmi_v"] = float(np.mean(integrator.values_at(t, _real(d, "vcmi"), at)))
    res["vcmi_spread_mv"] = vcmi_spread_mv(d, t)
    res["ncycles_pos"] = groups[1].size
    res["ncycles_neg"] = groups[-1].size
    res["fs_mhz"] = c.fs / 1e6
    return res


def ocm_err_end_p1_mv(d, t, c, kept):
    """(OUTP + OUTN)/2 - VCMO in mV at the end of P1 of each kept cycle: at
    the instant at which the measure reads the cycle's input (sampled(), 2 ns
    before P1 falls, before P1E opens), while the cmfb is joined to the
    outputs and before the P1 switches move (design review E5)."""
    at = sampled(c.sample[kept])
    ocm = (_real(d, "outp") + _real(d, "outn")) / 2.0
    return 1e3 * (integrator.values_at(t, ocm, at) - integrator.values_at(t, _real(d, "vcmo"), at))


def bench_offset(folder):
    d, t = _tran(folder, ["p1", "rsti", "outp", "outn", "inp", "inn", "vcmo"])
    c, vid, vod, groups = _pm_groups(d, t, n_drop=2, n_min=OFFSET_MIN_CYCLES)
    s_pos, s_neg, v = _pm_slopes(c, t, vid, vod, groups)
    err = ocm_err_end_p1_mv(d, t, c, np.sort(np.concatenate(list(groups.values()))))
    res = Result()
    res["vos_mv"] = integrator.vos_mv(s_pos, s_neg, v)
    res["ugf_khz"] = integrator.ugf_khz(s_pos, s_neg, v, c.fs)
    # the mean over the cycles that vos_mv keeps, and the one farthest from
    # VCMO with its sign
    res["ocm_err_mv"] = float(np.mean(err))
    res["ocm_err_max_mv"] = float(err[np.argmax(np.abs(err))])
    return res


# ---- step ---------------------------------------------------------------------

STEP_LARGE_V, STEP_SMALL_V = 0.1, 0.05     # |vid| above: drives; below: measures
STEP_LEVEL_TOL_MV = 60.0
STEP_MIN_CYCLES = 4                         # kept cycles of a run, after its first
STEP_NAMES = {1: "pos", -1: "neg"}
LEVEL_NAMES = {-250: "m250", 0: "0", 250: "p250"}


def step_cycles(folder):
    """The cycles of a step record after reset: (cycles, vid at each
    cycle's sampling instant, the differential output at the quiet instant
    before the cycle's P1 and before the next one's)."""
    d, t = _tran(folder, ["p1", "rsti", "outp", "outn", "inp", "inn"])
    c = integrator_cycles(t, _real(d, "p1"), _real(d, "rsti"))
    vid = integrator.values_at(t, _real(d, "inp") - _real(d, "inn"), sampled(c.sample))
    vod = _real(d, "outp") - _real(d, "outn")
    v0 = integrator.values_at(t, vod, quiet(c.start))
    v1 = integrator.values_at(t, vod, quiet(c.end))
    return c, vid, v0, v1


def bench_step(folder):
    c, vid, v0, v1 = step_cycles(folder)
    mag = np.abs(vid)
    between = c.valid & (mag >= STEP_SMALL_V) & (mag <= STEP_LARGE_V)
    if np.any(between):
        k = int(np.flatnonzero(between)[0])
        raise MeasureError(f"cycle {k}: |vid| = {mag[k]:g} V is neither small "
                           f"(< {STEP_SMALL_V}) nor large (> {STEP_LARGE_V})")
    small = c.valid & (mag < STEP_SMALL_V)
    steps, used = {}, []
    for sign, a, b in sign_runs(vid, small):
        kept = np.arange(a + 1, b)
        if kept.size < STEP_MIN_CYCLES:
            raise MeasureError(f"small-signal run at cycles {a}..{b - 1}: {kept.size} cycles "
                               f"after its first, at least {STEP_MIN_CYCLES} needed")
        level_mv = 1e3 * (v0[a] + v1[b - 1]) / 2.0
        nearest = min(LEVEL_NAMES, key=lambda lv: abs(level_mv - lv))
        if abs(level_mv - nearest) > STEP_LEVEL_TOL_MV:
            raise MeasureError(f"small-signal run at cycles {a}..{b - 1}: output level "
                               f"{level_mv:.1f} mV is more than {STEP_LEVEL_TOL_MV:g} mV "
                               "from -250, 0 and +250 mV")
        if (sign, nearest) in steps:
            raise MeasureError(f"two small-signal runs of sign {sign:+d} at {nearest} mV")
        steps[(sign, nearest)] = float(np.mean(v1[kept] - v0[kept]))
        used.append(kept)
    missing = [(p, lv) for p in STEP_NAMES for lv in LEVEL_NAMES if (p, lv) not in steps]
    if missing:
        raise MeasureError(f"no small-signal run for (sign, level mV) {missing}")
    v = float(np.mean(mag[np.concatenate(used)]))
    dev_pct, _, leak_mv = integrator.step_figures(steps, v)
    res = Result()
    res["dev_pct"] = dev_pct
    res["leak_mv"] = leak_mv
    for p in STEP_NAMES:
        for lv in LEVEL_NAMES:
            res[f"step_{STEP_NAMES[p]}_{LEVEL_NAMES[lv]}_uv"] = 1e6 * steps[(p, lv)]
    return res


# ---- startup and supply ---------------------------------------------------------

BIAS_COLUMNS = ("vbp", "vbpc", "vbnc", "vbn", "vbg", "vcmi")
# cm_err_mv is the worst |output common mode - VCMO| read once a cycle, at
# the quiet instant 1 ns before each P1 rising edge (design review C3),
# over every cycle from the STARTUP_CYCLES-th after VDD reaches 90% to the
# record's end (design review E1); the record must leave at least
# STARTUP_CM_MIN_CYCLES such readings, or a late excursion could fall
# outside it.
STARTUP_CYCLES = 20
STARTUP_CM_MIN_CYCLES = 10
BIAS_TOL_V = 1e-3
# The bias outputs are read once a cycle, where P1E falls (the instant at
# which the bottom plates take VCMI), not on the continuous waveform, whose
# within-cycle kicks the circuits that use these levels never sample. A
# figure needs the last BIAS_HOLD_SAMPLES samples inside the band: 5 cycles
# (0.5 us at 10 MHz) is more than twice the plan's 0.2 us settling budget,
# so a level that has settled within the budget has held for longer than it
# took to get there, and one still moving by more than 1 mV in 4 cycles is
# not taken for settled; the 4.2 us record leaves about 33 samples after
# VDD reaches 90%.
BIAS_HOLD_SAMPLES = 5


def _t90(t, vdd):
    """The instant at which vdd first reaches 90% of its final value."""
    final = float(vdd[-1])
    if final <= 0.0:
        raise MeasureError(f"vdd: final value {final:g} V <= 0")
    up = np.flatnonzero(vdd >= 0.9 * final)
    if up[0] == 0:
        raise MeasureError("vdd is at 90% of its final value at the first sample: no ramp")
    i = int(up[0])
    return float(t[i - 1] + (0.9 * final - vdd[i - 1]) / (vdd[i] - vdd[i - 1]) * (t[i] - t[i - 1]))


def startup_cm_readings(t, rise, t90, ocm, vcmo):
    """The output common mode less VCMO in mV at the quiet instant before
    each P1 rising edge from STARTUP_CYCLES cycles after t90 to the record's
    end: (instants, errors). The period is the median of the rising edges'
    spacing after t90. Raises with fewer than STARTUP_CM_MIN_CYCLES
    readings."""
    after = rise[rise >= t90]
    if after.size < 2:
        raise MeasureError(f"p1: {after.size} rising edges after vdd reaches 90%, "
                           "at least 2 needed for the period")
    period = float(np.median(np.diff(after)))
    late = after[after >= t90 + STARTUP_CYCLES * period]
    if late.size < STARTUP_CM_MIN_CYCLES:
        raise MeasureError(f"{late.size} P1 rising edges from {STARTUP_CYCLES} cycles after "
                           f"vdd reaches 90% to the record's end, at least "
                           f"{STARTUP_CM_MIN_CYCLES} needed for cm_err_mv")
    at = quiet(late)
    return at, 1e3 * (integrator.values_at(t, ocm, at) - integrator.values_at(t, vcmo, at))


def bench_startup(folder):
    cols = ["vdd", "p1", "p1e", "outp", "outn", "vcmo", "xp", "xn", *BIAS_COLUMNS]
    d, t = _tran(folder, cols)
    t90 = _t90(t, _real(d, "vdd"))
    rise = edges(t, _real(d, "p1"), "p1", rising=True)
    ocm = (_real(d, "outp") + _real(d, "outn")) / 2.0
    vcmo = _real(d, "vcmo")
    _, err = startup_cm_readings(t, rise, t90, ocm, vcmo)
    res = Result()
    res["cm_err_mv"] = float(np.max(np.abs(err)))
    res["cm_ncycles"] = err.size
    # the last full cycle, between the last two P1 rising edges, on the
    # continuous waveform: its peak-to-peak (the within-cycle steps of design
    # review E1) and its mean less VCMO, signed
    t0, t1 = float(rise[-2]), float(rise[-1])
    res["ocm_ripple_mv"] = 1e3 * integrator.peak_to_peak(t, ocm, t0, t1)
    res["ocm_avg_mv"] = 1e3 * integrator.average(t, ocm - vcmo, t0, t1)
    at = p1e_falling(d, t)
    settle = {}
    for n in BIAS_COLUMNS:
        try:
            settle[n] = integrator.settle_time(at, integrator.values_at(t, _real(d, n), at),
                                               BIAS_TOL_V, t90, BIAS_HOLD_SAMPLES)
        except MeasureError as exc:
            raise MeasureError(f"{n} at P1E falling: {exc}") from None
    res["bias_settle_us"] = 1e6 * max(settle.values())
    xcm = (_real(d, "xp") + _real(d, "xn")) / 2.0
    res["xcm_v"] = integrator.values_at(t, xcm, float(quiet(rise[-1])))
    return res


SUPPLY_PERIODS = 20


def bench_supply(folder):
    d, t = _tran(folder, ["p1", "ivdd", "iref", "ioutp", "ioutn"])
    rise = edges(t, _real(d, "p1"), "p1", rising=True)
    if rise.size < SUPPLY_PERIODS + 1:
        raise MeasureError(f"p1: {rise.size} rising edges, {SUPPLY_PERIODS + 1} needed "
                           f"for {SUPPLY_PERIODS} full periods")
    total = _real(d, "ivdd") + _real(d, "iref") + _real(d, "ioutp") + _real(d, "ioutn")
    idd = 1e6 * integrator.average(t, total, float(rise[-SUPPLY_PERIODS - 1]), float(rise[-1]))
    if idd <= 0.0:
        # the IP draws current: a total at or below zero is a bench sign error
        raise MeasureError(f"idd_ua = {idd:g} <= 0: currents must be positive into the IP")
    res = Result()
    res["idd_ua"] = idd
    return res


# ---- DC sweeps --------------------------------------------------------------------

GM_WINDOW_V = 0.010
GM_ENDS_V = {"low": -0.250, "high": 0.250}
_EPS_V = 1e-9                          # printed sweep values are not exact


def _window_slope(x, y, centre, half, what):
    sel = np.abs(x - centre) <= half + _EPS_V
    if np.count_nonzero(sel) < 3:
        raise MeasureError(f"{what}: {np.count_nonzero(sel)} sweep points within "
                           f"{centre * 1e3:+g} +- {half * 1e3:g} mV, at least 3 needed")
    return integrator.slope(x[sel], y[sel])


def bench_gm(folder):
    d = _table(folder, DC, ["ioutp", "ioutn"])
    vd = d["scale"]
    di = _real(d, "ioutp") - _real(d, "ioutn")
    g0 = _window_slope(vd, di, 0.0, GM_WINDOW_V, "gm_ua_v")
    if g0 == 0.0:
        raise MeasureError("gm_ua_v: zero slope at vd = 0")
    res = Result()
    res["gm_ua_v"] = 1e6 * g0
    ends = {}
    for name, centre in GM_ENDS_V.items():
        ends[name] = _window_slope(vd, di, centre, GM_WINDOW_V, f"gm_{name}_ua_v")
        res[f"gm_{name}_ua_v"] = 1e6 * ends[name]
    res["lin_pct"] = 100.0 * max(abs(g / g0 - 1.0) for g in ends.values())
    return res


SWITCH_SPAN_V = (0.3, 0.9)       # the input gate: the input's whole range
JOIN_SPAN_V = (0.45, 0.75)       # the top-plate join: the input's common mode


def _switch_max(v, r, span, what):
    """Largest resistance over span: (R, V at it); fails on a sweep that
    does not span it or a non-positive resistance in it."""
    lo, hi = span
    if v.min() > lo + _EPS_V or v.max() < hi - _EPS_V:
        raise MeasureError(f"switch_r: sweep {v.min():g}..{v.max():g} V does not span "
                           f"{lo}..{hi} V")
    sel = (v >= lo - _EPS_V) & (v <= hi + _EPS_V)
    if np.any(r[sel] <= 0.0):
        raise MeasureError(f"switch_r: {what} resistance <= 0 in the span (sign of the bench?)")
    i = int(np.argmax(np.where(sel, r, -np.inf)))
    return float(r[i]), float(v[i])


def bench_switch_r(folder):
    d = _table(folder, DC, ["r", "rj"])
    v = d["scale"]
    res = Result()
    r, at = _switch_max(v, _real(d, "r"), SWITCH_SPAN_V, "input gate")
    res["r_max_kohm"] = r / 1e3
    res["v_at_max"] = at
    r, at = _switch_max(v, _real(d, "rj"), JOIN_SPAN_V, "join")
    res["join_r_max_kohm"] = r / 1e3
    res["join_v_at_max"] = at
    return res


# ---- AC and noise -------------------------------------------------------------------

GAIN_FREQ_HZ = 100.0
OP_LIMIT_MV = 5.0                       # design review R7
TEND_TOL_S = 0.5e-9                     # a held transient ending earlier than this stopped
NOISE_FREQ_HZ = 1e6


def at_log_f(f, y, f0, what):
    """y interpolated linearly in log10 f at f0; f > 0, increasing, spanning f0."""
    f = finite_array(f"{what}: frequency", f, 2)
    y = finite_array(what, y, 2)
    increasing(f"{what}: frequency", f)
    if f[0] <= 0.0 or not f[0] <= f0 <= f[-1]:
        raise MeasureError(f"{what}: sweep {f[0]:g}..{f[-1]:g} Hz does not hold {f0:g} Hz")
    return float(np.interp(math.log10(f0), np.log10(f), y))


def _read_rows(path, form, nvals=2):
    """Lines `name v1 .. vN` (N = nvals) of a deck's small text file: a list
    of (name, v1, .., vN). Raises on a missing or unreadable file or a line
    of another shape; `form` names the fields in the message."""
    path = Path(path)
    try:
        lines = path.read_text(encoding="ascii").splitlines()
    except (OSError, UnicodeDecodeError) as exc:
        raise MeasureError(f"{path}: cannot read: {exc}") from exc
    rows = []
    for n, line in enumerate(lines, start=1):
        f = line.split()
        if not f:
            continue
        if len(f) != 1 + nvals:
            raise MeasureError(f"{path}:{n}: {len(f)} fields, '{form}' expected")
        vals = finite_array(f"{path}:{n}", _floats(f[1:], f"{path}:{n}"), nvals)
        rows.append((f[0], *(float(v) for v in vals)))
    return rows


def read_op(path):
    """op.txt: one line a checked node, `name op_value tran_value`; returns
    a list of (name, op, tran). Raises on a missing or empty file or a line
    of another shape."""
    rows = _read_rows(path, "name op_value tran_value")
    if not rows:
        raise MeasureError(f"{path}: no operating-point line")
    return rows


def check_tend(path, tags):
    """tend.txt: one line a held transient, `tag stop_s last_s`. Raises
    unless every tag in `tags` has a line and its record reaches its stop
    time (within TEND_TOL_S): ngspice goes on with the control section after
    a transient that stopped early, and the held point would then be taken
    at that instant."""
    ends = {t: (stop, last) for t, stop, last in _read_rows(path, "tag stop_s last_s")}
    for t in tags:
        if t not in ends:
            raise MeasureError(f"{path}: no line {t}")
        stop, last = ends[t]
        if last < stop - TEND_TOL_S:
            raise MeasureError(f"held transient {t} stopped at {1e6 * last:.4f} us of "
                               f"{1e6 * stop:.4f} us (ngspice stopped; see the run's log)")


def _floats(fields, where):
    try:
        return [float(x) for x in fields]
    except ValueError:
        raise MeasureError(f"{where}: not a number in {fields}") from None


def ac_points():
    """The ota_ac bench's held points in print order: (tag, phase, level mV),
    the tag as bench/gen_held_decks.py names it (p1_m250 ...)."""
    return [(f"p{ph}_{name}", ph, lv) for ph in AC_PHASES for lv, name in AC_LEVELS.items()]


def _held_vod_mv(op, tag):
    """The settled transient's differential output of one held point, in mV,
    from op.txt's outp_TAG and outn_TAG rows."""
    tran = {name: tr for name, _, tr in op}
    missing = [n for n in (f"outp_{tag}", f"outn_{tag}") if n not in tran]
    if missing:
        raise MeasureError(f"op.txt: no line {missing[0]}")
    return 1e3 * (tran[f"outp_{tag}"] - tran[f"outn_{tag}"])


def bench_ota_ac(folder):
    """Worst gain and margins over the held points (design review C1: both
    phases at -250, 0 and +250 mV output), each point's figures, its held
    output level (which must be within AC_LEVEL_TOL_MV of the point's level)
    and the operating-point check."""
    gain, pm, cm_pm = {}, {}, {}
    for t, _, _ in ac_points():
        d = _table(folder, f"ac_{t}.txt", ["tv_dm", "ti_dm", "tv_cm", "ti_cm"])
        f = d["scale"]
        t_dm = ac.loop_gain_middlebrook(d["tv_dm"], d["ti_dm"])
        t_cm = ac.loop_gain_middlebrook(d["tv_cm"], d["ti_cm"])
        gain[t] = at_log_f(f, 20.0 * np.log10(np.abs(t_dm)), GAIN_FREQ_HZ, f"ac_{t} gain")
        pm[t] = ac.margins(f, t_dm)[2]
        cm_pm[t] = ac.margins(f, t_cm)[2]
    check_tend(Path(folder) / TEND, [t for t, _, _ in ac_points()])
    op = read_op(Path(folder) / OP)
    vod = {t: _held_vod_mv(op, t) for t, _, _ in ac_points()}
    where = {t: (ph, lv) for t, ph, lv in ac_points()}
    res = Result()
    worst_gain, res["gain_db"] = ac.worst(gain)
    worst_pm, res["pm_deg"] = ac.worst(pm)
    res["cm_pm_deg"] = ac.worst(cm_pm)[1]
    res["worst_phase"], res["worst_level_mv"] = where[worst_pm]
    res["worst_gain_phase"], res["worst_gain_level_mv"] = where[worst_gain]
    for fig, vals in (("gain_{}_db", gain), ("pm_{}_deg", pm), ("cm_pm_{}_deg", cm_pm),
                      ("vod_{}_mv", vod)):
        for t, _, _ in ac_points():
            res[fig.format(t)] = vals[t]
    for t, _, lv in ac_points():
        if abs(vod[t] - lv) > AC_LEVEL_TOL_MV:
            res.failed.append(f"held point {t}: output {vod[t]:.1f} mV is more than "
                              f"{AC_LEVEL_TOL_MV:g} mV from its level {lv:+d} mV")
    _op_check(op, res)
    return res


def _op_check(op, res):
    """Print op_err_mv, the largest |operating point - settled transient| in
    mV over op.txt's nodes, and fail the run beyond OP_LIMIT_MV (R7)."""
    err = max(abs(o - tr) for _, o, tr in op)
    worst_node = max(op, key=lambda row: abs(row[1] - row[2]))[0]
    res["op_err_mv"] = 1e3 * err
    if res.figures["op_err_mv"] > OP_LIMIT_MV:
        res.failed.append(f"operating point: {worst_node} differs from the settled transient "
                          f"by {1e3 * err:.2f} mV > {OP_LIMIT_MV:g} mV (design review R7)")


def bench_noise(folder):
    d = _table(folder, NOISE, ["inoise_spectrum"])
    vn = _real(d, "inoise_spectrum")
    if np.any(vn <= 0.0):
        raise MeasureError("inoise_spectrum: values <= 0")
    check_tend(Path(folder) / TEND, ["p3_0"])
    op = read_op(Path(folder) / OP)
    res = Result()
    res["vn_nv"] = 1e9 * at_log_f(d["scale"], vn, NOISE_FREQ_HZ, "inoise_spectrum")
    _op_check(op, res)
    return res


# ---- r1_cm: X's common mode kicked and left to settle (design review G1, R1) ------

# X's final level is set against the OTA's input range at the slow corner,
# 0.24-0.43 V, as design review finding E4 gives it: the ceiling 0.43 V is
# the PMOS input pair's VDD - Vsg - Vds,tail (the architecture's levels at
# 1.08 V, slow and cold, XP/XN row), the floor 0.24 V the low end of the X
# level that the OTA cell's header states; the project computes the range
# at no other corner, so the margins to both ends are printed at every
# corner as they stand. Design review G1 asks for the final level at least
# R1_INSIDE_MV inside the range, tau at most R1_TAU_MAX_CYCLES and X's change
# per cycle under R1_DRIFT_MAX_MV (printed as g1_met; nothing here fails on
# them).
XCM_RANGE_V = (0.24, 0.43)
R1_INSIDE_MV = 40.0
R1_TAU_MAX_CYCLES = 50.0
R1_DRIFT_MAX_MV = 0.1
# The output common mode is judged as before: within OCM_TOL_MV of VCMO, a
# tenth of the 0.1 V that the slow corner leaves across the OTA's PMOS load
# and its cascode at the high swing end (design notes 19), from cycle
# R1_SETTLE_CYCLES after reset on (reset leaves it wherever the short reset
# put it; 100 cycles also leaves out the kick's transient near cycle 60);
# ocm_drift_mv is its change over the last R1_DRIFT_CYCLES cycles.
OCM_TOL_MV = 10.0
R1_SETTLE_CYCLES = 100
R1_DRIFT_CYCLES = 100
# The kick must come at least R1_PRE_CYCLES cycles after reset (the deck's
# is near cycle 60) and leave at least R1_FIT_MIN_CYCLES readings after it
# (the deck's leaves about 240). The fit leaves out the first R1_FIT_SKIP
# readings after the kick: the kick lifts the outputs' common mode with X
# through Cint, and the cmfb's recovery pulls X down and back again over
# the next cycles (in a scratch run of the deck cut to 10 us at tt, share
# extracted: X 45 mV up at the first reading, 14 mV down at the second, a
# few mV off the slow decay until about the fifth), which is not X's pull
# toward its level. The fit's window must span at least R1_FIT_SPAN_TAUS
# fitted time constants, or tau is not resolved (the deck's record has 241
# readings after the kick, so the window spans 230 cycles: tau up to 153). X's
# change per cycle is the least-squares slope of its last R1_SLOPE_CYCLES
# readings.
R1_PRE_CYCLES = 20
R1_FIT_MIN_CYCLES = 200
R1_FIT_SKIP = 10
R1_FIT_SPAN_TAUS = 1.5
R1_SLOPE_CYCLES = 20
# The kick's extent: where the bench's kick node is above this fraction of
# its peak (its current is zero below it).
R1_KICK_LEVEL = 1e-3


def r1_traces(folder):
    """The per-cycle levels of the r1_cm bench, read at the quiet instant
    before each P1 rising edge that starts or ends a cycle after reset
    (within-cycle kicks are not read): a dict with 'at' (instants), 'xcm',
    'ocm', 'vcmo', 'vcmi', 'vod' (the differential output) and 'kick', the
    index of the first reading after the kick (readings 0..kick-1 come
    before it). Raises on a record that does not start in reset, that has a
    reset cycle after the first valid one, without exactly one kick pulse,
    with a kick that a reading falls inside, before reset's end, fewer than
    R1_PRE_CYCLES cycles after it or with fewer than R1_FIT_MIN_CYCLES
    readings after it."""
    d, t = _tran(folder, ["p1", "rsti", "outp", "outn", "xp", "xn", "vcmo", "vcmi", "kick"])
    c = integrator_cycles(t, _real(d, "p1"), _real(d, "rsti"))
    if c.valid[0]:
        raise MeasureError("the record does not start in reset (RSTI low at the first cycle)")
    kept = np.flatnonzero(c.valid)
    if kept.size == 0:
        raise MeasureError("no cycle after reset")
    if np.any(np.diff(kept) != 1):
        raise MeasureError("RSTI rises again after the first cycle out of reset")
    at = quiet(np.append(c.start[kept], c.end[kept[-1]]))
    kick = _real(d, "kick")
    peak = float(kick.max())
    if peak <= 0.0:
        raise MeasureError(f"kick: maximum {peak:g} <= 0, no kick in the record")
    k0 = crossings(t, kick, R1_KICK_LEVEL * peak, rising=True)
    k1 = crossings(t, kick, R1_KICK_LEVEL * peak, rising=False)
    if k0.size != 1 or k1.size != 1 or not k0[0] < k1[0]:
        raise MeasureError(f"kick: {k0.size} rising and {k1.size} falling edges, one pulse needed")
    j = int(np.searchsorted(at, k0[0]))          # readings at[0..j-1] lie before the kick
    if j == 0:
        raise MeasureError("kick: it starts before the first cycle after reset")
    if j == at.size or not k1[0] < at[j]:
        raise MeasureError("kick: a reading falls inside it, or it ends after the last one")
    if j - 1 < R1_PRE_CYCLES:
        raise MeasureError(f"kick: {j - 1} cycles after reset before it, "
                           f"at least {R1_PRE_CYCLES} needed")
    if at.size - j < R1_FIT_MIN_CYCLES:
        raise MeasureError(f"{at.size - j} readings after the kick, "
                           f"at least {R1_FIT_MIN_CYCLES} needed")

    def at_(v):
        return integrator.values_at(t, v, at)

    return {"at": at, "kick": j,
            "xcm": at_((_real(d, "xp") + _real(d, "xn")) / 2.0),
            "ocm": at_((_real(d, "outp") + _real(d, "outn")) / 2.0),
            "vod": at_(_real(d, "outp") - _real(d, "outn")),
            "vcmo": at_(_real(d, "vcmo")), "vcmi": at_(_real(d, "vcmi"))}


def r1_fit(tr):
    """The exponential fit of X's common mode after the kick, from the
    R1_FIT_SKIP-th reading after it to the record's end: (cycle indices
    after reset, tau in cycles, final level V, amplitude at the window's
    first reading V, rms residual V). Raises when the window spans fewer
    than R1_FIT_SPAN_TAUS fitted time constants."""
    j0, xcm = tr["kick"] + R1_FIT_SKIP, tr["xcm"]
    n = np.arange(j0, xcm.size, dtype=float)
    tau, final, amp, rms = integrator.exp_fit(n, xcm[j0:])
    span = n[-1] - n[0]
    if span < R1_FIT_SPAN_TAUS * tau:
        raise MeasureError(f"X's fitted tau {tau:.1f} cycles is more than 1/{R1_FIT_SPAN_TAUS:g} "
                           f"of the fit's {span:.0f}-cycle window: not resolved, "
                           "a longer record is needed")
    return n, tau, final, amp, rms


def bench_r1_cm(folder):
    """The r1_cm figures. When the fit fails (no decaying step, or a tau that
    the record cannot resolve), the figures that do not depend on it are
    printed, and the run fails after them with the fit's message."""
    tr = r1_traces(folder)
    xcm, ocm, vcmo, j = tr["xcm"], tr["ocm"], tr["vcmo"], tr["kick"]
    last = np.arange(xcm.size - R1_SLOPE_CYCLES, xcm.size, dtype=float)
    drift = integrator.slope(last, 1e3 * xcm[-R1_SLOPE_CYCLES:])
    err_mv = 1e3 * (ocm - vcmo)
    late = slice(R1_SETTLE_CYCLES, None)
    res = Result()
    res["ncycles"] = xcm.size - 1
    res["kick_cycle"] = j - 1
    res["xcm_pre_v"] = float(xcm[j - 1])
    res["xcm_kick_mv"] = 1e3 * float(xcm[j] - xcm[j - 1])
    try:
        _, tau, final, _, rms = r1_fit(tr)
    except MeasureError as exc:
        res.failed.append(f"X's fit after the kick: {exc}")
    else:
        lo, hi = XCM_RANGE_V
        m_hi, m_lo = 1e3 * (hi - final), 1e3 * (final - lo)
        inside = m_hi >= R1_INSIDE_MV and m_lo >= R1_INSIDE_MV
        res["xcm_tau_cycles"] = tau
        res["xcm_final_v"] = final
        res["xcm_fit_rms_mv"] = 1e3 * rms
        res["xcm_margin_hi_mv"] = m_hi
        res["xcm_margin_lo_mv"] = m_lo
        res["xcm_final_in_range"] = int(inside)
        res["g1_met"] = int(inside and tau <= R1_TAU_MAX_CYCLES and abs(drift) < R1_DRIFT_MAX_MV)
    res["xcm_end_v"] = float(xcm[-1])
    res["xcm_drift_mv_cycle"] = drift
    res["xcm_min_v"] = float(xcm.min())
    res["xcm_max_v"] = float(xcm.max())
    res["vod_max_mv"] = 1e3 * float(np.max(np.abs(tr["vod"])))
    res["ocm_end_v"] = float(ocm[-1])
    res["ocm_min_v"] = float(ocm.min())
    res["ocm_max_v"] = float(ocm.max())
    res["ocm_drift_mv"] = 1e3 * float(ocm[-1] - ocm[-1 - R1_DRIFT_CYCLES])
    res["ocm_err_end_mv"] = float(err_mv[-1])
    res["ocm_err_max_mv"] = float(err_mv[np.argmax(np.abs(err_mv))])
    res["ocm_err_late_max_mv"] = float(err_mv[late][np.argmax(np.abs(err_mv[late]))])
    res["ocm_in_range"] = int(bool(np.all(np.abs(err_mv[late]) <= OCM_TOL_MV)))
    res["vcmo_end_v"] = float(vcmo[-1])
    res["vcmi_end_v"] = float(tr["vcmi"][-1])
    return res

BENCHES = {
    "ugf": bench_ugf, "offset": bench_offset, "step": bench_step,
    "startup": bench_startup, "supply": bench_supply, "gm": bench_gm,
    "switch_r": bench_switch_r, "ota_ac": bench_ota_ac, "noise": bench_noise,
    "r1_cm": bench_r1_cm,
}


def _format(x):
    """A count as an integer, any other figure as Python's shortest float."""
    if isinstance(x, (int, np.integer)):
        return str(int(x))
    return repr(float(x))


def main(argv=None):
    p = argparse.ArgumentParser(prog="python3 -m measure.post",
                                description="Print the figures of one Baudrel bench.")
    p.add_argument("bench", choices=sorted(BENCHES))
    p.add_argument("--dir", help="folder of the bench's output (default: $SIGNOFF_DIR)")
    args = p.parse_args(argv)
    folder = args.dir if args.dir is not None else os.environ.get("SIGNOFF_DIR")
    try:
        if not folder:
            raise MeasureError("no output folder: give --dir or set SIGNOFF_DIR")
        if not Path(folder).is_dir():
            raise MeasureError(f"{folder}: no such folder")
        res = BENCHES[args.bench](folder)
    except MeasureError as exc:
        print(f"measure.post {args.bench}: {exc}", file=sys.stderr)
        return 1
    for name, value in res.figures.items():
        print(f"{name} = {_format(value)}")
    if res.failed:
        print(f"measure.post {args.bench}: " + "; ".join(res.failed), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
