"""Tests of measure.clkgen on made-up records of the clkgen bench.

Each record is written here in the deck's wrdata form: every output a
piecewise-linear waveform whose edges are straight ramps of RAMP_NS from
rail to rail, centred on a chosen time, so that 10% and 90% lie 0.4 RAMP_NS
either side of it; the record holds every ramp's ends, so that the
measure's linear interpolation is exact and every figure has a known
answer. CLK rises at 5.5 ns + k x 100 ns as the bench's source does.
"""

import numpy as np
import pytest

from measure import MeasureError
from measure import clkgen as ck

VDD = 1.2
RAMP_NS = 0.25
PERIOD = 100.0
T_END = 2100.0           # ns: the averaging span (1.4-2.0 us) and one reset release
CLK0 = 5.5               # first rising CLK edge at VDD/2, ns

# nominal edges, ns after CLK's rising edge: name -> list of (t50, level after)
NOMINAL = {
    "p1": [(4.0, 1), (51.0, 0)],
    "p1e": [(3.9, 1), (50.2, 0)],
    "p1b": [(4.05, 0), (51.05, 1)],
    "pj": [(53.5, 1), (101.6, 0)],
    "pjb": [(53.52, 0), (101.58, 1)],
    "p2": [(53.6, 1), (63.2, 0)],
    "p2e": [(53.7, 1), (62.3, 0)],
    "p3": [(65.3, 1), (101.65, 0)],
    "p3b": [(65.32, 0), (101.62, 1)],
    "p3e": [(65.25, 1), (100.6, 0)],
    "p3eb": [(65.27, 0), (100.62, 1)],
}
# the level of each output at time 0 (before the first cycle's edges);
# each cycle's own edges then follow
START = {"p1": 0, "p1e": 0, "p1b": 1, "pj": 1, "pjb": 0, "p2": 0, "p2e": 0,
         "p3": 1, "p3b": 0, "p3e": 1, "p3eb": 0}

# the expected figures of the nominal record (ns), by hand from NOMINAL
EXPECTED = {
    # P3 ends: min(101.65, 101.62) less P3E ends: max(100.6, 100.62)
    "p3e_lead_ns": 1.00,
    # PJ arrives: min(53.5 - 0.1, 53.52 - 0.1) less P1 leaves:
    # max(51.0 + 0.1, 50.2 + 0.1, 51.05 + 0.1)
    "pj_after_p1_ns": 53.4 - 51.15,
    # PJ ends: min(101.6, 101.58) less 100.62
    "pj_after_p3e_ns": 0.96,
    # P1 arrives: min(104 - 0.1, 103.9 - 0.1, 104.05 - 0.1) less PJ
    # leaves: max(101.6 + 0.1, 101.58 + 0.1)
    "p1_after_pj_ns": 103.8 - 101.7,
    "p1_rise_ns": 4.0, "p1_fall_ns": 51.0, "p2_rise_ns": 53.6, "p2_fall_ns": 63.2,
    "p3_rise_ns": 65.3, "p3_fall_ns": 101.65, "p3e_fall_ns": 100.6,
    "pj_rise_ns": 53.5, "pj_fall_ns": 101.6,
    "p1_width_ns": 47.0, "p2_width_ns": 9.6, "p3_width_ns": 36.35, "p3e_width_ns": 35.35,
    # P2 leaves at 63.2 + 0.1; P3 arrives at min(65.3, 65.25) - 0.1 and
    # P3B, P3EB at min(65.32, 65.27) - 0.1
    "gap_p1_p2_ns": 53.5 - 51.15,
    "gap_p2_p3_ns": 65.15 - 63.3,
    # P3 leaves: max(101.65 + 0.1, 100.6 + 0.1, 101.62 + 0.1, 100.62 + 0.1)
    "gap_p3_p1_ns": 103.8 - 101.75,
    "lead_p1e_ns": 51.0 - 50.2, "lead_p2e_ns": 63.2 - 62.3,
    "rise_early_p1e_ns": 0.1, "rise_early_p2e_ns": -0.1, "rise_early_p3e_ns": 0.05,
    "skew_p1_ns": 0.05, "skew_p3_ns": 0.03, "skew_p3e_ns": 0.02, "skew_pj_ns": 0.02,
    "edge_max_ns": 0.8 * RAMP_NS,
}

RST_RISE = 330.0         # RST_N released
RST_FALL = 2030.0        # and pulled low again
REL_EDGE = 2             # rel rises just after this rising CLK edge after the release
RSTI_EDGE = 10           # RSTI falls just after this one


def ramp_points(edges, start_level):
    """Breakpoints (t, v) of a waveform from its edges [(t50, level after)]."""
    pts = [(0.0, start_level * VDD)]
    level = start_level
    for t50, after in sorted(edges):
        if after == level:
            raise ValueError(f"edge at {t50} does not change the level")
        pts.append((t50 - RAMP_NS / 2, level * VDD))
        pts.append((t50 + RAMP_NS / 2, after * VDD))
        level = after
    pts.append((T_END, level * VDD))
    return pts


def clk_edges():
    """CLK's rising edges at VDD/2, ns, and its edge list."""
    rises = np.arange(CLK0, T_END - 60.0, PERIOD)
    edges = []
    for r in rises:
        edges += [(r, 1), (r + 50.0, 0)]
    return rises, edges


def phase_edges(rises, changes=None):
    """Each output's edges over every cycle; changes maps (name, cycle,
    edge index) to a new t50 for that cycle."""
    changes = changes or {}
    out = {}
    cycles = [(-1, rises[0] - PERIOD)] + list(enumerate(rises))   # the cycle before the record
    for name, nominal in NOMINAL.items():
        es = []
        for k, r in cycles:
            for i, (t50, after) in enumerate(nominal):
                t = changes.get((name, k, i), t50)
                if RAMP_NS < r + t < T_END - RAMP_NS:
                    es.append((r + t, after))
        out[name] = es
    return out


def record(tmp_path, changes=None, edit=None, drop=None, garble=None, ivdd=None):
    """Write tran.txt in tmp_path; return the folder. edit(name, rises,
    edges) may return an output's edge list changed."""
    rises, clk = clk_edges()
    waves = {"clk": ramp_points(clk, 0)}
    for name, es in phase_edges(rises, changes).items():
        if edit is not None:
            es = edit(name, rises, es)
        waves[name] = ramp_points(es, START[name])
    first = rises[rises > RST_RISE]
    rel_t = first[REL_EDGE - 1] + 1.5
    rsti_t = first[RSTI_EDGE - 1] + 1.9
    waves["rst_n"] = ramp_points([(RST_RISE, 1), (RST_FALL, 0)], 0)
    waves["rel"] = ramp_points([(rel_t, 1), (RST_FALL + 0.4, 0)], 0)
    waves["rsti"] = ramp_points([(rsti_t, 0), (RST_FALL + 0.6, 1)], 1)
    waves["rstib"] = ramp_points([(rsti_t + 0.07, 1), (RST_FALL + 0.62, 0)], 0)
    grid = set(np.arange(0.0, T_END + 0.5, 1.0).round(6))
    for pts in waves.values():
        grid.update(round(t, 6) for t, _ in pts)
    t = np.array(sorted(x for x in grid if 0.0 <= x <= T_END))
    cols = {"time": t * 1e-9, "vdd": np.full(t.size, VDD)}
    for name, pts in waves.items():
        px, py = zip(*pts)
        cols[name] = np.interp(t, px, py)
    if ivdd is None:
        # 10 uA, and 5 uA more while CLK is high: 12.5 uA on average
        ivdd = 10e-6 + 5e-6 * (cols["clk"] / VDD)
    cols["ivdd"] = ivdd(t) if callable(ivdd) else ivdd
    names = [c for c in ck.COLUMNS if c != drop]
    lines = [" ".join(names)]
    for i in range(t.size):
        row = [f"{cols[n][i]:.12e}" for n in names]
        if garble is not None and i == garble[0]:
            row[names.index(garble[1])] = "nan"
        lines.append(" ".join(row))
    (tmp_path / ck.RECORD).write_text("\n".join(lines) + "\n", encoding="ascii")
    return tmp_path


def figures(folder):
    return dict(ck.measure(folder))


# ---- known answers ------------------------------------------------------------

def test_nominal_record_known_answers(tmp_path):
    f = figures(record(tmp_path))
    for name, want in EXPECTED.items():
        assert f[name] == pytest.approx(want, abs=1e-6), name


def test_print_order_and_counts(tmp_path):
    out = ck.measure(record(tmp_path))
    names = [n for n, _ in out]
    assert names[:4] == ["p3e_lead_ns", "pj_after_p1_ns", "pj_after_p3e_ns", "p1_after_pj_ns"]
    f = dict(out)
    # cycles whose three windows lie from 150 ns on inside the record:
    # CLK rises at 205.5 .. 1905.5 ns, each with the next rise's window
    assert f["cycles"] == 18
    assert f["rsti_releases"] == 1
    assert f["rsti_edges_min"] == f["rsti_edges_max"] == RSTI_EDGE
    assert f["rsti_sync_edges_min"] == f["rsti_sync_edges_max"] == RSTI_EDGE - REL_EDGE


def test_reset_and_current_known_answers(tmp_path):
    f = figures(record(tmp_path))
    # P3 falls at 101.65 ns of the cycle before (10% at +0.1), RSTI at
    # +1.9 ns after CLK (90% at -0.1)
    assert f["p3_to_rsti_ns"] == pytest.approx((1.9 - 0.1) - (1.65 + 0.1), abs=1e-6)
    # RSTI's 10% at 1.9 + 0.1, P1's at 4.0 - 0.1
    assert f["rsti_before_p1_ns"] == pytest.approx(3.9 - 2.0, abs=1e-6)
    assert f["rstn_to_rsti_ns"] == pytest.approx(0.6, abs=1e-6)
    assert f["rsti_skew_ns"] == pytest.approx(0.07, abs=1e-6)
    assert f["idd_ua"] == pytest.approx(12.5, rel=1e-6)


def test_current_a_factor_of_two_shows(tmp_path):
    f = figures(record(tmp_path, ivdd=lambda t: np.full(t.size, 25e-6)))
    assert f["idd_ua"] == pytest.approx(25.0, rel=1e-9)


# ---- swapped edges ------------------------------------------------------------

def test_pj_falling_after_p1_rises_reads_negative(tmp_path):
    # cycle 5's join ends after the next P1 has risen (at 104 ns)
    f = figures(record(tmp_path, changes={("pj", 5, 1): 104.5, ("pjb", 5, 1): 104.52}))
    assert f["p1_after_pj_ns"] == pytest.approx(103.8 - (104.52 + 0.1), abs=1e-6)
    assert f["p1_after_pj_ns"] < 0


def test_p3e_falling_after_p3_reads_negative(tmp_path):
    # P3E and P3 swapped in cycle 7: the early phase ends last
    f = figures(record(tmp_path, changes={("p3e", 7, 1): 101.7, ("p3eb", 7, 1): 101.72,
                                          ("p3", 7, 1): 100.6, ("p3b", 7, 1): 100.62}))
    assert f["p3e_lead_ns"] == pytest.approx(100.6 - 101.72, abs=1e-6)
    assert f["pj_after_p3e_ns"] == pytest.approx(101.58 - 101.72, abs=1e-6)


def test_pj_rising_before_p1_falls_reads_negative(tmp_path):
    f = figures(record(tmp_path, changes={("pj", 3, 0): 50.5, ("pjb", 3, 0): 50.52}))
    assert f["pj_after_p1_ns"] == pytest.approx((50.5 - 0.1) - 51.15, abs=1e-6)


# ---- the worst over cycles and over a group, in both orders ------------------

@pytest.mark.parametrize("small, large", [(4, 12), (12, 4)])
def test_smallest_gap_over_cycles_either_order(tmp_path, small, large):
    ch = {("pj", small, 0): 52.4, ("pjb", small, 0): 52.42,
          ("pj", large, 0): 53.0, ("pjb", large, 0): 53.02}
    f = figures(record(tmp_path, changes=ch))
    assert f["pj_after_p1_ns"] == pytest.approx((52.4 - 0.1) - 51.15, abs=1e-6)


@pytest.mark.parametrize("p1b_rise", [50.9, 51.3])
def test_gap_takes_the_later_leaver_of_a_group(tmp_path, p1b_rise):
    # P1B's rise before and after P1's fall (51.0) in every cycle
    rises, _ = clk_edges()
    ch = {("p1b", k, 1): p1b_rise for k in range(rises.size)}
    f = figures(record(tmp_path, changes=ch))
    leave = max(51.0 + 0.1, p1b_rise + 0.1)
    assert f["pj_after_p1_ns"] == pytest.approx(53.4 - leave, abs=1e-6)


@pytest.mark.parametrize("small, large", [(6, 9), (9, 6)])
def test_largest_skew_over_cycles_either_order(tmp_path, small, large):
    ch = {("pjb", small, 0): 53.5 + 0.03, ("pjb", large, 0): 53.5 + 0.11}
    f = figures(record(tmp_path, changes=ch))
    assert f["skew_pj_ns"] == pytest.approx(0.11, abs=1e-6)


# ---- missing or garbled input fails -----------------------------------------

def test_missing_record_fails(tmp_path, capsys):
    assert ck.main(["--dir", str(tmp_path)]) == 1
    out, err = capsys.readouterr()
    assert out == "" and "cannot read" in err


def test_no_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert ck.main([]) == 1
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("column", ["pj", "p3e", "rel", "ivdd"])
def test_missing_column_fails(tmp_path, capsys, column):
    assert ck.main(["--dir", str(record(tmp_path, drop=column))]) == 1
    out, err = capsys.readouterr()
    assert out == "" and column in err


def test_nan_fails(tmp_path, capsys):
    assert ck.main(["--dir", str(record(tmp_path, garble=(500, "p3")))]) == 1
    assert capsys.readouterr().out == ""


def test_missing_edge_fails(tmp_path):
    # cycle 8's join never rises: its rise and the fall after it are gone
    def edit(name, rises, es):
        if name != "pj":
            return es
        return [e for e in es if not (rises[8] + 50 < e[0] < rises[9] + 50)]
    with pytest.raises(MeasureError, match="pj: 0 rising and 0 falling"):
        ck.measure(record(tmp_path, edit=edit))


def test_doubled_edge_fails(tmp_path):
    # a glitch on P2 in cycle 10's fall window: two rises and two falls
    def edit(name, rises, es):
        if name != "p2":
            return es
        return es + [(rises[10] + 58.0, 0), (rises[10] + 59.0, 1)]
    with pytest.raises(MeasureError, match="p2: 2 rising and 2 falling"):
        ck.measure(record(tmp_path, edit=edit))


def test_edge_in_the_wrong_window_fails(tmp_path):
    # cycle 6's P3 rises after CLK's next rising edge's window has begun
    with pytest.raises(MeasureError, match="p3: 0 rising and 0 falling"):
        ck.measure(record(tmp_path, changes={("p3", 6, 0): 80.0}))


def test_moving_supply_fails(tmp_path):
    folder = record(tmp_path)
    data = (folder / ck.RECORD).read_text().splitlines()
    rows = [x.split() for x in data[1:]]
    rows[100][1] = f"{VDD * 0.95:.12e}"
    (folder / ck.RECORD).write_text("\n".join([data[0]] + [" ".join(r) for r in rows]) + "\n")
    with pytest.raises(MeasureError, match="vdd"):
        ck.measure(folder)
