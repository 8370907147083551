"""Tests of measure.post on synthetic bench output with known answers.

Each test writes the files that one bench's deck writes (wrdata format:
a header of names, rows of '%.8e' numbers, as ngspice prints them) into a
tmp_path, runs the command line and reads its figures back.

The transient records are piecewise linear. P1 rises at 1.0-1.1 ns and falls
at 48.0-48.1 ns of each 100 ns period, so its edges are at 1.05 and 48.05 ns.
Decoys catch a wrong edge: the differential input holds vid_k only around
P1's falling edge and shows -vid_k from 50 ns to 8 ns of the next period
(over the rising edges); the differential output moves in P3 (70-90 ns) and
carries a decoy offset while P1 is high, from 3 to 49 ns (over the falling
edge).
"""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError
from measure.post import QUIET_LEAD_S, at_log_f, main, read_op
from test_ac import crossing, loop as analytic_loop
from measure.spicedata import read_figures

T, VDD = 100e-9, 1.2
NS = 1e-9
R_EDGE, F_EDGE = 1.05 * NS, 48.05 * NS
A, FS, VID, GM = 0.0125, 1 / T, 0.02, 40e-6
UGF_KHZ = A * FS / (2 * math.pi) / 1e3          # 19.894 kHz
ROOT = Path(__file__).resolve().parents[1]


# ---- writers ----------------------------------------------------------------------

def write_table(path, names, columns):
    data = np.column_stack(columns)
    with open(path, "w", encoding="ascii") as fh:
        fh.write(" " + " ".join(f"{n:<15}" for n in names) + "\n")
        for row in data:
            fh.write(" " + " ".join(f"{x:.8e}" for x in row) + "\n")


class Pwl:
    """Piecewise-linear signals on one non-uniform time grid that holds all
    their corners plus random points (fixed seed)."""

    def __init__(self):
        self.sig = {}

    def add(self, name, t, v):
        self.sig.setdefault(name, ([], []))
        self.sig[name][0].append(t)
        self.sig[name][1].append(v)

    def write(self, path, order, extra=3, seed=7):
        corners = np.concatenate([np.asarray(tv[0]) for tv in self.sig.values()])
        t_end = corners.max()
        rng = np.random.default_rng(seed)
        grid = np.concatenate((corners, rng.uniform(0.0, t_end, int(extra * t_end / T))))
        grid = np.unique(np.round(grid / 1e-12) * 1e-12)        # 1 ps grid
        cols = [grid] + [np.interp(grid, *map(np.asarray, self.sig[n])) for n in order]
        write_table(path, ["time"] + list(order), cols)


def cycle_record(vids, steps, reset, decoy=0.5e-3, vcm_out=0.6, vcm_in=0.55):
    """The transient of the integrator benches: cycle k (k = 0..n-1) holds
    vid_k and moves vod by steps[k]; RSTI is high over the first `reset`
    rising edges. One more P1 period ends the last cycle."""
    n = len(vids)
    p = Pwl()
    vod = 0.0
    for k in range(n + 1):
        b = k * T
        p.add("p1", b, 0.0), p.add("p1", b + 1.0 * NS, 0.0), p.add("p1", b + 1.1 * NS, VDD)
        p.add("p1", b + 48.0 * NS, VDD), p.add("p1", b + 48.1 * NS, 0.0)
        add_p1e(p, b)
        add_vcmi(p, b, k)
        vid = vids[min(k, n - 1)]
        s = steps[k] if k < n else 0.0
        # the input holds vid while P1 is high, with a kick of +30% from 0.1 ns
        # before P1's falling edge (the switches' kick on the input pins,
        # which the measure must not read), and -vid elsewhere (a decoy)
        for dt, v in ((0, -vid), (8, -vid), (10, vid), (47.9, vid), (48.0, 1.3 * vid),
                      (48.4, 1.3 * vid), (48.6, vid), (49, vid), (50, -vid), (98, -vid)):
            p.add("vid", b + dt * NS, v)
        d = decoy * k
        for dt, v in ((0, vod), (2, vod), (3, vod + d), (49, vod + d), (50, vod), (70, vod),
                      (90, vod + s), (99, vod + s)):
            p.add("vod", b + dt * NS, v)
        vod += s
    t_end = (n + 1) * T
    t_rel = reset * T + 0.5 * NS
    for t, v in ((0.0, VDD), (t_rel - 0.1 * NS, VDD), (t_rel, 0.0), (t_end, 0.0)):
        p.add("rsti", t, v)
    p.add("p1", t_end, 0.0)
    p.add("p1e", t_end, 0.0)
    p.add("vcmi", t_end, vcmi_ramp(t_end))
    for t in (0.0, t_end):
        p.add("xcm", t, 0.45 + 1e-3 * t / T)
    return p


P1E_FALL = 47.05 * NS                            # P1E falls 1 ns before P1


def add_p1e(p, b):
    """P1E of the period starting at b: high from 1.1 to 47.0 ns."""
    for dt, v in ((0, 0.0), (1.0, 0.0), (1.1, VDD), (47.0, VDD), (47.1, 0.0)):
        p.add("p1e", b + dt * NS, v)


def vcmi_ramp(t):
    return 0.62 - 0.4e-3 * t / T


def add_vcmi(p, b, k):
    """VCMI: a ramp of -0.4 mV a period, plus a decoy kick of +-3 mV
    (alternating sign by period) from 0.5 to 40 ns (over P1's and P1E's
    rising edges) and from 47.5 to 49 ns (over P1's falling edge); nothing
    at the quiet instants 1 ns before P1 rises and at P1E's falling edge."""
    kick = 3e-3 * (-1) ** k
    for dt, dv in ((0.0, 0.0), (0.4, 0.0), (0.5, kick), (40.0, kick), (40.1, 0.0),
                   (47.4, 0.0), (47.5, kick), (49.0, kick), (49.1, 0.0)):
        t = b + dt * NS
        p.add("vcmi", t, vcmi_ramp(t) + dv)


def write_cycles(folder, vids, steps, reset, columns):
    """tran.txt of an integrator bench with the given columns."""
    p = cycle_record(vids, steps, reset)
    tmp = Path(folder) / "raw.txt"
    p.write(tmp, ["p1", "p1e", "rsti", "vid", "vod", "xcm", "vcmi"])
    t, p1, p1e, rsti, vid, vod, xcm, vcmi = np.loadtxt(tmp, skiprows=1, unpack=True)
    tmp.unlink()
    all_cols = {
        "p1": p1, "p1e": p1e, "rsti": rsti, "outp": 0.6 + vod / 2, "outn": 0.6 - vod / 2,
        "inp": 0.55 + vid / 2, "inn": 0.55 - vid / 2,
        "ioutp": 5e-6 + GM * vod / 2, "ioutn": 5e-6 - GM * vod / 2,
        "xp": xcm + 0.02, "xn": xcm - 0.02, "vcmi": vcmi,
    }
    write_table(Path(folder) / "tran.txt", ["time"] + columns,
                [t] + [all_cols[c] for c in columns])


def run(bench, folder, capsys):
    """(exit code, figures or None, stderr) of the command line."""
    rc = main([bench, "--dir", str(folder)])
    out, err = capsys.readouterr()
    return rc, (read_figures(out) if out.strip() else None), err


def assert_fails(bench, folder, capsys, text=""):
    rc, figs, err = run(bench, folder, capsys)
    assert rc != 0 and figs is None
    assert len(err.strip().splitlines()) == 1 and text in err
    return err


# ---- ugf and offset ---------------------------------------------------------------------

UGF_COLS = ["p1", "p1e", "rsti", "outp", "outn", "ioutp", "ioutn", "inp", "inn", "xp", "xn",
            "vcmi"]


def pm_input(reset, n_pos, n_neg, vos, n_settle, first=+1):
    """vid and steps: reset cycles, then n_pos at +VID and n_neg at -VID (or
    the other order); the first n_settle cycles of each run step 3 times too
    far, so a measurement that keeps them is off."""
    vids, steps = [VID] * reset, [0.0] * reset
    count = {1: n_pos, -1: n_neg}
    for sign, n in ((first, count[first]), (-first, count[-first])):
        for j in range(n):
            vids.append(sign * VID)
            steps.append(A * (sign * VID + vos) * (3.0 if j < n_settle else 1.0))
    return vids, steps


@pytest.mark.parametrize("first", [+1, -1])
def test_ugf_known_answer(tmp_path, capsys, first):
    write_cycles(tmp_path, *pm_input(4, 100, 100, 3e-3, 5, first), reset=4, columns=UGF_COLS)
    rc, f, err = run("ugf", tmp_path, capsys)
    assert rc == 0, err
    assert f["ugf_khz"] == pytest.approx(UGF_KHZ, rel=1e-5)
    assert f["vos_mv"] == pytest.approx(3.0, rel=1e-4)
    # Gm a vid fs = 40 uA/V * 0.0125 * 20 mV * 10 MHz = 0.1 A/s = 100 uA/ms
    assert f["irate_ua_ms"] == pytest.approx(GM * A * VID * FS * 1e3, rel=1e-5)
    assert f["irate_ua_ms"] == pytest.approx(100.0, rel=1e-5)
    assert (f["ncycles_pos"], f["ncycles_neg"]) == (95, 95)
    assert f["fs_mhz"] == pytest.approx(FS / 1e6, rel=1e-6)
    k = np.arange(194, 204)                     # the last 10 kept cycles' rising edges
    q = (R_EDGE - QUIET_LEAD_S) / T             # read 1 ns before each rising edge
    assert f["xcm_v"] == pytest.approx(np.mean(0.45 + 1e-3 * (k + q)), abs=1e-8)
    assert f["vcmi_v"] == pytest.approx(np.mean(0.62 - 0.4e-3 * (k + q)), abs=1e-8)
    # the last 20 P1E falling edges span 19 periods of the -0.4 mV ramp; the
    # +-3 mV decoy (a wrong edge) would add 6 mV, a factor of 2 gives 3.8 or 15.2
    assert f["vcmi_spread_mv"] == pytest.approx(19 * 0.4, rel=1e-6)


def test_ugf_vcmi_spread_picks_the_extremes_in_either_order(tmp_path, capsys):
    write_cycles(tmp_path, *pm_input(4, 30, 30, 0.0, 5), reset=4, columns=UGF_COLS)
    path = tmp_path / "tran.txt"
    d = np.loadtxt(path, skiprows=1)
    names = ["time"] + UGF_COLS
    t, col = d[:, 0], names.index("vcmi")
    falls = (np.arange(65) * T + P1E_FALL)[-20:]
    for order in (+1, -1):
        # flat VCMI with a +1.5 mV and a -0.5 mV sample at two of the last 20
        # P1E falling edges, in either order
        v = np.full(t.size, 0.35)
        for tf, dv in zip((falls[3], falls[12]), (1.5e-3 * order, -0.5e-3 * order)):
            v[np.abs(t - tf) < 0.2 * NS] = 0.35 + dv
        e = d.copy()
        e[:, col] = v
        write_table(path, names, list(e.T))
        rc, f, err = run("ugf", tmp_path, capsys)
        assert rc == 0, err
        assert f["vcmi_spread_mv"] == pytest.approx(2.0, rel=1e-6)


def test_ugf_without_p1e_fails(tmp_path, capsys):
    write_cycles(tmp_path, *pm_input(4, 30, 30, 0.0, 5), reset=4,
                 columns=[c for c in UGF_COLS if c != "p1e"])
    assert_fails("ugf", tmp_path, capsys, "p1e")
    path = tmp_path / "tran.txt"
    write_cycles(tmp_path, *pm_input(4, 30, 30, 0.0, 5), reset=4, columns=UGF_COLS)
    d = np.loadtxt(path, skiprows=1)
    d[:, 1 + UGF_COLS.index("p1e")] = 0.0                       # no logic high
    write_table(path, ["time"] + UGF_COLS, list(d.T))
    assert_fails("ugf", tmp_path, capsys, "p1e")


def test_ugf_reversed_integrator_fails(tmp_path, capsys):
    vids, steps = pm_input(4, 100, 100, 0.0, 5)
    write_cycles(tmp_path, vids, [-s for s in steps], reset=4, columns=UGF_COLS)
    rc, f, err = run("ugf", tmp_path, capsys)
    # s_pos < s_neg: vos is undefined, so the bench fails rather than print a figure
    assert rc != 0 and f is None and "vos_mv" in err


def test_ugf_too_few_cycles(tmp_path, capsys):
    write_cycles(tmp_path, *pm_input(4, 100, 24, 0.0, 5), reset=4, columns=UGF_COLS)
    assert_fails("ugf", tmp_path, capsys, "19 cycles kept")


def test_ugf_missing_column_and_file(tmp_path, capsys):
    write_cycles(tmp_path, *pm_input(4, 30, 30, 0.0, 5), reset=4,
                 columns=[c for c in UGF_COLS if c != "ioutn"])
    assert_fails("ugf", tmp_path, capsys, "ioutn")
    (tmp_path / "tran.txt").unlink()
    assert_fails("ugf", tmp_path, capsys, "no such file")


def test_ugf_garbled_number(tmp_path, capsys):
    write_cycles(tmp_path, *pm_input(4, 30, 30, 0.0, 5), reset=4, columns=UGF_COLS)
    path = tmp_path / "tran.txt"
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e-0", "e-O", 1)
    path.write_text("\n".join(lines) + "\n")
    assert_fails("ugf", tmp_path, capsys, "not a number")


def test_ugf_record_not_from_reset(tmp_path, capsys):
    write_cycles(tmp_path, *pm_input(0, 30, 30, 0.0, 5), reset=0, columns=UGF_COLS)
    assert_fails("ugf", tmp_path, capsys, "reset")


STEP_COLS = ["p1", "rsti", "outp", "outn", "inp", "inn"]
OFFSET_COLS = STEP_COLS + ["vcmo"]
VCMO0 = 0.6966                                  # V, VCMO's level in the offset record
OCM_DECOY = 8e-3                                # V, off the end of P1


def write_offset(folder, vids, steps, reset, errs=None, columns=OFFSET_COLS):
    """tran.txt of the offset bench: the integrator record of cycle_record,
    with VCMO drifting +0.2 mV a period and a +5 mV kick over P1's falling
    edge (47.6-49.5 ns), and the output common mode at VCMO + errs[k] (V)
    from 10 to 47.5 ns of period k, over the end of P1 (the measure reads
    2 ns before P1 falls, at 46.05 ns), and OCM_DECOY more elsewhere: over
    P1's falling edge and the quiet instant before its rising edge."""
    n = len(vids)
    errs = [0.0] * n if errs is None else errs
    p = cycle_record(vids, steps, reset)
    for k in range(n + 1):
        b = k * T
        vc = VCMO0 + 0.2e-3 * k
        e = errs[min(k, n - 1)]
        for dt, v in ((0, vc + e + OCM_DECOY), (8, vc + e + OCM_DECOY), (10, vc + e),
                      (47.5, vc + e), (48.5, vc + e + OCM_DECOY), (99, vc + e + OCM_DECOY)):
            p.add("ocm", b + dt * NS, v)
        for dt, v in ((0, vc), (47.6, vc), (48.0, vc + 5e-3), (49.0, vc + 5e-3), (49.5, vc),
                      (99, vc)):
            p.add("vcmo", b + dt * NS, v)
    tmp = Path(folder) / "raw.txt"
    p.write(tmp, ["p1", "rsti", "vid", "vod", "ocm", "vcmo"])
    t, p1, rsti, vid, vod, ocm, vcmo = np.loadtxt(tmp, skiprows=1, unpack=True)
    tmp.unlink()
    all_cols = {"p1": p1, "rsti": rsti, "outp": ocm + vod / 2, "outn": ocm - vod / 2,
                "inp": 0.55 + vid / 2, "inn": 0.55 - vid / 2, "vcmo": vcmo}
    write_table(Path(folder) / "tran.txt", ["time"] + columns,
                [t] + [all_cols[c] for c in columns])


# the offset record's cycles (pm_input(3, 12, 12, ...)): 0-2 in reset, 3-14
# at +VID, 15-26 at -VID; the measure keeps 5-14 and 17-26
OFFSET_KEPT = list(range(5, 15)) + list(range(17, 27))


def offset_errs(kept_errs):
    """Common-mode errors a cycle (V): the kept cycles' as given, and decoys
    on the others: +30 mV in reset, -25 mV on the two dropped after reset,
    +25 mV on the two dropped after the flip."""
    errs = [30e-3] * 3 + [-25e-3] * 2 + [0.0] * 10 + [25e-3] * 2 + [0.0] * 10
    for k, e in zip(OFFSET_KEPT, kept_errs):
        errs[k] = e
    return errs


@pytest.mark.parametrize("vos", [-4e-3, 2.5e-3])
def test_offset_known_answer(tmp_path, capsys, vos):
    kept = [-3e-3 + 0.25e-3 * j for j in range(20)]         # -3.0 .. +1.75 mV
    write_offset(tmp_path, *pm_input(3, 12, 12, vos, 2), reset=3, errs=offset_errs(kept))
    rc, f, err = run("offset", tmp_path, capsys)
    assert rc == 0, err
    assert f["vos_mv"] == pytest.approx(vos * 1e3, rel=1e-4)
    assert f["ugf_khz"] == pytest.approx(UGF_KHZ, rel=1e-5)
    # mean of -3.0 .. +1.75 mV: -0.625 mV; the decoys, VCMO's kick or a
    # common mode read elsewhere in the cycle would move it by mV
    assert f["ocm_err_mv"] == pytest.approx(-0.625, abs=1e-6)
    assert f["ocm_err_max_mv"] == pytest.approx(-3.0, abs=1e-6)


@pytest.mark.parametrize("first, second", [(6.5e-3, -7.0e-3), (-7.0e-3, 6.5e-3),
                                           (7.0e-3, -6.5e-3), (-6.5e-3, 7.0e-3)])
def test_offset_ocm_worst_in_either_order(tmp_path, capsys, first, second):
    kept = [1e-3] * 20
    kept[2], kept[15] = first, second          # one in each input sign's run
    write_offset(tmp_path, *pm_input(3, 12, 12, 0.0, 2), reset=3, errs=offset_errs(kept))
    rc, f, err = run("offset", tmp_path, capsys)
    assert rc == 0, err
    worst = first if abs(first) > abs(second) else second
    assert f["ocm_err_max_mv"] == pytest.approx(1e3 * worst, abs=1e-6)
    assert f["ocm_err_mv"] == pytest.approx(1e3 * (18 * 1e-3 + first + second) / 20, abs=1e-6)


def test_offset_without_vcmo_fails(tmp_path, capsys):
    write_offset(tmp_path, *pm_input(3, 12, 12, 0.0, 2), reset=3,
                 columns=[c for c in OFFSET_COLS if c != "vcmo"])
    assert_fails("offset", tmp_path, capsys, "vcmo")


def test_offset_too_few_cycles_and_one_sign(tmp_path, capsys):
    write_offset(tmp_path, *pm_input(3, 12, 7, 0.0, 2), reset=3)
    assert_fails("offset", tmp_path, capsys, "5 cycles kept")
    write_offset(tmp_path, *pm_input(3, 12, 0, 0.0, 2), reset=3)
    assert_fails("offset", tmp_path, capsys, "+1 and -1 needed")


# ---- step ---------------------------------------------------------------------------------

EPS = 1e-5                                      # finite-gain leak, V per V of output


def step_of(p, level_v):
    """The known per-cycle step: a (1 - g)(p vid) - eps Vod, with a 1% gain
    loss at (+1, +250 mV) only."""
    g = 0.01 if (p == 1 and level_v > 0.1) else 0.0
    return A * (1 - g) * p * VID - EPS * level_v


def step_input(plan, run_len=8, reset=3, steps_of=None):
    """plan: a list of ('go', level V) for one large cycle that takes vod to
    the level, and ('run', p, level V) for a small-signal run of run_len
    cycles; the first cycle of each run steps 3 times too far. steps_of
    overrides step_of for some (p, level V)."""
    vids, steps, vod = [VID] * reset, [0.0] * reset, 0.0
    for item in plan:
        if item[0] == "go":
            vids.append(0.3 if item[1] > vod else -0.3)
            steps.append(item[1] - vod)
            vod = item[1]
        else:
            _, p, lv = item
            for j in range(run_len):
                s = (steps_of or {}).get((p, lv), step_of(p, lv)) * (3.0 if j == 0 else 1.0)
                vids.append(p * VID)
                steps.append(s)
                vod += s
    vids.append(0.3)
    steps.append(0.0)
    return vids, steps


FULL = [("run", 1, 0.0), ("run", -1, 0.0), ("go", 0.25), ("run", 1, 0.25), ("run", -1, 0.25),
        ("go", -0.25), ("run", -1, -0.25), ("run", 1, -0.25)]


def test_step_known_answer(tmp_path, capsys):
    write_cycles(tmp_path, *step_input(FULL), reset=3, columns=STEP_COLS)
    rc, f, err = run("step", tmp_path, capsys)
    assert rc == 0, err
    # d = a vid = 250 uV; at (+1, +250): 1% gain loss + eps 0.25 V = 5 uV = 2%; else 1%
    assert f["dev_pct"] == pytest.approx(2.0, rel=1e-4)
    # h(+250) = (-0.01 a vid)/2 - eps 0.25 -> (-1.25 - 2.5) uV / 250 uV * 20 mV
    assert f["leak_mv"] == pytest.approx(-0.3, rel=1e-4)
    expect = {"pos_p250": 245.0, "pos_0": 250.0, "pos_m250": 252.5,
              "neg_p250": -252.5, "neg_0": -250.0, "neg_m250": -247.5}
    for key, uv in expect.items():
        assert f[f"step_{key}_uv"] == pytest.approx(uv, abs=1e-3)


@pytest.mark.parametrize("plan, text", [
    (FULL[:-1], "no small-signal run"),                                  # (+1, -250) missing
    (FULL + [("go", 0.0), ("run", 1, 0.0)], "two small-signal runs"),    # (+1, 0) twice
    ([("run", 1, 0.0), ("run", -1, 0.0), ("go", 0.32)] + FULL[3:], "more than 60 mV"),
])
def test_step_bad_plans(tmp_path, capsys, plan, text):
    write_cycles(tmp_path, *step_input(plan), reset=3, columns=STEP_COLS)
    assert_fails("step", tmp_path, capsys, text)


def test_step_level_is_the_run_middle(tmp_path, capsys):
    # (+1, +250 mV) steps 10 mV a cycle from 175 mV: 175 -> 275 mV, middle 225 mV
    plan = [("go", 0.175) if item == ("go", 0.25) else item for item in FULL]
    vids, steps = step_input(plan, steps_of={(1, 0.25): 0.01})
    write_cycles(tmp_path, vids, steps, reset=3, columns=STEP_COLS)
    rc, f, err = run("step", tmp_path, capsys)
    assert rc == 0, err
    assert f["step_pos_p250_uv"] == pytest.approx(1e4, rel=1e-6)


def test_step_short_run_and_middle_input(tmp_path, capsys):
    write_cycles(tmp_path, *step_input(FULL, run_len=4), reset=3, columns=STEP_COLS)
    assert_fails("step", tmp_path, capsys, "3 cycles after its first")
    vids, steps = step_input(FULL)
    vids[20] = 0.07
    write_cycles(tmp_path, vids, steps, reset=3, columns=STEP_COLS)
    assert_fails("step", tmp_path, capsys, "neither small")


# ---- startup ------------------------------------------------------------------------------

BIAS = ["vbp", "vbpc", "vbnc", "vbn", "vbg", "vcmi"]
US = 1e-6


def add_clock(p, periods, t_end):
    """A unit-height P1-like clock "clk" on p: high from 1.1 to 48.0 ns of
    each of `periods` periods, low until t_end."""
    for k in range(periods):
        b = k * T
        for dt, v in ((0, 0), (1.0, 0), (1.1, 1), (48.0, 1), (48.1, 0)):
            p.add("clk", b + dt * NS, v)
    p.add("clk", t_end, 0.0)


def write_startup(folder, tr_us, t_end_us=5.0, ramp=True, columns=None, drift=None, cm=None,
                  pattern=None, vcmo_slope=0.01):
    """VDD 0 -> 1.2 V over 1 us; P1 and P1E scaled by VDD (P1E falls at
    47.05 ns, P1 at 48.05 ns); the output common mode off by 4 mV at
    t90 = 0.9 us, falling linearly to 0 at 4.9 us; bias column n sits 10 mV
    off (alternating sign) at t90 and reaches its final value linearly after
    tr_us[n], plus from t90 on a decoy kick of +-5 mV (alternating sign by
    period) from 0.5 to 40 ns and from 47.5 to 49 ns of each period, which a
    reading at any instant other than P1E's falling edge sees. drift =
    (name, V per period) adds a drift from t90 on to that column. cm: the
    (time, V) corners of the output common mode less VCMO in place of the
    4 mV ramp; pattern: (ns into the period, V) corners added to it in every
    period from t90 on (zero at the period's ends); VCMO rises by
    vcmo_slope V/us from 0.6 V."""
    p = Pwl()
    t_end = t_end_us * US
    periods = int(round(t_end / T))
    add_clock(p, periods, t_end)
    for k in range(periods):
        add_p1e(p, k * T)
    p.add("p1e", t_end, 0.0)
    t90 = 0.9 * US
    if ramp:
        for t, v in ((0.0, 0.0), (1 * US, VDD), (t_end, VDD)):
            p.add("vdd", t, v)
    else:
        p.add("vdd", 0.0, VDD), p.add("vdd", t_end, VDD)
    for t, v in (cm or ((0.0, 0.0), (t90, 4e-3), (4.9 * US, 0.0), (t_end, 0.0))):
        p.add("cm_err", t, v)
    p.add("cm_pat", 0.0, 0.0)
    for k in range(int(t90 / T) + 1, periods):
        for dt, v in (pattern or ()):
            p.add("cm_pat", k * T + dt * NS, v)
    p.add("cm_pat", t_end, 0.0)
    for t in (0.0, t_end):
        p.add("vcmo", t, 0.6 + vcmo_slope * t / US)
        p.add("xcm", t, 0.5 + 0.01 * t / US)
    finals = [0.9, 0.75, 0.45, 0.35, 1.18, 0.62]
    for n, (name, tr, fin) in enumerate(zip(BIAS, tr_us, finals)):
        off = 10e-3 * (1 if n % 2 == 0 else -1)

        def level(t):
            return fin + off * max(0.0, 1.0 - (t - t90) / (tr * US))

        for t, v in ((0.0, 0.0), (t90 - 1e-12, 0.9 * fin), (t90, fin + off)):
            p.add(name, t, v)
        for k in range(int(t90 / T) + 1, periods):
            kick = 5e-3 * (-1) ** k
            for dt, dv in ((0.4, 0.0), (0.5, kick), (40.0, kick), (40.1, 0.0),
                           (47.4, 0.0), (47.5, kick), (49.0, kick), (49.1, 0.0)):
                t = k * T + dt * NS
                p.add(name, t, level(t) + dv)
        if tr * US < t_end - t90:
            p.add(name, t90 + tr * US, fin)
        p.add(name, t_end, level(t_end))
    tmp = Path(folder) / "raw.txt"
    order = ["clk", "p1e", "vdd", "cm_err", "cm_pat", "vcmo", "xcm"] + BIAS
    p.write(tmp, order)
    cols = dict(zip(["time"] + order, np.loadtxt(tmp, skiprows=1, unpack=True)))
    tmp.unlink()
    cm = cols["vcmo"] + cols["cm_err"] + cols["cm_pat"]
    out = {"vdd": cols["vdd"], "p1": cols["clk"] * cols["vdd"], "p1e": cols["p1e"] * cols["vdd"] / VDD,
           "outp": cm + 0.1, "outn": cm - 0.1, "vcmo": cols["vcmo"], "xp": cols["xcm"] + 0.01,
           "xn": cols["xcm"] - 0.01, **{b: cols[b] for b in BIAS}}
    if drift is not None:
        out[drift[0]] = out[drift[0]] + drift[1] * np.clip(cols["time"] - t90, 0.0, None) / T
    names = columns or ["vdd", "p1", "p1e", "outp", "outn", "vcmo", "xp", "xn"] + BIAS
    write_table(Path(folder) / "tran.txt", ["time"] + names,
                [cols["time"]] + [out[n] for n in names])


def first_sample_after(t):
    """The first P1E falling edge at or after t."""
    return math.ceil((t - P1E_FALL) / T) * T + P1E_FALL


@pytest.mark.parametrize("tr_us", [[1.6, 0.8, 1.2, 0.3, 0.6, 0.4],     # worst first
                                   [0.5, 0.8, 1.2, 0.3, 0.6, 1.7]])    # worst last
def test_startup_known_answer(tmp_path, capsys, tr_us):
    write_startup(tmp_path, tr_us)
    rc, f, err = run("startup", tmp_path, capsys)
    assert rc == 0, err
    t_cm = 29 * T + R_EDGE - QUIET_LEAD_S       # 1 ns before the first P1 rising edge at or after 2.9 us
    assert f["cm_err_mv"] == pytest.approx(4.0 * (1 - (t_cm - 0.9 * US) / (4 * US)), rel=1e-5)
    assert f["cm_ncycles"] == 21                # P1 rising edges 29..49, from 2.9 us to the end
    # within 1 mV of 10 mV from 0.9 tr after t90 on, seen at the next P1E
    # falling edge: 1.44 us -> 2.34705 us, 1.53 us -> 2.44705 us
    t90 = 0.9 * US
    expect = first_sample_after(t90 + 0.9 * max(tr_us) * US) - t90
    assert expect == pytest.approx({1.6: 1.44705, 1.7: 1.54705}[max(tr_us)] * US, rel=1e-9)
    assert f["bias_settle_us"] == pytest.approx(expect / US, rel=1e-6)
    assert f["xcm_v"] == pytest.approx(0.5 + 0.01 * (49 * T + R_EDGE - QUIET_LEAD_S) / US, abs=1e-8)


@pytest.mark.parametrize("rate_mv, ok", [(0.24, True), (0.3, False), (2.0, False)])
def test_startup_not_held_fails(tmp_path, capsys, rate_mv, ok):
    # vcmi drifts by rate_mv a period to the record's end: 0.24 mV keeps the
    # last 5 P1E samples (4.54705-4.94705 us) within 1 mV of the last, so it
    # reads 3.64705 us; 0.3 mV keeps only 4 and 2 mV only the last one
    # (the first cut's 2.394 us, the record's end): those must fail
    write_startup(tmp_path, [0.5, 0.8, 1.2, 0.3, 0.6, 0.4], drift=("vcmi", 1e-3 * rate_mv))
    if ok:
        rc, f, err = run("startup", tmp_path, capsys)
        assert rc == 0, err
        assert f["bias_settle_us"] == pytest.approx(3.64705, rel=1e-6)
    else:
        assert_fails("startup", tmp_path, capsys, "vcmi at P1E falling")


def quiet_at(k):
    """The reading instant of the startup measure before P1 rising edge k."""
    return k * T + R_EDGE - QUIET_LEAD_S


def spikes(pairs, t_end_us=5.0):
    """cm corners: 0 everywhere but a triangle of the given height (V) whose
    peak is the reading instant before P1 rising edge k, for each (k, v),
    0.3 ns wide either side: a reading at any other instant misses it."""
    pts = [(0.0, 0.0)]
    for k, v in sorted(pairs):
        q = quiet_at(k)
        pts += [(q - 0.3 * NS, 0.0), (q, v), (q + 0.3 * NS, 0.0)]
    return pts + [(t_end_us * US, 0.0)]


@pytest.mark.parametrize("big", [+6e-3, -6e-3])
@pytest.mark.parametrize("k_big, k_small", [(29, 49), (49, 29), (29, 30), (48, 49)])
def test_startup_cm_err_is_the_worst_cycle(tmp_path, capsys, big, k_big, k_small):
    # readings from P1 rising edge 29 (the first at or after t90 + 20
    # periods = 2.9 us) to 49 (the record's last): the larger of two
    # excursions of opposite sign, early or late, in either order; decoys a
    # cycle before the window (edge 28, 20 mV) and between readings (the
    # pattern, 15 mV in P1 and P2) must not count
    pairs = [(k_big, big), (k_small, -0.75 * big), (28, 20e-3)]
    write_startup(tmp_path, [0.5] * 6, cm=spikes(pairs),
                  pattern=((2.0, 0.0), (3.0, 15e-3), (80.0, 15e-3), (81.0, 0.0)))
    rc, f, err = run("startup", tmp_path, capsys)
    assert rc == 0, err
    assert f["cm_err_mv"] == pytest.approx(6.0, abs=1e-6)
    assert f["cm_ncycles"] == 21


def test_startup_ripple_and_average_of_the_last_cycle(tmp_path, capsys):
    # VCMO flat at 0.6 V and the output common mode on it at every reading;
    # in every period after t90 it follows a within-cycle pattern (steps
    # of the size that design review E1 read in the ugf records): 0 until
    # 2 ns, -2 mV from 3 to 50 ns, -13 mV from 53 to 95 ns, 0 from 99 ns.
    # Peak-to-peak 13 mV; its mean over the last full cycle (P1 rising
    # edges 48 to 49, 1.05 ns into each period):
    pat = ((2.0, 0.0), (3.0, -2e-3), (50.0, -2e-3), (53.0, -13e-3), (95.0, -13e-3),
           (99.0, 0.0))
    write_startup(tmp_path, [0.5] * 6, cm=((0.0, 0.0), (5 * US, 0.0)), pattern=pat,
                  vcmo_slope=0.0)
    rc, f, err = run("startup", tmp_path, capsys)
    assert rc == 0, err
    assert f["ocm_ripple_mv"] == pytest.approx(13.0, abs=1e-6)
    # mean of the pattern over one period (the window 1.05..101.05 ns of a
    # period holds the whole pattern, which is 0 outside 2..99 ns), in mV
    area = (0.5 * 1 * -2) + (47 * -2) + (0.5 * 3 * (-2 - 13)) + (42 * -13) + (0.5 * 4 * -13)
    assert f["ocm_avg_mv"] == pytest.approx(area / 100.0, abs=1e-6)
    assert f["ocm_avg_mv"] < 0 and f["cm_err_mv"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("sign", [+1, -1])
def test_startup_average_is_signed_and_less_vcmo(tmp_path, capsys, sign):
    # a constant +-1.5 mV from VCMO, and VCMO itself ramping 10 mV/us: the
    # average less VCMO is +-1.5 mV whatever VCMO does; the ripple is the
    # output common mode's own (VCMO's 1 mV over the period)
    write_startup(tmp_path, [0.5] * 6, cm=((0.0, sign * 1.5e-3), (5 * US, sign * 1.5e-3)))
    rc, f, err = run("startup", tmp_path, capsys)
    assert rc == 0, err
    assert f["ocm_avg_mv"] == pytest.approx(sign * 1.5, abs=1e-6)
    assert f["ocm_ripple_mv"] == pytest.approx(1.0, abs=1e-6)
    assert f["cm_err_mv"] == pytest.approx(1.5, abs=1e-6)


@pytest.mark.parametrize("t_end_us, ok", [(3.8, False), (3.9, True)])
def test_startup_needs_ten_cycles_after_the_twentieth(tmp_path, capsys, t_end_us, ok):
    # the clock's last rising edge is 38 at 3.9 us (10 readings, 29..38) and
    # 37 at 3.8 us (9)
    write_startup(tmp_path, [0.5] * 6, t_end_us=t_end_us)
    if ok:
        rc, f, err = run("startup", tmp_path, capsys)
        assert rc == 0, err
        assert f["cm_ncycles"] == 10
    else:
        assert_fails("startup", tmp_path, capsys, "9 P1 rising edges from 20 cycles")


def test_startup_short_record_and_no_ramp(tmp_path, capsys):
    write_startup(tmp_path, [0.5] * 6, t_end_us=2.85)
    assert_fails("startup", tmp_path, capsys, "20 cycles")
    write_startup(tmp_path, [0.5] * 6, ramp=False)
    assert_fails("startup", tmp_path, capsys, "no ramp")


def test_startup_missing_or_garbled_p1e(tmp_path, capsys):
    names = ["vdd", "p1", "outp", "outn", "vcmo", "xp", "xn"] + BIAS
    write_startup(tmp_path, [0.5] * 6, columns=names)
    assert_fails("startup", tmp_path, capsys, "p1e")
    names = ["vdd", "p1", "p1e", "outp", "outn", "xp", "xn"] + BIAS
    write_startup(tmp_path, [0.5] * 6, columns=names)
    assert_fails("startup", tmp_path, capsys, "vcmo")
    write_startup(tmp_path, [0.5] * 6)
    path = tmp_path / "tran.txt"
    lines = path.read_text().splitlines()
    lines[400] = lines[400].replace("e-0", "e-Q", 1).replace("e+0", "e+Q", 1)
    path.write_text("\n".join(lines) + "\n")
    assert_fails("startup", tmp_path, capsys, "not a number")


# ---- supply -------------------------------------------------------------------------------

def write_supply(folder, periods=31, sign=1.0, ioutn=-2e-6):
    """ivdd: 1 mA until 1 ns before the period that opens the window of the
    last 20, then 100 uA plus 50 uA while P1 is high (47 ns at half height
    of 100 ns)."""
    p = Pwl()
    t_end = periods * T
    add_clock(p, periods, t_end)
    t_on = (periods - 21) * T
    for t, v in ((0.0, 1e-3), (t_on - NS, 1e-3), (t_on - 0.5 * NS, 100e-6), (t_end, 100e-6)):
        p.add("base", t, v)
    tmp = Path(folder) / "raw.txt"
    p.write(tmp, ["clk", "base"])
    t, clk, base = np.loadtxt(tmp, skiprows=1, unpack=True)
    tmp.unlink()
    ones = np.ones_like(t)
    write_table(Path(folder) / "tran.txt", ["time", "p1", "ivdd", "iref", "ioutp", "ioutn"],
                [t, VDD * clk, sign * (base + 50e-6 * clk), sign * 10e-6 * ones,
                 sign * 3e-6 * ones, sign * ioutn * ones])


def test_supply_known_answer(tmp_path, capsys):
    write_supply(tmp_path)
    rc, f, err = run("supply", tmp_path, capsys)
    assert rc == 0, err
    assert f["idd_ua"] == pytest.approx(100 + 50 * 0.47 + 10 + 3 - 2, rel=1e-6)   # 134.5


def test_supply_sign_and_short_record(tmp_path, capsys):
    write_supply(tmp_path, sign=-1.0)
    assert_fails("supply", tmp_path, capsys, "<= 0")
    write_supply(tmp_path, periods=20)
    assert_fails("supply", tmp_path, capsys, "21 needed")


# ---- gm and switch_r ------------------------------------------------------------------------

def write_gm(folder, g0=40e-6, g_low=41.2e-6, g_high=38e-6, span=0.3, step=1e-3, reverse=False):
    """I(IOUTP) - I(IOUTN) with slope g0 over |vd| <= 0.2 V, g_low below and
    g_high above; each pin also carries 1 uA."""
    vd = np.round(np.arange(-span, span + step / 2, step), 9)
    di = np.where(vd > 0.2, 0.2 * g0 + (vd - 0.2) * g_high,
                  np.where(vd < -0.2, -0.2 * g0 + (vd + 0.2) * g_low, g0 * vd))
    cols = [vd, 1e-6 + di / 2, 1e-6 - di / 2]
    if reverse:
        cols = [c[::-1] for c in cols]
    write_table(Path(folder) / "dc.txt", ["v-sweep", "ioutp", "ioutn"], cols)


@pytest.mark.parametrize("g_low, g_high, lin", [(41.2e-6, 38e-6, 5.0), (37e-6, 41.2e-6, 7.5)])
def test_gm_known_answer(tmp_path, capsys, g_low, g_high, lin):
    write_gm(tmp_path, g_low=g_low, g_high=g_high, reverse=g_low < 40e-6)
    rc, f, err = run("gm", tmp_path, capsys)
    assert rc == 0, err
    assert f["gm_ua_v"] == pytest.approx(40.0, rel=1e-5)
    assert f["gm_low_ua_v"] == pytest.approx(g_low * 1e6, rel=1e-5)
    assert f["gm_high_ua_v"] == pytest.approx(g_high * 1e6, rel=1e-5)
    assert f["lin_pct"] == pytest.approx(lin, rel=1e-4)


def test_gm_short_sweep_and_coarse_steps(tmp_path, capsys):
    write_gm(tmp_path, span=0.2)
    assert_fails("gm", tmp_path, capsys, "gm_low_ua_v")
    write_gm(tmp_path, step=20e-3)
    assert_fails("gm", tmp_path, capsys, "at least 3")


def write_switch(folder, lo=0.0, sign=1.0, jsign=1.0, cols=("r", "rj")):
    v = np.round(np.arange(lo, 1.2 + 0.005, 0.01), 9)
    r = np.where((v < 0.25) | (v > 1.0), 20e3, 5e3 + 2e3 * (1 - ((v - 0.63) / 0.3) ** 2))
    # the join: 3 kOhm, rising to 4.5 kOhm at 0.52 V; 30 kOhm outside
    # 0.4-0.8 V, where its span does not reach
    rj = np.where((v < 0.4) | (v > 0.8), 30e3, 3e3 + 1.5e3 * (1 - ((v - 0.52) / 0.2) ** 2))
    data = {"r": sign * r, "rj": jsign * rj}
    write_table(Path(folder) / "dc.txt", ["v-sweep", *cols], [v, *(data[c] for c in cols)])


def test_switch_r_known_answer(tmp_path, capsys):
    write_switch(tmp_path)
    rc, f, err = run("switch_r", tmp_path, capsys)
    assert rc == 0, err
    assert f["r_max_kohm"] == pytest.approx(7.0, rel=1e-6)
    assert f["v_at_max"] == pytest.approx(0.63, abs=1e-9)
    assert f["join_r_max_kohm"] == pytest.approx(4.5, rel=1e-6)
    assert f["join_v_at_max"] == pytest.approx(0.52, abs=1e-9)


def test_switch_r_short_sweep_and_sign(tmp_path, capsys):
    write_switch(tmp_path, lo=0.35)
    assert_fails("switch_r", tmp_path, capsys, "does not span")
    write_switch(tmp_path, sign=-1.0)
    assert_fails("switch_r", tmp_path, capsys, "input gate resistance <= 0")
    write_switch(tmp_path, jsign=-1.0)
    assert_fails("switch_r", tmp_path, capsys, "join resistance <= 0")


def test_switch_r_join_column_missing(tmp_path, capsys):
    write_switch(tmp_path, cols=("r",))
    assert_fails("switch_r", tmp_path, capsys, "rj")


# ---- ota_ac and noise -----------------------------------------------------------------------

def loop(f, a0_db, poles):
    """The analytic loop of test_ac with its DC gain in dB."""
    return analytic_loop(f, 10 ** (a0_db / 20), poles)


def pm_of(a0_db, poles):
    """Phase margin of the analytic loop (test_ac's bisection in log f)."""
    return crossing(10 ** (a0_db / 20), poles)[1]


def injections(T_, r):
    """Voltage- and current-injection return ratios of a loop T whose break
    point has the impedance ratio r: tv = T(1+r) + r, ti = T(1+1/r) + 1/r;
    Middlebrook's combination returns T exactly, tv alone does not."""
    return T_ * (1 + r) + r, T_ * (1 + 1 / r) + 1 / r


DM = {"a": (72.0, (1e3, 4e6)), "b": (66.0, (1e3, 10e6)),     # a: worst pm; b: worst gain
      "c": (75.0, (1e3, 8e6))}                                 # c: neither
CM = {"a": (50.0, (1e4, 5e6)), "b": (50.0, (1e4, 2e6)),       # b: worst cm pm
      "c": (50.0, (1e4, 4e6))}
OP_OK = "xdut.xp 0.6120 0.6105\nxdut.xn 0.6100 0.6101\n\nxdut.cmfb 0.5 0.5008\n"
TAGS = ["p1_m250", "p1_0", "p1_p250", "p3_m250", "p3_0", "p3_p250"]
LEVEL_MV = {"m250": -250, "0": 0, "p250": 250}


def op_lines(vod_mv=None, extra=OP_OK):
    """op.txt with each held point's outputs (settled differential output at
    its level unless vod_mv = {tag: mV} says otherwise) and the extra lines."""
    vod_mv = vod_mv or {}
    lines = []
    for t in TAGS:
        v = 1e-3 * vod_mv.get(t, LEVEL_MV[t.split("_")[1]] + 7.0)
        lines += [f"outp_{t} {0.7 + v / 2:.6f} {0.7 + v / 2:.6f}",
                  f"outn_{t} {0.7 - v / 2:.6f} {0.7 - v / 2:.6f}"]
    return "\n".join(lines) + "\n" + extra


def write_ac(folder, key_of, op_text):
    """key_of: {tag: 'a', 'b' or 'c'}, the loops of each held point."""
    f = np.logspace(0, 9, 901)                  # 100 a decade, holds 100 Hz
    for t, key in key_of.items():
        cols, names = [f], ["frequency"]
        for name, (a0, poles), r in (("dm", DM[key], 0.1), ("cm", CM[key], 0.3)):
            tv, ti = injections(loop(f, a0, poles), r)
            for n, x in ((f"tv_{name}", tv), (f"ti_{name}", ti)):
                cols += [x.real, x.imag]
                names += [n, n]
        write_table(Path(folder) / f"ac_{t}.txt", names, cols)
    (Path(folder) / "op.txt").write_text(op_text)
    (Path(folder) / "tend.txt").write_text(tend_lines(key_of))


def tend_lines(tags, stopped=None):
    """tend.txt: each held transient reaching its stop time (6.3 us, 4 us at
    mid-scale) to ngspice's last digit, but `stopped` = {tag: last_s}."""
    stopped = stopped or {}
    lines = []
    for t in tags:
        stop = 4000e-9 if t.endswith("_0") else 6300e-9
        lines.append(f"{t} {stop:g} {stopped.get(t, stop * (1 - 1e-12)):.10g}")
    return "\n".join(lines) + "\n"


# the worst gain, pm and cm pm each at another point, in two orders
KEYS_1 = dict(zip(TAGS, ["c", "a", "c", "c", "b", "c"]))     # pm: p1_0; gain, cm: p3_0
KEYS_2 = dict(zip(TAGS, ["b", "c", "c", "c", "c", "a"]))     # gain, cm: p1_m250; pm: p3_p250


@pytest.mark.parametrize("keys, pm_at, gain_at", [
    (KEYS_1, (1, 0), (3, 0)), (KEYS_2, (3, 250), (1, -250))])
def test_ota_ac_known_answer(tmp_path, capsys, keys, pm_at, gain_at):
    write_ac(tmp_path, keys, op_lines())
    rc, f, err = run("ota_ac", tmp_path, capsys)
    assert rc == 0, err
    gain = {k: 20 * np.log10(abs(loop(100.0, *DM[k]))) for k in DM}
    pm = {k: pm_of(*DM[k]) for k in DM}
    cm = {k: pm_of(*CM[k]) for k in CM}
    assert pm["a"] < min(pm["b"], pm["c"]) and gain["b"] < min(gain["a"], gain["c"])
    assert cm["b"] < min(cm["a"], cm["c"])
    assert f["gain_db"] == pytest.approx(gain["b"], abs=1e-4)
    assert f["pm_deg"] == pytest.approx(pm["a"], abs=0.1)
    assert f["cm_pm_deg"] == pytest.approx(cm["b"], abs=0.1)
    assert (f["worst_phase"], f["worst_level_mv"]) == pm_at
    assert (f["worst_gain_phase"], f["worst_gain_level_mv"]) == gain_at
    for t, key in keys.items():
        assert f[f"gain_{t}_db"] == pytest.approx(gain[key], abs=1e-4)
        assert f[f"pm_{t}_deg"] == pytest.approx(pm[key], abs=0.1)
        assert f[f"cm_pm_{t}_deg"] == pytest.approx(cm[key], abs=0.1)
        assert f[f"vod_{t}_mv"] == pytest.approx(LEVEL_MV[t.split("_")[1]] + 7.0, abs=1e-3)
    assert f["op_err_mv"] == pytest.approx(1.5, rel=1e-6)


def test_ota_ac_operating_point_check_fails_after_printing(tmp_path, capsys):
    write_ac(tmp_path, KEYS_1, op_lines(extra="xdut.xp 0.6120 0.6180\nxdut.xn 0.61 0.6101\n"))
    rc, f, err = run("ota_ac", tmp_path, capsys)
    assert rc != 0
    assert f["op_err_mv"] == pytest.approx(6.0, rel=1e-6)
    assert "xdut.xp" in err and "R7" in err


@pytest.mark.parametrize("tag, vod", [("p3_p250", 185.0), ("p1_m250", -185.0), ("p3_0", 61.0),
                                      ("p1_p250", -250.0)])
def test_ota_ac_held_level_off_fails_after_printing(tmp_path, capsys, tag, vod):
    write_ac(tmp_path, KEYS_1, op_lines({tag: vod}))
    rc, f, err = run("ota_ac", tmp_path, capsys)
    assert rc != 0
    assert f[f"vod_{tag}_mv"] == pytest.approx(vod, abs=1e-3)
    assert f"held point {tag}" in err


def test_ota_ac_held_level_just_inside_passes(tmp_path, capsys):
    write_ac(tmp_path, KEYS_1, op_lines({"p3_p250": 191.0, "p1_0": -59.0}))
    rc, f, err = run("ota_ac", tmp_path, capsys)
    assert rc == 0, err


@pytest.mark.parametrize("tag, last", [("p1_p250", 1.00543e-6), ("p3_0", 3.9990e-6),
                                       ("p1_m250", 0.0)])
def test_ota_ac_stopped_held_transient_fails(tmp_path, capsys, tag, last):
    # the CI run of commit 992a6ed at fast: ngspice stopped p1_p250's
    # transient at 1.00543 us and the deck went on to its operating point
    write_ac(tmp_path, KEYS_1, op_lines())
    (tmp_path / "tend.txt").write_text(tend_lines(TAGS, {tag: last}))
    assert_fails("ota_ac", tmp_path, capsys, f"held transient {tag} stopped")


def test_ota_ac_transient_just_at_its_end_passes(tmp_path, capsys):
    write_ac(tmp_path, KEYS_1, op_lines())
    (tmp_path / "tend.txt").write_text(tend_lines(TAGS, {"p1_p250": 6300e-9 - 0.4e-9}))
    rc, f, err = run("ota_ac", tmp_path, capsys)
    assert rc == 0, err


@pytest.mark.parametrize("spoil, text", [
    (lambda d: (d / "tend.txt").unlink(), "tend.txt"),
    (lambda d: (d / "tend.txt").write_text(tend_lines(TAGS[:5])), "no line p3_p250"),
    (lambda d: (d / "tend.txt").write_text("p1_m250 6.3e-6\n"), "2 fields"),
    (lambda d: (d / "tend.txt").write_text(tend_lines(TAGS).replace("6.3e-06", "6.3e-O6", 1)),
     "not a number"),
    (lambda d: (d / "ac_p3_0.txt").unlink(), "ac_p3_0.txt: no such file"),
    (lambda d: (d / "ac_p1_p250.txt").unlink(), "ac_p1_p250.txt: no such file"),
    (lambda d: (d / "op.txt").unlink(), "op.txt"),
    (lambda d: (d / "op.txt").write_text("xdut.xp 0.61 O.61\n"), "not a number"),
    (lambda d: (d / "op.txt").write_text("xdut.xp 0.61\n"), "2 fields"),
    (lambda d: (d / "op.txt").write_text("\n"), "no operating-point line"),
    (lambda d: (d / "op.txt").write_text(op_lines().replace("outn_p3_m250", "outx_p3_m250")),
     "no line outn_p3_m250"),
    (lambda d: (d / "ac_p1_0.txt").write_text(
        (d / "ac_p1_0.txt").read_text().replace("ti_cm", "ti_xx")), "ti_cm"),
])
def test_ota_ac_bad_inputs(tmp_path, capsys, spoil, text):
    write_ac(tmp_path, KEYS_1, op_lines())
    spoil(tmp_path)
    assert_fails("ota_ac", tmp_path, capsys, text)


def test_at_log_f_interpolates_in_log_frequency():
    assert at_log_f([10.0, 1000.0], [0.0, 2.0], 100.0, "y") == pytest.approx(1.0)
    with pytest.raises(MeasureError):
        at_log_f([200.0, 1000.0], [0.0, 2.0], 100.0, "y")


def test_read_op_rows(tmp_path):
    p = tmp_path / "op.txt"
    p.write_text(OP_OK)
    assert read_op(p) == [("xdut.xp", 0.612, 0.6105), ("xdut.xn", 0.61, 0.6101),
                          ("xdut.cmfb", 0.5, 0.5008)]


def write_noise(folder, f_hi=1e8):
    f = 10 ** np.arange(3.1, math.log10(f_hi) + 1e-9, 0.27)    # no point at 1 MHz
    vn = 8e-9 + 1e-9 * np.log10(f / 1e3)                       # linear in log f
    write_table(Path(folder) / "noise.txt", ["frequency", "inoise_spectrum"], [f, vn])
    (Path(folder) / "op.txt").write_text(OP_OK)
    (Path(folder) / "tend.txt").write_text(tend_lines(["p3_0"]))


def test_noise_stopped_held_transient_fails(tmp_path, capsys):
    write_noise(tmp_path)
    (tmp_path / "tend.txt").write_text(tend_lines(["p3_0"], {"p3_0": 1.2e-6}))
    assert_fails("noise", tmp_path, capsys, "held transient p3_0 stopped")
    (tmp_path / "tend.txt").unlink()
    assert_fails("noise", tmp_path, capsys, "tend.txt")


def test_noise_known_answer(tmp_path, capsys):
    write_noise(tmp_path)
    rc, f, err = run("noise", tmp_path, capsys)
    assert rc == 0, err
    assert f["vn_nv"] == pytest.approx(11.0, rel=1e-6)


def test_noise_operating_point_check(tmp_path, capsys):
    write_noise(tmp_path)
    (tmp_path / "op.txt").write_text("xdut.xp 0.612 0.6105\nxdut.cmfb 0.5 0.5062\n")
    rc, f, err = run("noise", tmp_path, capsys)
    assert rc != 0 and "xdut.cmfb" in err
    assert f["op_err_mv"] == pytest.approx(6.2, rel=1e-6)
    (tmp_path / "op.txt").unlink()
    assert_fails("noise", tmp_path, capsys, "op.txt")


def test_noise_short_sweep(tmp_path, capsys):
    write_noise(tmp_path, f_hi=5e5)
    assert_fails("noise", tmp_path, capsys, "does not hold")


# ---- command line ---------------------------------------------------------------------------

def test_command_line_with_signoff_dir(tmp_path):
    write_noise(tmp_path)
    env = {"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"}
    p = subprocess.run([sys.executable, "-m", "measure.post", "noise"], cwd=ROOT, env=env,
                       capture_output=True, text=True, check=False)
    assert p.returncode == 0, p.stderr
    assert p.stdout.strip().startswith("vn_nv = ")
    assert read_figures(p.stdout)["vn_nv"] == pytest.approx(11.0, rel=1e-6)


def test_command_line_without_folder(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert main(["noise"]) != 0
    out, err = capsys.readouterr()
    assert out == "" and "SIGNOFF_DIR" in err
    assert main(["noise", "--dir", str(tmp_path / "nokit")]) != 0
    out, err = capsys.readouterr()
    assert out == "" and "no such folder" in err
