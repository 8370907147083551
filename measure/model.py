"""The model bench's measures (model/run.py): the model's parameters from
the block simulations, the records of the model and of the transistors
read over the same cycles, and their agreement.

Units: the block decks print fF, mV, V/V; dc.txt holds V and A. The
parameters handed to the model are in V, A, A/V and plain ratios.
"""

import math
import re
from pathlib import Path

import numpy as np

from measure import MeasureError, finite_array, increasing, real_scalar
from measure import integrator
from measure.post import _pm_groups, _pm_slopes, _edge_points
from measure.spicedata import read_figures, read_table

# the OTA gain deck's output levels (mV) and the names it prints them under
GAIN_LEVELS = {-250: "m250", -125: "m125", 0: "0", 125: "p125", 250: "p250"}
GAIN_LEVEL_TOL_MV = 1.0        # a held level this far from its target failed
GM_END_V = 0.25                 # the gm curve's ends, as the model takes them


def figures_of(text, names):
    """The figures `names` from an ngspice log: the lines "name = number"
    whose name is one of `names` (.meas and echo lines), read as
    measure.spicedata.read_figures reads them; the log's other lines are
    not read. Raises MeasureError when a name is missing or its line is
    garbled."""
    if not isinstance(text, str):
        raise MeasureError(f"figures_of: expected text, got {type(text).__name__}")
    wanted = set(names)
    lines = [ln for ln in text.splitlines()
             if (m := re.match(r"^\s*([^\s=]+)\s*=", ln)) and m.group(1) in wanted]
    if not lines:
        raise MeasureError(f"none of {sorted(wanted)} in the log")
    fig = read_figures("\n".join(lines))
    missing = sorted(wanted - set(fig))
    if missing:
        raise MeasureError(f"{missing} not in the log")
    return fig


def log_figures(path, names):
    """figures_of() on a log file; a missing or unreadable file raises."""
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8", errors="replace")
    except OSError as exc:
        raise MeasureError(f"{path}: cannot read: {exc}") from exc
    try:
        return figures_of(text, names)
    except MeasureError as exc:
        raise MeasureError(f"{path}: {exc}") from None


# ---- share: the step a cycle ---------------------------------------------------

def share_step(fig):
    """a = Ceff/Cint, the output step a cycle per volt of input, from the
    share_ceff deck's figures (fF): the mean of the two sides' ratios
    ceff_p_ff/cint_p_ff and ceff_n_ff/cint_n_ff. Each capacitance must be
    > 0 (a network that delivers the wrong sign prints a negative Ceff).
    Returns (a, ceff_ff, cint_ff), the last two the sides' means."""
    c = {n: real_scalar(n, fig[n]) if n in fig else None
         for n in ("ceff_p_ff", "ceff_n_ff", "cint_p_ff", "cint_n_ff")}
    missing = [n for n, v in c.items() if v is None]
    if missing:
        raise MeasureError(f"share_step: {missing} missing")
    bad = [f"{n} = {v:g}" for n, v in c.items() if v <= 0.0]
    if bad:
        raise MeasureError(f"share_step: capacitances must be > 0: {', '.join(bad)}")
    a = (c["ceff_p_ff"] / c["cint_p_ff"] + c["ceff_n_ff"] / c["cint_n_ff"]) / 2.0
    return (a, (c["ceff_p_ff"] + c["ceff_n_ff"]) / 2.0,
            (c["cint_p_ff"] + c["cint_n_ff"]) / 2.0)


def fu_khz(a, fs):
    """The unity-gain frequency that a step of a a cycle sets at the cycle
    rate fs (Hz): a fs / (2 pi), in kHz."""
    return real_scalar("a", a) * real_scalar("fs", fs) / (2.0 * math.pi) / 1e3


# ---- the OTA's gain over the output range -----------------------------------

def ota_gains(fig):
    """{level mV: A} from the OTA gain deck's figures a_NAME (V/V) and
    vod_NAME_mv (the held level). Raises when a level was not held within
    GAIN_LEVEL_TOL_MV of its target or a gain is not above 1."""
    out = {}
    for lv, name in GAIN_LEVELS.items():
        try:
            g, vod = real_scalar(f"a_{name}", fig[f"a_{name}"]), fig[f"vod_{name}_mv"]
        except KeyError as exc:
            raise MeasureError(f"ota_gains: {exc.args[0]} missing") from None
        vod = real_scalar(f"vod_{name}_mv", vod)
        if abs(vod - lv) > GAIN_LEVEL_TOL_MV:
            raise MeasureError(f"ota_gains: output held at {vod:g} mV for the level {lv:+d} mV")
        if g <= 1.0:
            raise MeasureError(f"ota_gains: a_{name} = {g:g}, no gain")
        out[lv] = g
    return out


# ---- gm: the transconductor's curve --------------------------------------------

def gm_params(dc_path):
    """From the gm deck's dc.txt (the drive v-sweep in V; ioutp, ioutn in
    A): Gm at 0 and at -+GM_END_V (slopes over +-10 mV, as measure.post's
    gm bench reads them) and I_TAIL, the mean current of the two pins at
    zero drive. Returns a dict gm0, gm_low, gm_high (A/V), i_tail (A)."""
    from measure.post import _window_slope, GM_WINDOW_V   # the gm bench's own reading
    d = read_table(dc_path, ["ioutp", "ioutn"])
    vd = finite_array("drive", d[next(iter(d))], 3)
    increasing("drive", vd)
    ip, im = d["ioutp"], d["ioutn"]
    di = ip - im
    g0 = _window_slope(vd, di, 0.0, GM_WINDOW_V, "gm0")
    if g0 <= 0.0:
        raise MeasureError(f"gm_params: Gm at 0 is {g0:g} A/V: the current must rise with vod")
    lo = _window_slope(vd, di, -GM_END_V, GM_WINDOW_V, "gm_low")
    hi = _window_slope(vd, di, GM_END_V, GM_WINDOW_V, "gm_high")
    if not vd[0] <= 0.0 <= vd[-1]:
        raise MeasureError("gm_params: the sweep does not hold 0 V")
    i_tail = float(np.interp(0.0, vd, (ip + im) / 2.0))
    if i_tail <= 0.0:
        raise MeasureError(f"gm_params: tail current {i_tail:g} A <= 0")
    return {"gm0": g0, "gm_low": lo, "gm_high": hi, "i_tail": i_tail}


def gm_poly(gm0, gm_low, gm_high, v_end=GM_END_V):
    """(GM0, GM1, GM2) of Gm(v) = GM0 + GM1 v + GM2 v^2 through gm_low at
    -v_end, gm0 at 0 and gm_high at +v_end: the model's curve."""
    return (gm0, (gm_high - gm_low) / (2.0 * v_end),
            (gm_high + gm_low - 2.0 * gm0) / (2.0 * v_end ** 2))


# ---- cmfb: the common mode's relaxation --------------------------------------

def cm_keep(c_sense_ff, c_joined_ff):
    """The share of an output common-mode error left after one cycle,
    Cc/(Cc+Cr) = c_sense/c_joined; needs 0 < c_sense < c_joined."""
    cs, cj = real_scalar("c_sense_ff", c_sense_ff), real_scalar("c_joined_ff", c_joined_ff)
    if not 0.0 < cs < cj:
        raise MeasureError(f"cm_keep: need 0 < c_sense ({cs:g}) < c_joined ({cj:g}) fF")
    return cs / cj


# ---- the model's parameter file ------------------------------------------------

PARAMS = ("A_STEP", "K_SHARE", "GAIN_M250", "GAIN_M125", "GAIN_0", "GAIN_P125",
          "GAIN_P250", "VOS", "VCMO", "CM_KEEP", "GM0", "GM_LOW", "GM_HIGH", "I_TAIL")


def params_svh(params, source):
    """The text of baudrel_params.svh: one `define BR_NAME value a line for
    each name of PARAMS (volts, amperes, A/V, ratios), `source` in its
    header comment. Raises on a missing, unknown or non-finite value."""
    missing = [n for n in PARAMS if n not in params]
    extra = [n for n in params if n not in PARAMS]
    if missing or extra:
        raise MeasureError(f"params_svh: missing {missing}, unknown {extra}")
    lines = ["// baudrel_params.svh: the parameters of baudrel_model, written by",
             f"// model/run.py from {source}; not edited by hand."]
    for n in PARAMS:
        lines.append(f"`define BR_{n} {real_scalar(n, params[n]):.10g}")
    return "\n".join(lines) + "\n"


def read_params_svh(path):
    """The parameters of a baudrel_params.svh back as a dict; raises on a
    missing file, a missing name or a garbled value."""
    path = Path(path)
    try:
        text = path.read_text(encoding="ascii")
    except (OSError, UnicodeDecodeError) as exc:
        raise MeasureError(f"{path}: cannot read: {exc}") from exc
    out = {}
    for n, line in enumerate(text.splitlines(), start=1):
        if not line.startswith("`define"):
            continue
        f = line.split()
        if len(f) != 3 or not f[1].startswith("BR_"):
            raise MeasureError(f"{path}:{n}: not '`define BR_NAME value'")
        try:
            out[f[1][3:]] = real_scalar(f[1], float(f[2]))
        except ValueError:
            raise MeasureError(f"{path}:{n}: not a number: {f[2]!r}") from None
    missing = [p for p in PARAMS if p not in out]
    if missing:
        raise MeasureError(f"{path}: {missing} not defined")
    return out


# ---- the stimulus and the Icarus log -------------------------------------------

def stimulus(steps):
    """The text of the testbench's stimulus file from (t_ns, vid_V, rst_n)
    triples, times increasing from 0."""
    prev = None
    lines = []
    for t, v, r in steps:
        t, v = real_scalar("t_ns", t), real_scalar("vid", v)
        if r not in (0, 1):
            raise MeasureError(f"stimulus: rst_n must be 0 or 1, got {r!r}")
        if prev is None and t != 0.0:
            raise MeasureError("stimulus: the first line must be at t = 0")
        if prev is not None and t <= prev:
            raise MeasureError(f"stimulus: times must increase ({t:g} after {prev:g})")
        lines.append(f"{t:.6f} {v:.9g} {r}")
        prev = t
    if not lines:
        raise MeasureError("stimulus: empty")
    return "\n".join(lines) + "\n"


_DONE = re.compile(r"^tb_baudrel: done (\d+) rows, (\d+) cycles\s*$", re.M)
_BAD = re.compile(r"ERROR|FATAL|SORRY|error|Error|warning|Warning")


def icarus_done(text):
    """Check the log of the testbench run (iverilog and vvp): it must hold
    the testbench's closing line and no error, fatal, 'sorry' or warning
    line. Returns (rows, cycles)."""
    if not isinstance(text, str) or not text.strip():
        raise MeasureError("Icarus log: empty")
    bad = [ln for ln in text.splitlines() if _BAD.search(ln)]
    if bad:
        raise MeasureError(f"Icarus log: {bad[0].strip()!r}")
    m = _DONE.findall(text)
    if len(m) != 1:
        raise MeasureError("Icarus log: no closing line 'tb_baudrel: done N rows, M cycles'")
    return int(m[0][0]), int(m[0][1])


# ---- the +-vid records: the same cycles, the same reading ---------------------

PM_COLUMNS = ("p1", "rsti", "outp", "outn", "inp", "inn", "ioutp", "ioutn")


def pm_record(path, n_drop, n_kept, t_stop):
    """The figures of a +-vid record (the transistors' tran.txt or the
    model's record, same columns) read as bench/offset.sp's measure reads
    its record: cycles cut at P1's edges, the first n_drop after reset and
    after the flip dropped, the output read 1 ns before P1 rises, the
    steps a least-squares slope. Each sign must keep exactly n_kept cycles
    and the record must reach t_stop (s) within 1 ns.

    Returns a dict: s_pos, s_neg (V a cycle), vid (V), fs (Hz), ugf_khz,
    vos_mv, irate_ua_ms, and starts {+1: times, -1: times}, the kept cycles'
    P1 rising edges."""
    d = read_table(path, PM_COLUMNS)
    t = d[next(iter(d))]
    increasing("time", t)
    if t[-1] < t_stop - 1e-9:
        raise MeasureError(f"{path}: record ends at {t[-1] * 1e6:.4f} us, "
                           f"{t_stop * 1e6:.4f} us expected")
    c, vid, vod, groups = _pm_groups(d, t, n_drop, n_kept)
    for sign, kept in groups.items():
        if kept.size != n_kept:
            raise MeasureError(f"{path}: {kept.size} cycles kept at sign {sign:+d}, "
                               f"{n_kept} expected")
    s_pos, s_neg, v = _pm_slopes(c, t, vid, vod, groups)
    iod = d["ioutp"] - d["ioutn"]
    r = {}
    for sign, kept in groups.items():
        _, times = _edge_points(c, kept)
        r[sign] = integrator.slope(times, integrator.values_at(t, iod, times))
    return {"s_pos": s_pos, "s_neg": s_neg, "vid": v, "fs": c.fs,
            "ugf_khz": integrator.ugf_khz(s_pos, s_neg, v, c.fs),
            "vos_mv": integrator.vos_mv(s_pos, s_neg, v),
            "irate_ua_ms": integrator.irate_ua_ms(r[1], r[-1]),
            "starts": {s: c.start[k] for s, k in groups.items()}}


WINDOW_TOL_S = 5e-9


def same_windows(a, b, tol=WINDOW_TOL_S):
    """Raise unless two pm_record() results kept the same cycles: as many
    of each sign, each P1 rising edge within tol (s) of the other's."""
    for sign in (1, -1):
        ta, tb = a["starts"][sign], b["starts"][sign]
        if ta.size != tb.size:
            raise MeasureError(f"sign {sign:+d}: {ta.size} cycles against {tb.size}")
        worst = float(np.max(np.abs(ta - tb)))
        if worst > tol:
            raise MeasureError(f"sign {sign:+d}: cycle starts {worst * 1e9:.2f} ns apart "
                               f"(at most {tol * 1e9:g} ns)")


def ugf_err_pct(model_khz, transistor_khz):
    """100 |model / transistor - 1|; the transistors' figure must be > 0."""
    m = real_scalar("model_khz", model_khz)
    t = real_scalar("transistor_khz", transistor_khz)
    if t <= 0.0:
        raise MeasureError(f"ugf_err_pct: transistor figure {t:g} kHz <= 0")
    return 100.0 * abs(m / t - 1.0)


# ---- the model's long records (make model-step, make model-startup) -------------

CYCLE_COLUMNS = ("t_s", "rsti", "vs", "vod", "vocm", "ioutp", "ioutn")


def cycle_table(path):
    """The testbench's +cycles file: one row a CLK rising edge, columns n
    (the scale) and CYCLE_COLUMNS; n must count up from 0 by one."""
    d = read_table(path, CYCLE_COLUMNS)
    n = d[next(iter(d))]
    if n[0] != 0 or np.any(np.diff(n) != 1):
        raise MeasureError(f"{path}: cycle numbers do not count up by one from 0")
    increasing("t_s", d["t_s"])
    return d


def cycle_steps(d):
    """The steps of the cycles out of reset: for each row n whose cycle was
    not in reset (rsti 0), the output level at the cycle's start vod[n-1],
    the step vod[n] - vod[n-1] and the sampled input vs[n]. Returns three
    arrays (V, V a cycle, V)."""
    rsti, vod, vs = d["rsti"], d["vod"], d["vs"]
    if not np.all((rsti == 0) | (rsti == 1)):
        raise MeasureError("cycle_steps: rsti is not 0 or 1")
    k = np.flatnonzero(rsti[1:] == 0) + 1
    if k.size == 0:
        raise MeasureError("cycle_steps: no cycle out of reset")
    return vod[k - 1], vod[k] - vod[k - 1], vs[k]


def sweep_dev(level, step, vs, vid, span=0.25):
    """The step bench's deviation over a whole sweep of the output range:
    for the cycles at input +vid and at -vid (|vs| within 1% of vid), the
    steps s_p(L) against the output level L;

        d       = (s_+(0) - s_-(0)) / 2               (must be > 0)
        dev(p, L) = |s_p(L) - s_p(0)| / d * 100       for |L| <= span

    with s_p(0) interpolated linearly in L. Each polarity's cycles must
    cover -span..+span. Returns a dict: dev_pct (the largest), worst_level_mv,
    worst_sign, s_pos_0, s_neg_0, d, and per polarity the sorted levels and
    steps (levels_pos, steps_pos, levels_neg, steps_neg)."""
    level = finite_array("level", level, 2)
    step = finite_array("step", step, 2)
    vs = finite_array("vs", vs, 2)
    vid = real_scalar("vid", vid)
    if vid <= 0.0:
        raise MeasureError(f"sweep_dev: vid must be > 0, got {vid:g}")
    out = {}
    curves = {}
    for sign, name in ((1, "pos"), (-1, "neg")):
        sel = np.abs(vs - sign * vid) <= 0.01 * vid
        lv, st = level[sel], step[sel]
        if lv.size < 2 or lv.min() > -span or lv.max() < span:
            raise MeasureError(f"sweep_dev: the cycles at {sign * vid * 1e3:+g} mV do not "
                               f"cover {-span * 1e3:g}..{span * 1e3:g} mV")
        o = np.argsort(lv, kind="stable")
        lv, st = lv[o], st[o]
        if np.any(np.diff(lv) <= 0):
            raise MeasureError(f"sweep_dev: two cycles at one level ({name})")
        curves[sign] = (lv, st)
        out[f"levels_{name}"], out[f"steps_{name}"] = lv, st
    s0 = {s: float(np.interp(0.0, *curves[s])) for s in curves}
    d = (s0[1] - s0[-1]) / 2.0
    if d <= 0.0:
        raise MeasureError(f"sweep_dev: mid-scale differenced step {d:g} V <= 0")
    worst = (-1.0, 0.0, 0)
    for sign in (1, -1):
        lv, st = curves[sign]
        inside = np.abs(lv) <= span
        dev = np.abs(st[inside] - s0[sign]) / d * 100.0
        i = int(np.argmax(dev))
        if dev[i] > worst[0]:
            worst = (float(dev[i]), float(lv[inside][i]), sign)
    out.update(dev_pct=worst[0], worst_level_mv=1e3 * worst[1], worst_sign=worst[2],
               s_pos_0=s0[1], s_neg_0=s0[-1], d=d)
    return out
