"""The clkgen record's measure: phase order, times, gaps and reset figures of
the clock generator alone (bench/clkgen.sp).

    python3 -m measure.clkgen [--dir DIR]

DIR (default: the environment variable SIGNOFF_DIR) holds tran.txt, the
deck's wrdata record with the columns of COLUMNS: the supply, CLK, RST_N,
every output of clkgen, its node rel (the synchronised release) and the
current drawn from VDD. Levels are fractions of the supply (the median of
its column, which must stay within 1% of it: the bench's supply is ideal).

Cycles. The CLK edges at VDD/2 cut the record into windows, each from a
quarter period before a CLK edge to a quarter period after it (they tile
the record). Cycle k starts at CLK's rising edge k at or after T_FROM (150
ns) and takes its edges from three windows: around its rising edge (P1,
P1E rise, P1B falls), around the falling edge that follows (P1, P1E fall,
P1B rises; PJ rises, PJB falls; P2 and P2E rise and fall; P3 and P3E rise,
P3B and P3EB fall) and around the next rising edge (P3, P3E, PJ fall, P3B,
P3EB, PJB rise; the next P1 rises). In each window each phase output must
cross VDD/2 exactly as listed, once in each direction listed and in no
other: an edge missing, doubled or in the wrong window is an error, not a
figure. A cycle is used when its three windows lie inside the record.
Every edge is taken at 10%, 50% and 90% of VDD, each crossing interpolated
linearly between samples: the 50% crossing, the last crossing of the
starting level before it and the first crossing of the final level after
it, each within EDGE_SPAN_S of the 50% crossing.

Figures (ns; each the smallest over the cycles unless said otherwise):
  order (design review G2):
    p3e_lead_ns     P3/P3B's fall/rise at VDD/2 after P3E/P3EB's (the later
                    early edge to the earlier late one)
    pj_after_p1_ns  gap from P1's group leaving to PJ's group arriving
    pj_after_p3e_ns PJ/PJB's fall/rise at VDD/2 after P3E/P3EB's, as the
                    leads are taken
    p1_after_pj_ns  gap from PJ's group leaving to P1's group arriving
  times after CLK's rising edge at VDD/2, median over the cycles:
    p1_rise_ns p1_fall_ns p2_rise_ns p2_fall_ns p3_rise_ns p3_fall_ns
    p3e_fall_ns pj_rise_ns pj_fall_ns (the falls of P3, P3E and PJ come
    after the next rising edge: about 100 ns)
  widths at VDD/2: p1_width_ns p2_width_ns p3_width_ns p3e_width_ns
  gaps: gap_p1_p2_ns gap_p2_p3_ns gap_p3_p1_ns. A gap runs from one
    group's last output leaving to the next group's first arriving: a
    phase leaves as its fall reaches 10% of VDD and arrives as its rise
    reaches 10%, a complement leaves as its rise reaches 90% and arrives
    as its fall reaches 90%. Groups: P1 = {P1, P1E, P1B}, P2 = {P2, P2E},
    P3 = {P3, P3E, P3B, P3EB}, PJ = {PJ, PJB}.
  leads at VDD/2: lead_p1e_ns (P1/P1B after P1E), lead_p2e_ns (P2 after
    P2E), and p3e_lead_ns above
  rise_early_p1e_ns rise_early_p2e_ns rise_early_p3e_ns: the late phase's
    rise at VDD/2 less the early phase's (negative: the early phase rises
    after the late one); the smallest
  skew_ns: the largest |t(P) - t(PB)| at VDD/2 over every edge of the
    pairs P1/P1B, P3/P3B, P3E/P3EB, PJ/PJB; also each pair's as
    skew_p1_ns, skew_p3_ns, skew_p3e_ns, skew_pj_ns
  edge_max_ns: the largest 10-90% time of any phase output's edge
  reset (every RSTI edge after T_FROM; the bench releases RST_N twice):
    rsti_releases       the number of RSTI falls
    rsti_edges_min/max  CLK rising edges after RST_N's rise up to RSTI's fall
    rsti_sync_edges_min/max  the same after rel's rise (the synchronised
                        release)
    p3_to_rsti_ns       P3's last fall before RSTI's at 10% to RSTI's fall
                        at 90% (positive: RSTI starts after P3 has left)
    rsti_before_p1_ns   RSTI's fall at 10% to the next P1 rise at 10%
    rstn_to_rsti_ns     RST_N's fall to RSTI's rise, each at VDD/2; the
                        largest
    rsti_skew_ns        the largest |t(RSTI) - t(RSTIB)| at VDD/2
  idd_ua: the average current drawn from VDD from IDD_FROM_S to IDD_TO_S
    (1.4-2.0 us), trapezoidal, in uA.

It exits 0 with the figures on stdout, or 1 with a one-line message on
stderr and no figure when the record is missing, garbled, short of a
column, of the averaging span or of a cycle, or when an edge is missing,
doubled or out of its window.
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from measure import MeasureError, finite_array, increasing, integrator
from measure.cycles import crossings
from measure.spicedata import read_table

RECORD = "tran.txt"
COLUMNS = ["time", "vdd", "clk", "rst_n", "p1", "p1b", "p1e", "p2", "p2e", "p3", "p3b",
           "p3e", "p3eb", "pj", "pjb", "rsti", "rstib", "rel", "ivdd"]
T_FROM = 150e-9                  # cycles from here on
EDGE_SPAN_S = 5e-9               # 10% and 90% crossings within this of the 50% one
IDD_FROM_S, IDD_TO_S = 1.4e-6, 2.0e-6
VDD_TOL = 0.01                   # the supply column within 1% of its median

# outputs that switch once a cycle; (active high, complement) pairs
PHASES = ["p1", "p1b", "p1e", "p2", "p2e", "p3", "p3b", "p3e", "p3eb", "pj", "pjb"]
ACTIVE_LOW = {"p1b", "p3b", "p3eb", "pjb"}
PAIRS = [("p1", "p1b"), ("p3", "p3b"), ("p3e", "p3eb"), ("pj", "pjb")]
GROUPS = {
    "p1": ["p1", "p1e", "p1b"],
    "p2": ["p2", "p2e"],
    "p3": ["p3", "p3e", "p3b", "p3eb"],
    "pj": ["pj", "pjb"],
}

# the edges expected at VDD/2 in each window: name -> (rises, falls)
# "rise": around CLK's rising edge; "fall": around CLK's falling edge
WINDOW_EDGES = {
    "rise": {"p1": (1, 0), "p1e": (1, 0), "p1b": (0, 1),
             "p2": (0, 0), "p2e": (0, 0),
             "p3": (0, 1), "p3e": (0, 1), "p3b": (1, 0), "p3eb": (1, 0),
             "pj": (0, 1), "pjb": (1, 0)},
    "fall": {"p1": (0, 1), "p1e": (0, 1), "p1b": (1, 0),
             "p2": (1, 1), "p2e": (1, 1),
             "p3": (1, 0), "p3e": (1, 0), "p3b": (0, 1), "p3eb": (0, 1),
             "pj": (1, 0), "pjb": (0, 1)},
}


class Edge:
    """One edge of an output: t10, t50, t90 are its crossings of 10%, 50%
    and 90% of VDD (in time order for a rise, reversed for a fall)."""

    __slots__ = ("rising", "t10", "t50", "t90")

    def __init__(self, rising, t10, t50, t90):
        self.rising, self.t10, self.t50, self.t90 = rising, t10, t50, t90

    @property
    def span(self):
        return abs(self.t90 - self.t10)


def signal_edges(t, v, vdd, name):
    """Every edge of a logic column: a list of Edge in time order."""
    out = []
    for rising in (True, False):
        t50 = crossings(t, v, 0.5 * vdd, rising)
        t10 = crossings(t, v, 0.1 * vdd, rising)
        t90 = crossings(t, v, 0.9 * vdd, rising)
        start, end = (t10, t90) if rising else (t90, t10)
        for x in t50:
            i = np.searchsorted(start, x, side="right") - 1
            j = np.searchsorted(end, x, side="left")
            if i < 0 or j >= end.size or x - start[i] > EDGE_SPAN_S or end[j] - x > EDGE_SPAN_S:
                raise MeasureError(f"{name}: the {'rising' if rising else 'falling'} edge at "
                                   f"{x * 1e9:.3f} ns does not reach 10% and 90% of VDD "
                                   f"within {EDGE_SPAN_S * 1e9:g} ns")
            lo, hi = (start[i], end[j]) if rising else (end[j], start[i])
            out.append(Edge(rising, lo, x, hi))
    out.sort(key=lambda e: e.t50)
    return out


def supply(v):
    v = finite_array("vdd", v, 2)
    vdd = float(np.median(v))
    if vdd <= 0.0:
        raise MeasureError(f"vdd: median {vdd:g} V, no supply in the record")
    if np.max(np.abs(v - vdd)) > VDD_TOL * vdd:
        raise MeasureError(f"vdd: moves by more than {VDD_TOL:.0%} of {vdd:g} V")
    return vdd


def in_window(edges, lo, hi):
    return [e for e in edges if lo <= e.t50 < hi]


def window_edges(edges, lo, hi, kind, where):
    """name -> {"rise": Edge, "fall": Edge} of the window [lo, hi), checked
    against WINDOW_EDGES[kind]; the two edges of P2 and P2E in a fall
    window must come rise first."""
    got = {}
    for name, (n_rise, n_fall) in WINDOW_EDGES[kind].items():
        es = in_window(edges[name], lo, hi)
        rises = [e for e in es if e.rising]
        falls = [e for e in es if not e.rising]
        if len(rises) != n_rise or len(falls) != n_fall:
            raise MeasureError(f"{name}: {len(rises)} rising and {len(falls)} falling edges "
                               f"in the window around CLK's {where}, "
                               f"{n_rise} and {n_fall} expected")
        if n_rise and n_fall and rises[0].t50 > falls[0].t50:
            raise MeasureError(f"{name}: falls before it rises in the window around CLK's {where}")
        got[name] = {}
        if rises:
            got[name]["rise"] = rises[0]
        if falls:
            got[name]["fall"] = falls[0]
    return got


def leave(name, w):
    """The time an output of a group leaves: a phase's fall at 10%, a
    complement's rise at 90%."""
    return w[name]["rise"].t90 if name in ACTIVE_LOW else w[name]["fall"].t10


def arrive(name, w):
    """The time an output arrives: a phase's rise at 10%, a complement's
    fall at 90%."""
    return w[name]["fall"].t90 if name in ACTIVE_LOW else w[name]["rise"].t10


def end50(name, w):
    """The end of an output's active state at VDD/2."""
    return w[name]["rise" if name in ACTIVE_LOW else "fall"].t50


def gap(group_a, wa, group_b, wb):
    return min(arrive(b, wb) for b in group_b) - max(leave(a, wa) for a in group_a)


def lead(early, late, w):
    """The late outputs' end at VDD/2 after the early ones': the earliest
    late end less the latest early end."""
    return min(end50(n, w) for n in late) - max(end50(n, w) for n in early)


def cycle_figures(r, wr, wf, wn):
    """Figures of one cycle, in s: r its CLK rising edge, wr, wf, wn the
    edges of its rise window, its fall window and the next rise window."""
    f = {}
    f["p3e_lead"] = lead(["p3e", "p3eb"], ["p3", "p3b"], wn)
    f["pj_after_p1"] = gap(GROUPS["p1"], wf, GROUPS["pj"], wf)
    f["pj_after_p3e"] = lead(["p3e", "p3eb"], ["pj", "pjb"], wn)
    f["p1_after_pj"] = gap(GROUPS["pj"], wn, GROUPS["p1"], wn)
    f["p1_rise"] = wr["p1"]["rise"].t50 - r
    f["p1_fall"] = wf["p1"]["fall"].t50 - r
    f["p2_rise"] = wf["p2"]["rise"].t50 - r
    f["p2_fall"] = wf["p2"]["fall"].t50 - r
    f["p3_rise"] = wf["p3"]["rise"].t50 - r
    f["p3_fall"] = wn["p3"]["fall"].t50 - r
    f["p3e_fall"] = wn["p3e"]["fall"].t50 - r
    f["pj_rise"] = wf["pj"]["rise"].t50 - r
    f["pj_fall"] = wn["pj"]["fall"].t50 - r
    f["p1_width"] = wf["p1"]["fall"].t50 - wr["p1"]["rise"].t50
    f["p2_width"] = wf["p2"]["fall"].t50 - wf["p2"]["rise"].t50
    f["p3_width"] = wn["p3"]["fall"].t50 - wf["p3"]["rise"].t50
    f["p3e_width"] = wn["p3e"]["fall"].t50 - wf["p3e"]["rise"].t50
    f["gap_p1_p2"] = gap(GROUPS["p1"], wf, GROUPS["p2"], wf)
    f["gap_p2_p3"] = gap(GROUPS["p2"], wf, GROUPS["p3"], wf)
    f["gap_p3_p1"] = gap(GROUPS["p3"], wn, GROUPS["p1"], wn)
    f["lead_p1e"] = lead(["p1e"], ["p1", "p1b"], wf)
    f["lead_p2e"] = lead(["p2e"], ["p2"], wf)
    f["rise_early_p1e"] = wr["p1"]["rise"].t50 - wr["p1e"]["rise"].t50
    f["rise_early_p2e"] = wf["p2"]["rise"].t50 - wf["p2e"]["rise"].t50
    f["rise_early_p3e"] = wf["p3"]["rise"].t50 - wf["p3e"]["rise"].t50
    for p, pb in PAIRS:
        f[f"skew_{p}"] = max(abs(w[p][d].t50 - w[pb][db].t50)
                             for w in (wr, wf, wn)
                             for d, db in (("rise", "fall"), ("fall", "rise"))
                             if d in w[p] and db in w[pb])
    f["edge_max"] = max(e.span for w in (wr, wf, wn) for es in w.values() for e in es.values())
    return f


# how each per-cycle figure is reduced over the cycles
MEDIAN = {"p1_rise", "p1_fall", "p2_rise", "p2_fall", "p3_rise", "p3_fall", "p3e_fall",
          "pj_rise", "pj_fall"}
LARGEST = {"skew_p1", "skew_p3", "skew_p3e", "skew_pj", "edge_max"}
ORDER = ["p3e_lead", "pj_after_p1", "pj_after_p3e", "p1_after_pj"]


def phase_figures(t, sig, vdd):
    """The per-cycle figures reduced over the cycles (dict name -> s), and
    the number of cycles used."""
    clk_r = crossings(t, sig["clk"], 0.5 * vdd, True)
    clk_f = crossings(t, sig["clk"], 0.5 * vdd, False)
    if clk_r.size < 3:
        raise MeasureError(f"clk: {clk_r.size} rising edges, at least 3 needed")
    period = float(np.median(np.diff(clk_r)))
    q = period / 4.0
    edges = {n: signal_edges(t, sig[n], vdd, n) for n in PHASES}
    per = []
    for k in range(clk_r.size - 1):
        r, rn = clk_r[k], clk_r[k + 1]
        if r < T_FROM or rn + q > t[-1]:
            continue
        fk = clk_f[(clk_f > r) & (clk_f < rn)]
        if fk.size != 1:
            raise MeasureError(f"clk: {fk.size} falling edges between the rising edges at "
                               f"{r * 1e9:.3f} and {rn * 1e9:.3f} ns, one expected")
        fe = fk[0]
        wr = window_edges(edges, r - q, r + q, "rise", f"rising edge at {r * 1e9:.3f} ns")
        wf = window_edges(edges, fe - q, fe + q, "fall", f"falling edge at {fe * 1e9:.3f} ns")
        wn = window_edges(edges, rn - q, rn + q, "rise", f"rising edge at {rn * 1e9:.3f} ns")
        per.append(cycle_figures(r, wr, wf, wn))
    if not per:
        raise MeasureError(f"no whole cycle from {T_FROM * 1e9:g} ns on in the record")
    out = {}
    for name in per[0]:
        x = np.array([c[name] for c in per])
        out[name] = float(np.median(x) if name in MEDIAN else x.max() if name in LARGEST else x.min())
    return out, len(per)


def count_between(times, lo, hi):
    """The number of times in (lo, hi]."""
    return int(np.count_nonzero((times > lo) & (times <= hi)))


def reset_figures(t, sig, vdd):
    clk_r = crossings(t, sig["clk"], 0.5 * vdd, True)
    rsti = signal_edges(t, sig["rsti"], vdd, "rsti")
    rstib = signal_edges(t, sig["rstib"], vdd, "rstib")
    rstn_r = crossings(t, sig["rst_n"], 0.5 * vdd, True)
    rstn_f = crossings(t, sig["rst_n"], 0.5 * vdd, False)
    rel_r = crossings(t, sig["rel"], 0.5 * vdd, True)
    p3 = signal_edges(t, sig["p3"], vdd, "p3")
    p1 = signal_edges(t, sig["p1"], vdd, "p1")
    falls = [e for e in rsti if not e.rising and e.t50 >= T_FROM]
    rises = [e for e in rsti if e.rising and e.t50 >= T_FROM]
    if not falls:
        raise MeasureError(f"rsti: no fall from {T_FROM * 1e9:g} ns on")
    edges, sync, p3_to, before_p1 = [], [], [], []
    for e in falls:
        rn = rstn_r[rstn_r < e.t50]
        rl = rel_r[rel_r < e.t50]
        if rn.size == 0 or rl.size == 0:
            raise MeasureError(f"rsti: falls at {e.t50 * 1e9:.3f} ns with no RST_N or rel rise before it")
        edges.append(count_between(clk_r, rn[-1], e.t50))
        sync.append(count_between(clk_r, rl[-1], e.t50))
        p3f = [x for x in p3 if not x.rising and x.t50 < e.t50]
        p1r = [x for x in p1 if x.rising and x.t50 > e.t50]
        if not p3f or not p1r:
            raise MeasureError(f"rsti: no P3 fall before or no P1 rise after its fall at "
                               f"{e.t50 * 1e9:.3f} ns")
        p3_to.append(e.t90 - p3f[-1].t10)
        before_p1.append(p1r[0].t10 - e.t10)
    to_rise = []
    for x in rstn_f[rstn_f >= T_FROM]:
        later = [e for e in rises if e.t50 > x]
        if not later:
            raise MeasureError(f"rsti: no rise after RST_N falls at {x * 1e9:.3f} ns")
        to_rise.append(later[0].t50 - x)
    if not to_rise:
        raise MeasureError(f"rst_n: no fall from {T_FROM * 1e9:g} ns on")
    skews = []
    for e in rsti:
        if e.t50 < T_FROM:
            continue
        mates = [b for b in rstib if b.rising != e.rising and abs(b.t50 - e.t50) < EDGE_SPAN_S]
        if len(mates) != 1:
            raise MeasureError(f"rstib: {len(mates)} edges beside RSTI's at {e.t50 * 1e9:.3f} ns, one expected")
        skews.append(abs(mates[0].t50 - e.t50))
    return {
        "rsti_releases": len(falls),
        "rsti_edges_min": min(edges), "rsti_edges_max": max(edges),
        "rsti_sync_edges_min": min(sync), "rsti_sync_edges_max": max(sync),
        "p3_to_rsti": min(p3_to),
        "rsti_before_p1": min(before_p1),
        "rstn_to_rsti": max(to_rise),
        "rsti_skew": max(skews),
    }


def average_current(t, i, lo=IDD_FROM_S, hi=IDD_TO_S):
    """The time average of i over [lo, hi] (integrator.average: trapezoidal,
    the record's samples inside the span and its ends interpolated)."""
    try:
        return integrator.average(t, i, lo, hi)
    except MeasureError as exc:
        raise MeasureError(f"ivdd: {exc}") from None


def measure(folder):
    """All figures of the record in folder: a list of (name, value) in
    print order, times in ns, the current in uA, counts as integers."""
    data = read_table(Path(folder) / RECORD, COLUMNS)
    t = data["time"]
    increasing("time", t)
    vdd = supply(data["vdd"])
    ph, ncycles = phase_figures(t, data, vdd)
    rs = reset_figures(t, data, vdd)
    idd = average_current(t, data["ivdd"])
    out = [(f"{n}_ns", ph[n] * 1e9) for n in ORDER]
    out += [(f"{n}_ns", ph[n] * 1e9) for n in ph if n not in ORDER]
    out.append(("cycles", ncycles))
    for n, v in rs.items():
        out.append((n if isinstance(v, int) else f"{n}_ns", v if isinstance(v, int) else v * 1e9))
    out.append(("idd_ua", idd * 1e6))
    return out


def main(argv=None):
    p = argparse.ArgumentParser(prog="python3 -m measure.clkgen", allow_abbrev=False,
                                description="Figures of the clkgen record (bench/clkgen.sp).")
    p.add_argument("--dir", help="folder of the bench's output (default: $SIGNOFF_DIR)")
    args = p.parse_args(argv)
    folder = args.dir if args.dir is not None else os.environ.get("SIGNOFF_DIR")
    try:
        if not folder:
            raise MeasureError("no output folder: give --dir or set SIGNOFF_DIR")
        figures = measure(folder)
    except MeasureError as exc:
        print(f"clkgen: {exc}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
