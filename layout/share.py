"""share: the charge-sharing switch network and its capacitor array, drawn
from the IHP SG13G2 kit's PCells (cmim, nmos, pmos, ptap1, ntap1, via_stack).

Run:  $PYTHON_EXE layout/share.py [--png docs/share-layout.png]
Writes build/gds/share.gds (cell share). The netlist that LVS compares it to
is the hand-written schematic of the same block (cells/share.spice).

Floorplan (y up):
    capacitor array: the units in rows and columns, a ring of dummies
        round them, the plan a mirror image about the centre column (P
        and N swapped); beside each column a channel of Metal4 tracks
    upper buses: Metal3, one a net, each only as long as its connections,
        P below VCMI and N above in mirror order
    switch row: P side left of the centre line, N side its mirror image
        on the right, the shared devices (top-plate join, output short)
        between
    gate buses: Metal3, one a phase
Every connection is a straight Metal2 (switch row) or Metal4 (array) run
onto a bus: no router.
"""
import math
import os
import sys

# ---- the one table: units of 100 fF a side ---------------------------------
# Cs samples, Cshr shares (k = Cs/(Cs+Cshr) = 0.25), Ch holds the joined
# top plates' common mode (design review G1), Cint integrates; a change of
# k or of Cint is a change of these numbers.
UNITS = {"Cs": 2, "Ch": 2, "Cshr": 6, "Cint": 41}
PRODUCT = {"Cs": 2, "Ch": 2, "Cshr": 6, "Cint": 41}   # the counts of this product
UNIT_UM = 8.16      # cap_cmim side: 8.16^2 um^2 * 1.5 fF/um^2 = 100 fF

# plates of each capacitor, per side (top plate first, as cap_cmim has it)
PLATES = {"Cs": ("T", "B"), "Ch": ("T", "VSS"), "Cshr": ("M", "VCMI"),
          "Cint": ("X", "OUT")}


def side_net(net, side):
    """Layout net of a per-side name: T -> T_P; shared nets stay."""
    return net if net in ("VCMI", "VSS") else net + "_" + side


def plate_nets(cap, side):
    """A unit's (top, bottom) channel slots. A bottom plate on VSS (Ch)
    takes the VSS slot left of VCMI on the N side and VSS_b right of it on
    the P side: an N unit's Metal5 stub runs in from the channel's left
    and a P unit's from its right at the same height, so each must stop
    short of the other's (VCMI meets VCMI in the middle; a P stub to the
    left-hand VSS slot overlapped an N unit's VCMI stub)."""
    top, bot = (side_net(n, side) for n in PLATES[cap])
    if bot == "VSS" and side == "P":
        bot = "VSS_b"
    return top, bot


# ---- array plan: common centroid --------------------------------------------
def plan_array(units):
    """Return (cols, rows, grid) where grid[(i, j)] = (capacitor, side) or
    None (dummy), with i, j about the centre (0, 0). Both dimensions are
    odd so that a centre exists; the centre is a dummy. The plan is a
    mirror image about the centre column: a P unit at (i, j) has an N unit
    of the same capacitor at (-i, j), so the two sides' plates have like
    neighbours and their wiring is one pattern mirrored (only the centre
    column, its own mirror, holds units of both sides). Off the axes the
    units come in quads; what is left goes on the axes, placed so that
    every centroid is the centre. Positions left over (other counts) are
    dummies."""
    total = 2 * sum(units.values())
    n = total + 1
    cols = 1
    while True:
        rows = math.ceil(n / cols)
        rows += 1 - rows % 2
        if rows <= cols + 2:     # columns cost a channel each: rows >= cols
            break
        cols += 2
    hx, hy = cols // 2, rows // 2
    free = {(i, j) for i in range(-hx, hx + 1) for j in range(-hy, hy + 1)}
    free.discard((0, 0))
    dist = lambda p: (p[0] ** 2 + p[1] ** 2, p[1], p[0])
    grid = {p: None for p in free}
    grid[(0, 0)] = None

    def take(p, owner):
        free.discard(p)
        grid[p] = owner

    # smallest capacitors nearest the centre. Off the axes the positions
    # come in quads (+-i, +-j): P takes one diagonal pair, N the other, so
    # the two sides' units sit in the same rows and columns and mirror each
    # other. An odd count keeps three units a side for the axes.
    for cap in sorted(units, key=lambda c: units[c]):
        cnt = units[cap]
        left = cnt % 2 * 3 if cnt > 2 else cnt % 2     # units a side for the axes
        while cnt - left > 1:
            quads = [p for p in free if p[0] > 0 and p[1] > 0 and
                     {(-p[0], -p[1]), (-p[0], p[1]), (p[0], -p[1])} <= free]
            if not quads:
                break
            i0, j0 = min(quads, key=dist)
            a, b = ("P", "N") if (i0 + j0) % 2 == 0 else ("N", "P")  # a checkerboard
            for q in ((i0, j0), (-i0, -j0)):
                take(q, (cap, a))
            for q in ((-i0, j0), (i0, -j0)):
                take(q, (cap, b))
            cnt -= 2
        if cnt:
            place_axes(cap, cnt, free, take, hx, hy)
    return cols, rows, grid


def place_axes(cap, left, free, take, hx, hy):
    """Put `left` units a side of cap on the axes: on the centre row P at
    (k, 0) or (-k, 0) and N at its mirror, on the centre column P and N
    units, so that every centroid is the centre (the signed k sum to zero,
    the column's P rows and N rows each sum to zero). Of such plans, the
    one whose centre column is most even is taken: as many P as N plate
    edges facing a dummy, and facing their own side. Else the nearest, with
    a warning. At most PLANS_MAX plans are looked at."""
    import itertools
    ks = [k for k in range(1, hx + 1) if (k, 0) in free and (-k, 0) in free]
    js = sorted((j for j in range(-hy, hy + 1) if j and (0, j) in free), key=abs)

    def plans():
        for m in range(min(left, len(ks)), -1, -1):
            c = left - m
            if 2 * c > len(js):
                continue
            for kset in itertools.combinations(ks, m):
                for signs in itertools.product((1, -1), repeat=m):
                    for jp in itertools.combinations(js, c):
                        rest = [j for j in js if j not in jp]
                        for jn in itertools.combinations(rest, c):
                            yield kset, signs, jp, jn

    def score(plan):
        kset, signs, jp, jn = plan
        err = abs(sum(k * s_ for k, s_ in zip(kset, signs))) + abs(sum(jp)) + abs(sum(jn))
        own = {j: "P" for j in jp}
        own.update({j: "N" for j in jn})
        edges = {(sd, nb): 0 for sd in "PN" for nb in ("dummy", "own")}
        for j, sd in own.items():
            for d in (-1, 1):
                nb = own.get(j + d)
                if nb is None:
                    edges[(sd, "dummy")] += 1
                elif nb == sd:
                    edges[(sd, "own")] += 1
        odd = sum(abs(edges[("P", nb)] - edges[("N", nb)]) for nb in ("dummy", "own"))
        return (err, odd)

    best = min(itertools.islice(plans(), PLANS_MAX), key=score, default=None)
    if best is None:
        sys.exit(f"array plan: no position left for {cap}")
    if score(best)[0]:
        print(f"warning: {cap} on the axes off the centre by {score(best)[0]} pitches",
              file=sys.stderr)
    kset, signs, jp, jn = best
    for k, s_ in zip(kset, signs):
        take((s_ * k, 0), (cap, "P"))
        take((-s_ * k, 0), (cap, "N"))
    for j in jp:
        take((0, j), (cap, "P"))
    for j in jn:
        take((0, j), (cap, "N"))


PLANS_MAX = 200000


def centroids(grid):
    acc = {}
    for p, o in grid.items():
        if o:
            s = acc.setdefault(o, [0, 0, 0])
            s[0] += p[0]
            s[1] += p[1]
            s[2] += 1
    return {o: (s[0] / s[2], s[1] / s[2], s[2]) for o, s in acc.items()}


# ---- geometry (um); rules quoted from the kit's DRC deck --------------------
# Unit cell: cap_cmim puts MIM at (0,0)-(8.16,8.16), its Metal5 bottom plate
# 0.6 beyond (MIM.c), its TopMetal1 top plate 0.3 inside.
TRACK0 = 9.75       # first channel track: its 0.62 Metal5 pad stays 0.68 off the plate
TRACK_P = 0.5       # Metal4 tracks 0.24 wide at 0.5 (Mn.a 0.2, Mn.b 0.21)
TRACK_W = 0.24
CHANNEL = ["B_N", None, "M_N", None, "X_N", None, "T_N", None, "OUT_N",
           None, "VSS", "VCMI", "VSS_b", None, "OUT_P", None, "T_P", None,
           "X_P", None, "M_P", None, "B_P"]
# One slot a net in the channel between two columns (None: an empty slot,
# Metal4 0.76 apart in place of 0.26, which in Magic's extraction halves
# the coupling). An N unit (and a dummy) wires to the channel on its right,
# a P unit to the one on its left, so that the two sides' wiring is one
# pattern mirrored: the order is symmetric, N nets near the left column, P
# nets near the right one. B and M (the nodes that float in P2) have only
# their own side's nets and empty slots beside them: a coupling from T (the
# input) or from the other side into B or M acts as a capacitor in Cs (a
# first run with T beside B put 38 fF there, 19% of Cs), and each fF to
# ground on B adds about 0.3% to the charge per cycle. X sits between empty
# slots (a coupling to its own output adds to Cint). The outputs have VSS
# beside them, one track each (a dummy's top plate on VSS, its bottom
# plate on VSS_b, or the mirror image), with VCMI between. A unit's stubs
# sit at one height whichever way they run, so that a P unit's wiring is
# the mirror image of its N partner's (the first cut put the left-going
# stubs lower, 2 um apart in place of 4.5: each P unit's top-plate stub
# then coupled more to its own bottom plate's, X_P to OUT_P 2.4 fF more
# than X_N to OUT_N in a scratch extraction of 2026-12-25); the two
# sides' TopMetal1 stubs stay 3.4 um apart across the channel (TM1.b
# 1.64), their Metal5 stubs 1.2 (VCMI meets VCMI). The dummies' stubs,
# which reach the middle slots, sit lower.
TRACK_N = len(CHANNEL)
# the channel symmetric between the plates: the last slot as far from the
# right-hand plate (Metal5 at PX - 0.6) as the first from the left-hand one
PX = 2 * TRACK0 + TRACK_P * (TRACK_N - 1) - UNIT_UM
PY = 10.0           # Metal5 plates 0.64 apart; TopMetal1 plates 2.44 apart
BOT_Y = 2.0         # a unit's bottom-plate Metal5 stub, 0.4 wide
BOT_D = 1.2         # a dummy's, 0.4 below (Mn.e 0.24)
TOP_Y = 6.5         # a unit's top-plate TopMetal1 stub, 1.64 wide (TM1.a), TopVia1 at the track
TOP_D = 3.2         # a dummy's, 1.66 below the units' (TM1.b)

UPPER = ["VDD", None, ("INP", "INN"), "VSS", None,
         "T_P", None, "OUT_P", None, "X_P", None, "B_P", None, "M_P", None,
         "VCMI",
         None, "M_N", None, "B_N", None, "X_N", None, "OUT_N", None, "T_N", None,
         "VSS_u"]
# upper buses, from the switch row up. The two sides' buses overlap under
# the middle columns, so they cannot share a height; the list is a mirror
# image about VCMI (P below, N above, like nets at like distances), so
# that each bus has its mirror's neighbours: B and M beside their own
# side's X and M/VCMI only, T (the input) apart from X and B. A VSS bus
# closes the list at each end, an empty slot inside it (VSS_u: joined to
# VSS by the array's VSS tracks). INP and INN share a height: each runs
# only under its own side row, the two never meet. Every vertical run of
# a net between the two VSS buses (a Metal2 stub up from the row, a Metal4
# track down from the array) spans all of them, VSS to VSS_u, with its via
# on its own bus: a P run then crosses the same buses as its N mirror. The
# first cut (one order for both sides, X_N beside OUT_P at the top, each
# run only as far as its own bus) left the extracted P and N capacitances
# apart (the extraction of 2026-12-25: X_N to OUT_P 12.0 fF, X_P to
# OUT_N 4.6 fF; B, T, M by 0.8-1.9 fF in total): the common-mode drift
# of the summing nodes after reset then became a differential charge,
# and the whole-IP step row missed (the scratch runs of 2026-12-25: 2.61%
# drawn, 0.19% with the extracted capacitances made symmetric, 0.14% on
# the schematic). With the runs
# across the whole list B, M and T carry 8-13 fF more wiring than in the
# first cut, alike on both sides (Ceff about 1.5% up). VDD (the well
# ties) lies below the list.
GATES = ["P1", "P1B", "P1E", "P2E", "P3E", "P3EB", "RSTI", "RSTIB",
         "PJ", "PJB"]
# the phases' buses below the row; PJ and PJB, which only the join on the
# centre line takes, at the bottom
BUS_P = 0.6         # Metal3 buses 0.3 wide at 0.6
BUS_W = 0.3
UPPER_Y0 = 10.3     # above the tallest device (9 um) and its via
GATE_Y0 = -1.3      # below the gate contacts at -0.5
GATE_VIA_Y = -0.5   # poly contact 0.42 below the active (Cnt.e 0.14)
SD_VIA_UP = 0.2     # S/D via 0.2 above the active, Metal1 strip extended

# switch row, P side from the centre line outwards (N side mirrors it):
# (name, kind, w, l, left net, gate net, right net). A ptap every two or
# three devices keeps every N+ corner within 3.6 um of a tie (LU.b allows
# 20; the script prints the farthest).
SIDE_ROW = [
    ("ptap", "ptap"),
    ("XSR", "nmos", "1u", "0.13u", "X", "RSTI", "VCMI"),
    ("ptap", "ptap"),
    ("XSXD", "nmos", "0.5u", "0.13u", "X", "P3EB", "X"),
    ("XSX", "nmos", "1u", "0.13u", "X", "P3E", "B"),
    ("XSJ", "nmos", "1u", "0.13u", "M", "P2E", "B"),
    ("ptap", "ptap"),
    ("XSM", "nmos", "1u", "0.13u", "M", "P1", "VCMI"),
    ("XSB", "nmos", "1u", "0.13u", "B", "P1E", "VCMI"),
    ("XSIN", "nmos", "3u", "0.5u", "T", "P1", "IN"),
    ("ptap", "ptap"),
    ("well",),
    ("XSIP", "pmos", "9u", "0.5u", "T", "P1B", "IN"),
    ("ntap", "ntap"),
    ("endwell",),
    ("ptap", "ptap"),
]
# shared devices on the centre line: the output short's NMOS XSON in the
# middle (OUT_P left, OUT_N right: its own mirror image), and each side of
# it one half of the other shared devices, MID_HALF from the centre
# outwards, laid to the right as written and to the left as its mirror
# image with P and N swapped (as the side rows): the top-plate join (NMOS
# and PMOS, each as two halves in parallel) and the output short's PMOS.
# Each half device has T_P (OUT_P) on its left, so the mirror holds net
# by net: T_P on the left end faces what T_N faces on the right end, and
# T's stubs have an ntap between them and OUT's. Nets are written for the
# right half: (name, kind, w, l, inner net, gate, outer net). The first
# cut of this row (one join NMOS at the left end, one PMOS at the right
# end) read the two sides' Ceff 0.13% apart at slow in share's charge per
# cycle (the row allows 0.1%; 0.005% at tt), T_P with 0.24 fF more to VDD
# and T_N 0.25 fF more to VSS in its extraction.
MID_CENTRE = ("XSON", "nmos", "1u", "0.13u", "OUT_P", "RSTI", "OUT_N")
MID_HALF = [
    ("ptap", "ptap"),
    ("well",),
    ("XSOP", "pmos", "1u", "0.13u", "OUT_P", "RSTIB", "OUT_N"),
    ("ntap", "ntap"),
    ("space", 0.7),          # the ntap 1 um off P+ on this side too (NBL.f)
    ("XTJP", "pmos", "4.5u", "0.5u", "T_P", "PJB", "T_N"),
    ("endwell",),
    ("ptap", "ptap"),
    ("XTJN", "nmos", "1.5u", "0.5u", "T_P", "PJ", "T_N"),
    ("ptap", "ptap"),
]
GAP = 1.0           # between devices: Activ 0.21, stubs 0.5+ apart
WELL_GAP = 2.5      # NWell edge to N+ (NW.c, and NBL.e 1.0 from the ntap's nBuLay)

PORTS = ["VDD", "VSS", "INP", "INN", "XP", "XN", "OUTP", "OUTN", "VCMI",
         "VCMO", "P1", "P1B", "P1E", "P2E", "P3E", "P3EB", "PJ", "PJB",
         "RSTI", "RSTIB"]
PORT_NET = {"XP": "X_P", "XN": "X_N", "OUTP": "OUT_P", "OUTN": "OUT_N"}


def switch_net(net, side):
    """Layout net of a switch row's net name on side P or N: IN -> INP,
    T -> T_P; shared nets stay."""
    if net == "IN":
        return "IN" + side
    if net in ("T", "B", "M", "X", "OUT"):
        return net + "_" + side
    return net


def mid_swap(net):
    """The mirror image's net of a centre-row net: T_P <-> T_N, OUT_P <-> OUT_N."""
    for a, b in (("_P", "_N"), ("_N", "_P")):
        if net.endswith(a):
            return net[:-2] + b
    return net


def p_side(net):
    return switch_net(net, "P")


def n_side(net):
    return switch_net(net, "N")


def main():
    png = None
    if "--png" in sys.argv:
        png = sys.argv[sys.argv.index("--png") + 1]
    kl = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
    os.environ.setdefault("KLAYOUT_PATH", kl)
    sys.path.append(os.path.join(kl, "python"))
    sys.path.append(os.path.join(kl, "python", "pycell4klayout-api", "source", "python"))
    import klayout.db as db
    import shutil
    import tempfile
    # the kit's library writes preprocessed PCell code into the temporary
    # folder and deletes it: a folder of its own keeps two runs apart
    tmp = tempfile.mkdtemp(prefix="share-pcells-")
    tempfile.tempdir = tmp
    try:
        import sg13g2_pycell_lib  # noqa: F401  registers the SG13_dev PCells
    finally:
        tempfile.tempdir = None
        shutil.rmtree(tmp, ignore_errors=True)

    cols, rows, grid = plan_array(UNITS)
    cen = centroids(grid)
    worst = max(math.hypot(c[0], c[1]) for c in cen.values())
    for o in sorted(cen):
        print(f"{o[0]:5s}{o[1]}: {cen[o][2]:3d} units, centroid "
              f"({cen[o][0]:+.4f}, {cen[o][1]:+.4f}) pitches")
    if UNITS == PRODUCT:
        assert worst < 1e-9, "common centroid broken for the product's counts"
    elif worst > 1e-9:
        print(f"warning: centroid residual {worst:.3f} pitch", file=sys.stderr)
    ncols, nrows = cols + 2, rows + 2          # a ring of dummies
    print(f"array {rows} x {cols} units, {nrows} x {ncols} with the dummy ring")

    ly = db.Layout()
    ly.dbu = 0.001
    ly.technology_name = "sg13g2"
    top = ly.create_cell("share")
    L = {}

    def layer(name, gds, dt=0):
        if name not in L:
            L[name] = ly.layer(gds, dt)
        return L[name]

    lay = {"Activ": (1, 0), "GatPoly": (5, 0), "Metal1": (8, 0), "Metal2": (10, 0),
           "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
           "TopMetal1": (126, 0), "NWell": (31, 0), "Metal3.pin": (30, 2)}

    def box(name, x1, y1, x2, y2):
        top.shapes(layer(name, *lay[name])).insert(
            db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    pcells = {}

    def pcell(name, **p):
        # one PCell variant at a time, kept for reuse
        key = (name, tuple(sorted(p.items())))
        if key not in pcells:
            pcells[key] = ly.create_cell(name, "SG13_dev", p)
        return pcells[key]

    def place(cell, x, y):
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))

    def via(b, t, x, y):
        place(pcell("via_stack", b_layer=b, t_layer=t, vn_columns=1, vn_rows=1,
                    vt1_columns=1, vt1_rows=1), x, y)

    # ---- buses --------------------------------------------------------------
    uy = {n: UPPER_Y0 + BUS_P * k for k, e in enumerate(UPPER) if e
          for n in (e if isinstance(e, tuple) else (e,))}

    # the stack: the buses between the two VSS buses, P below VCMI, N above
    stack = [n for n in uy if uy["VSS"] < uy[n] < uy["VSS_u"]]

    def run_y(net):
        """The lowest and highest bus that a net's vertical runs reach: a
        stub up from the row and a track down from the array of a net of
        the stack span it all, from VSS to VSS_u (the via on the net's own
        bus), so that each crosses every bus of the stack in its reach and
        a P run the same buses as its N mirror. Other nets: their own bus."""
        if net in stack:
            return uy["VSS"], uy["VSS_u"]
        return uy[net], uy[net]
    gy = {n: GATE_Y0 - BUS_P * k for k, n in enumerate(GATES) if n}
    # first unit's MIM corner: 5 um above the last bus, so that the array's
    # plates stay beyond most of the extraction's reach (Magic's sidehalo:
    # 8 um) from T_N and OUT_N, as the switch row is from T_P and OUT_P
    # (3 um put 0.10 fF more between T_N and VSS than T_P and VSS in a
    # scratch extraction of 2026-12-25)
    y0 = max(uy.values()) + 5.0
    xc = (ncols - 1) * PX / 2 + UNIT_UM / 2   # centre line: the middle unit's centre

    span = {}                     # bus net -> [x min, x max] of its connections

    def reach(net, x):
        s_ = span.setdefault(net, [x, x])
        s_[0], s_[1] = min(s_[0], x), max(s_[1], x)

    # ---- capacitor array ----------------------------------------------------
    cmim = pcell("cmim", w=f"{UNIT_UM}u", l=f"{UNIT_UM}u")
    used = {}                     # (column, channel net) -> lowest/highest y
    hx, hy = cols // 2, rows // 2

    def stub(c, ux, uyy, side, tn, bn, dummy=False):
        """A unit's two plates onto their channel tracks: a P unit (side P)
        to the channel on its left, an N unit to the one on its right."""
        ty, by = (TOP_D, BOT_D) if dummy else (TOP_Y, BOT_Y)
        if side == "P":
            ch = c - 1
            xt = ch * PX + TRACK0 + TRACK_P * CHANNEL.index(tn)
            xb = ch * PX + TRACK0 + TRACK_P * CHANNEL.index(bn)
            box("TopMetal1", xt - 0.82, uyy + ty - 0.82, ux + 2.0, uyy + ty + 0.82)
            box("Metal5", xb - 0.145, uyy + by - 0.2, ux, uyy + by + 0.2)
        else:
            ch = c
            xt = ch * PX + TRACK0 + TRACK_P * CHANNEL.index(tn)
            xb = ch * PX + TRACK0 + TRACK_P * CHANNEL.index(bn)
            box("TopMetal1", ux + 6.0, uyy + ty - 0.82, xt + 0.82, uyy + ty + 0.82)
            box("Metal5", ux + UNIT_UM, uyy + by - 0.2, xb + 0.145, uyy + by + 0.2)
        # TopVia1 + Via4 down from the top plate, Via4 from the bottom plate
        via("Metal4", "TopMetal1", xt, uyy + ty)
        via("Metal4", "Metal5", xb, uyy + by)
        used.setdefault((ch, tn), []).append(uyy + ty)
        used.setdefault((ch, bn), []).append(uyy + by)

    plan_rows = []
    for r in range(nrows):
        line = ""
        for c in range(ncols):
            i, j = c - 1 - hx, r - 1 - hy
            o = grid.get((i, j)) if abs(i) <= hx and abs(j) <= hy else None
            ux, uyy = c * PX, y0 + r * PY
            place(cmim, ux, uyy)
            if o:
                line += {"Cs": "s", "Ch": "c", "Cshr": "h", "Cint": "i"}[o[0]] + o[1]
                stub(c, ux, uyy, o[1], *plate_nets(o[0], o[1]))
                continue
            # a dummy: both plates on VSS (dropped by LVS), wired as the
            # mirror image of its mirror: to the left in the left half, to
            # the right in the right half, both ways on the centre column,
            # the ring's outer columns inwards. (The first cut wired every
            # dummy to the right: the bottom ring's stubs then crossed the N
            # side's tracks and not the P side's.)
            line += " ."
            if c == 0 or 2 * c > ncols - 1 and c < ncols - 1:
                sides = "N"
            elif c == ncols - 1 or 2 * c < ncols - 1:
                sides = "P"
            else:
                sides = "PN"
            for sd in sides:
                stub(c, ux, uyy, sd, *(("VSS", "VSS_b") if sd == "N" else ("VSS_b", "VSS")),
                     dummy=True)
        plan_rows.append(line)
    for line in reversed(plan_rows):
        print(line)
    # channel tracks: Metal4 from the net's bus up to its highest unit, each
    # as long as its mirror (channel ncols - 2 - c, the slot mirrored): from
    # the lower of the two buses to the higher of the two tops. VSS tracks
    # join both VSS buses.
    for (c, tn), ys in sorted(used.items()):
        net = "VSS" if tn == "VSS_b" else tn
        x = c * PX + TRACK0 + TRACK_P * CHANNEL.index(tn)
        twin = used.get((ncols - 2 - c, CHANNEL[TRACK_N - 1 - CHANNEL.index(tn)]), [])
        y_top = max(ys + twin)
        if net == "VSS":
            y_bot = uy["VSS"]
            for bus in ("VSS", "VSS_u"):
                via("Metal3", "Metal4", x, uy[bus])
                reach(bus, x)
        else:
            y_bot = run_y(net)[0]
            via("Metal3", "Metal4", x, uy[net])
            reach(net, x)
        box("Metal4", x - TRACK_W / 2, y_bot - 0.2, x + TRACK_W / 2, y_top + 0.2)

    # ---- switch row ---------------------------------------------------------
    stubs = []          # (x, y_from, net, up): Metal2 runs onto the buses
    nplus, ties = [], []  # N+ actives outside a well, substrate ties (LU.b)
    wells = []          # (x1, x2, height) of each NWell

    def lay_row(items, x, mirror, netmap, draw=True):
        """Place items left to right from x (mirror: right to left); return
        the x where the next item would start."""
        sgn = -1 if mirror else 1
        well_x, well_h, prev = None, 0.0, None
        for it in items:
            kind = it[0] if it[0] in ("well", "endwell", "bridge", "space") else it[1]
            if kind == "well":
                well_x, well_h = x, 0.0
                x += sgn * 0.8   # NWell 0.8 beyond its actives (pmos PCell: 0.31)
            elif kind == "endwell":
                x += sgn * 0.0
                if draw:
                    wells.append((min(well_x, x), max(well_x, x), well_h))
                x += sgn * WELL_GAP
            elif kind == "space":      # extra room, um
                x += sgn * it[1]
            elif kind == "bridge":     # a net on both bus groups: one Metal2 run
                if draw:
                    stubs.append((x + sgn * 0.15, None, netmap(it[1]), None))
                x += sgn * (0.3 + GAP)
            elif kind == "ptap":
                w = 0.78
                x0 = x if not mirror else x - w
                if draw:
                    place(pcell("ptap1", w="0.78u", l="0.78u"), x0, 0.0)
                    ties.append((x0, 0.0, x0 + w, w))
                    via("Metal1", "Metal2", x0 + 0.39, 0.39)
                    stubs.append((x0 + 0.39, 0.39, "VSS", True))
                x += sgn * (w + GAP)
            elif kind == "ntap":
                w = 1.0          # an ntap1 1 um wide (NBL.a); 1 um off P+ (NBL.f)
                if prev == "pmos":
                    x += sgn * 0.7
                x0 = x if not mirror else x - w
                if draw:
                    place(pcell("ntap1", w="1u", l="1u"), x0, 0.0)
                    via("Metal1", "Metal2", x0 + 0.5, 0.5)
                    stubs.append((x0 + 0.5, 0.5, "VDD", True))
                well_h = max(well_h, w)
                x += sgn * (w + (0.7 if prev != "pmos" else 0.0))
            else:
                name, typ, w, l, ln, gn, rn = it
                wum, lum = float(w[:-1]), float(l[:-1])
                act = 0.68 + lum         # the PCell's active: 0.34 S/D each side
                x0 = x if not mirror else x - act
                if mirror:
                    ln, rn = rn, ln
                ln, gn, rn = netmap(ln), netmap(gn), netmap(rn)
                if draw:
                    place(pcell(typ, w=w, l=l, ng="1"), x0, 0.0)
                    if typ == "nmos":
                        nplus.append((x0, 0.0, x0 + act, wum))
                    for xs, net in ((x0 + 0.15, ln), (x0 + act - 0.15, rn)):
                        box("Metal1", xs - 0.08, wum - 0.01, xs + 0.08, wum + SD_VIA_UP + 0.105)
                        via("Metal1", "Metal2", xs, wum + SD_VIA_UP)
                        stubs.append((xs, wum + SD_VIA_UP, net, True))
                    xg = x0 + 0.34 + lum / 2
                    # gate run down to a poly contact; Metal1 0.3 square (M1.d 0.09 um^2)
                    box("GatPoly", xg - lum / 2, -0.1, xg + lum / 2, GATE_VIA_Y)
                    box("Metal1", xg - 0.15, GATE_VIA_Y - 0.15, xg + 0.15, GATE_VIA_Y + 0.15)
                    via("GatPoly", "Metal2", xg, GATE_VIA_Y)
                    stubs.append((xg, GATE_VIA_Y, gn, False))
                well_h = max(well_h, wum)
                x += sgn * (act + GAP)
            prev = kind
        return x

    # the shared devices centred on the centre line (MID_CENTRE, then
    # MID_HALF to the right and its mirror image to the left), the sides'
    # rows beside them
    act_c = 0.68 + float(MID_CENTRE[3][:-1])
    half_w = lay_row(MID_HALF, 0.0, False, mid_swap, draw=False)
    lay_row([MID_CENTRE], xc - act_c / 2, False, lambda n: n)
    lay_row(MID_HALF, xc + act_c / 2 + GAP, False, lambda n: n)
    lay_row(MID_HALF, xc - act_c / 2 - GAP, True, mid_swap)
    mid_half = act_c / 2 + half_w       # centre to the row's edge, with a GAP
    lay_row(SIDE_ROW, xc - mid_half - 1.5, True, p_side)    # P: to the left
    right = lay_row(SIDE_ROW, xc + mid_half + 1.5, False, n_side)
    left = 2 * xc - right
    # the farthest corner of an N+ active from its nearest tie (LU.b: 20 um)
    def gap(px, py, t):
        return math.hypot(max(t[0] - px, 0, px - t[2]), max(t[1] - py, 0, py - t[3]))
    far = max(min(gap(px, py, t) for t in ties)
              for a in nplus for px in (a[0], a[2]) for py in (a[1], a[3]))
    print(f"N+ to the nearest substrate tie: at most {far:.1f} um")
    for x1, x2, h in wells:
        box("NWell", x1, -0.9, x2, h + 0.8)

    for x, yf, net, up in stubs:
        if up is None:
            box("Metal2", x - 0.1, gy[net] - 0.15, x + 0.1, uy[net] + 0.15)
            via("Metal2", "Metal3", x, gy[net])
            via("Metal2", "Metal3", x, uy[net])
            reach(("g", net), x)
            reach(net, x)
        elif up:
            box("Metal2", x - 0.1, yf, x + 0.1, run_y(net)[1] + 0.1)
            via("Metal2", "Metal3", x, uy[net])
            reach(net, x)
        else:
            box("Metal2", x - 0.1, gy[net] - 0.1, x + 0.1, yf)
            via("Metal2", "Metal3", x, gy[net])
            reach(("g", net), x)

    # ---- buses and ports ----------------------------------------------------
    # each bus from its first to its last connection (0.5 beyond: via ends)
    ends = {}
    for key, (x1, x2) in span.items():
        net, y = (key[1], gy[key[1]]) if isinstance(key, tuple) else (key, uy[key])
        box("Metal3", x1 - 0.5, y - BUS_W / 2, x2 + 0.5, y + BUS_W / 2)
        ends[key] = (x1 - 0.5, x2 + 0.5, y)
    pin = layer("Metal3.pin", 30, 2)
    for port in PORTS:
        net = PORT_NET.get(port, port)
        if port == "VCMO":
            # unused in this cut: a labelled Metal3 stub left of the gate buses
            x1 = min(e[0] for e in ends.values()) - 4.0
            y = min(gy.values())
            box("Metal3", x1, y - BUS_W / 2, x1 + 2.0, y + BUS_W / 2)
        else:
            x1, x2, y = ends[net] if net in uy else ends[("g", net)]
            if net.endswith("_N") or net == "INN":
                x1 = x2 - 1.0        # N-side ports at the right-hand end
        top.shapes(pin).insert(db.DBox(x1, y - BUS_W / 2, x1 + 1.0, y + BUS_W / 2))
        top.shapes(pin).insert(db.DText(port, db.DTrans(x1 + 0.5, y)))

    bb = top.dbbox()
    print(f"share: {bb.width():.1f} x {bb.height():.1f} um = {bb.area():.0f} um^2")
    out = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "build", "gds")
    os.makedirs(out, exist_ok=True)
    gds = os.path.join(out, "share.gds")
    opts = db.SaveLayoutOptions()
    opts.gds2_write_timestamps = False     # the same table gives the same file
    ly.write(gds, opts)
    print("wrote", os.path.normpath(gds))
    if png:
        plot(gds, png, kl)


def plot(gds, png, kl):
    """A small picture of the layout: KLayout draws the main layers flat."""
    import klayout.db as db
    import klayout.lay as lay
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.load_layout(gds, True)
    view.clear_layers()
    for name, (ln, dt), color in [
            ("NWell", (31, 0), 0xc0c0c0), ("Activ", (1, 0), 0x00a000),
            ("GatPoly", (5, 0), 0xd00000), ("Metal1", (8, 0), 0x0000ff),
            ("Metal2", (10, 0), 0xb000b0), ("Metal3", (30, 0), 0x008080),
            ("Metal4", (50, 0), 0xe08000), ("Metal5", (67, 0), 0x808000),
            ("MIM", (36, 0), 0x804000), ("TopMetal1", (126, 0), 0x606060)]:
        lp = lay.LayerPropertiesNode()
        lp.source = f"{ln}/{dt}@1"
        lp.name = name
        lp.fill_color = lp.frame_color = color
        lp.dither_pattern = 1 if name in ("MIM", "TopMetal1", "Metal5") else 0
        view.insert_layer(view.end_layers(), lp)
    view.max_hier()
    view.zoom_fit()
    view.save_image_with_options(png, 900, 640, 0, 0, 0, db.DBox(), False)
    print("wrote", png)


if __name__ == "__main__":
    main()
