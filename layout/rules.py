"""Two of the kit's rules, measured on the built layout by the project's own script.

    $PYTHON_EXE layout/rules.py [GDS [TOPCELL]]     (default build/gds/share.gds)

The specification's section 'The check' asks, on IHP, for two of the
kit's rules to be measured in a script of the project's own as well:

  "Every part of an N+ area outside a well lies within 20 um of a substrate
  tie (LU.b)."
  "The space beside a wide line is 0.22 um on Metal1 (wider than 0.3 um) and
  0.24 um on Metal2 to 5 (wider than 0.39 um) over a run above 1 um, 0.6 um
  where width and run pass 10 um, and 5 um on TopMetal2 (wider than 5 um,
  run above 50 um)."  (the kit's rules M1.e, Mn.e, M1.f, Mn.f, TM2.bR)

It prints, as "name = number" (the rules bench's figures; design review D2):

  lu_b_violations              N+ area parts farther than 20 um from every tie
  lu_b_max_um                  largest distance from a point of N+ area outside
                               a well to its nearest tie (um; inf with no tie,
                               which no row takes for a number)
  m1_wide_space_violations     Metal1 gaps under 0.22 um beside a line wider
                               than 0.3 um, run above 1 um (M1.e)
  m2_m5_wide_space_violations  the same on Metal2..Metal5, 0.24 um beside a
                               line wider than 0.39 um (Mn.e)
  m1_m5_10um_space_violations  Metal1..Metal5 gaps under 0.6 um beside a line
                               wider than 10 um, run above 10 um (M1.f, Mn.f)
  tm2_wide_space_violations    TopMetal2 gaps under 5 um beside a line wider
                               than 5 um, run above 50 um (TM2.bR)

and, on stderr, where each violation lies. It exits 0 once it has printed
the figures, with violations or not (the rows judge the figures), and
non-zero with a message when it could not measure: no GDS, an unreadable
file, no such top cell, no kit layer table, a layer that is not in the
kit's table, or no shape on any layer that it measures.

Layer numbers are read by name from the kit's KLayout layer table under
$PDK_ROOT, not typed here. The derived layers follow the kit's own
definitions in its KLayout DRC deck (read, not copied): PWell is what lies
outside NWell and PWell:block; N+ Activ is Activ not covered by pSD or
nSD:block; p+ Activ is Activ under pSD. Only drawing layers are read (the
kit's rules read drawing, not fill or pin shapes). The layout is flattened.

Why the project measures these itself: the kit's KLayout deck, run (tables
latchup, metal1, metaln, topmetal2; KLayout 0.30.12) on a layout of the
cases that the script's tests draw, flagged none of them. Its wide-line
checks separate the metal from its own opened copy with shielding on, and
the line's own edges shield every gap; its LU.b flags an N+ area only when
no part of it lies within reach of a tie, where the specification asks for
every part.
"""

import math
import os
import sys
import xml.etree.ElementTree as ET

import klayout.db as db

DEFAULT_GDS = "build/gds/share.gds"
LAYER_TABLE = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"   # under $PDK_ROOT

# name in the kit's layer table -> the script's name for it
LAYERS = {
    "Activ.drawing": "activ",
    "pSD.drawing": "psd",
    "nSD.block": "nsd_block",
    "NWell.drawing": "nwell",
    "PWell.block": "pwell_block",
    "Cont.drawing": "cont",
    "Metal1.drawing": "metal1",
    "Metal2.drawing": "metal2",
    "Metal3.drawing": "metal3",
    "Metal4.drawing": "metal4",
    "Metal5.drawing": "metal5",
    "TopMetal2.drawing": "topmetal2",
}

# LU.b: "every part of an N+ area outside a well lies within 20 um of a
# substrate tie" (the kit's LU.b, 20 um)
LU_B_UM = 20.0

# Wide-line space rules: (figure, layers, wider than um, run above um, space um).
# A gap is a violation where a line wider than the width faces other metal
# (another line or the same one across a notch) closer than the space, along
# a run longer than the run length measured on the wide part.
WIDE_RULES = [
    # "0.22 um on Metal1 (wider than 0.3 um) ... over a run above 1 um" (M1.e)
    ("m1_wide_space_violations", ["metal1"], 0.3, 1.0, 0.22),
    # "0.24 um on Metal2 to 5 (wider than 0.39 um) over a run above 1 um" (Mn.e)
    ("m2_m5_wide_space_violations", ["metal2", "metal3", "metal4", "metal5"],
     0.39, 1.0, 0.24),
    # "0.6 um where width and run pass 10 um" on Metal1 to 5 (M1.f, Mn.f)
    ("m1_m5_10um_space_violations", ["metal1", "metal2", "metal3", "metal4", "metal5"],
     10.0, 10.0, 0.6),
    # "5 um on TopMetal2 (wider than 5 um, run above 50 um)" (TM2.bR)
    ("tm2_wide_space_violations", ["topmetal2"], 5.0, 50.0, 5.0),
]


class Unmeasurable(Exception):
    """The layout could not be measured; the message says why."""


def note(text):
    print(f"rules: {text}", file=sys.stderr)


# ---- reading ---------------------------------------------------------------

def kit_layers():
    """{script name: (layer, datatype)} from the kit's layer table, and the
    set of every (layer, datatype) that the table names."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise Unmeasurable("PDK_ROOT is not set: the kit's layer table cannot be found")
    path = os.path.join(pdk, LAYER_TABLE)
    try:
        root = ET.parse(path).getroot()
    except (OSError, ET.ParseError) as exc:
        raise Unmeasurable(f"cannot read the kit's layer table {path}: {exc}")
    by_name, known = {}, set()
    for prop in root.iter("properties"):
        name, source = prop.findtext("name"), prop.findtext("source")
        if not name or not source:
            continue
        try:
            ld = tuple(int(v) for v in source.split("@")[0].strip().split("/"))
        except ValueError:
            continue
        if len(ld) != 2:
            continue
        by_name[name.strip()] = ld
        known.add(ld)
    missing = [n for n in LAYERS if n not in by_name]
    if missing:
        raise Unmeasurable(f"the kit's layer table {path} has no layer {', '.join(missing)}")
    return {LAYERS[n]: by_name[n] for n in LAYERS}, known


def read_layout(gds, topname):
    if not os.path.isfile(gds):
        raise Unmeasurable(f"no layout file {gds}")
    layout = db.Layout()
    try:
        layout.read(gds)
    except Exception as exc:      # KLayout raises RuntimeError for any reader error
        raise Unmeasurable(f"cannot read {gds}: {exc}")
    if layout.cells() == 0:
        raise Unmeasurable(f"{gds} holds no cell")
    if topname:
        top = layout.cell(topname)
        if top is None:
            raise Unmeasurable(f"{gds} has no cell {topname}")
    else:
        tops = list(layout.top_cells())
        if len(tops) != 1:
            names = ", ".join(c.name for c in tops)
            raise Unmeasurable(f"{gds} has {len(tops)} top cells ({names}): name one")
        top = tops[0]
    return layout, top


def regions(layout, top, numbers, known):
    """Flat merged region of each layer, after checking that every layer with
    shapes under the top cell is one of the kit's."""
    used = []
    for li in layout.layer_indexes():
        info = layout.get_info(li)
        if top.bbox(li).empty():          # nothing on it under the top cell
            continue
        if (info.layer, info.datatype) not in known:
            raise Unmeasurable(f"layer {info.layer}/{info.datatype} under {top.name} is not "
                               "in the kit's layer table: the layout does not use the kit's "
                               "layer map")
        used.append(info)
    out = {}
    for name, (lay, dt) in numbers.items():
        li = layout.find_layer(lay, dt)
        reg = db.Region() if li is None else db.Region(top.begin_shapes_rec(li))
        out[name] = reg.merged()
    measured = [n for n in out if n not in ("psd", "nsd_block", "nwell", "pwell_block", "cont")]
    if all(out[n].is_empty() for n in measured):
        raise Unmeasurable(f"{top.name} has no shape on Activ, Metal1-5 or TopMetal2 "
                           f"(layers in use: {', '.join(str(i) for i in used) or 'none'})")
    return out


# ---- LU.b -------------------------------------------------------------------

def disk(radius):
    """A polygon inscribed in the circle of `radius` (dbu) around the origin,
    with enough vertices that it falls short of the circle by at most 1 dbu
    up to a radius of 53 um (316 vertices at the 20 um of LU.b), so that a
    tie's reach grown by it does not exceed the true distance; at most 512
    vertices (10 nm short at 500 um, where only the largest distance is
    asked for)."""
    n = 8
    if radius > 1:
        n = max(8, math.ceil(math.pi / math.acos(1.0 - 1.0 / radius)))
    n = min(512, n + n % 2)
    pts = [db.Point(int(math.floor(radius * math.cos(2 * math.pi * k / n) + 0.5)),
                    int(math.floor(radius * math.sin(2 * math.pi * k / n) + 0.5)))
           for k in range(n)]
    return db.Polygon(pts)


def reach(ties, radius):
    """Everything within `radius` dbu of a tie (Minkowski sum with a disk)."""
    if radius <= 0:
        return ties.dup()
    return ties.minkowski_sum(disk(radius)).merged()


def lu_b(r, dbu):
    """LU.b (the kit's 7.2 Latch-up, LU.b: max. space from any portion of
    N+Activ inside PWell to a pSD-PWell tie, 20 um).

    PWell      = outside NWell and PWell:block
    N+ area    = Activ not under pSD or nSD:block, within PWell (nmos
                 source/drain diffusion and channel)
    tie        = Activ under pSD within PWell that a Cont touches (the kit's
                 ptap, with a contact: an uncontacted p+ island ties nothing)
    far        = N+ area outside the 20 um reach of every tie, the reach being
                 the ties grown by a disk (Euclidean distance)
    Returns (number of far parts, largest distance in um, far parts)."""
    pwell_out = r["nwell"] + r["pwell_block"]
    nplus = (r["activ"] - (r["psd"] + r["nsd_block"])) - pwell_out
    ties = ((r["activ"] & r["psd"]) - pwell_out).interacting(r["cont"]).merged()
    if nplus.is_empty():
        note("no N+ Activ outside NWell: LU.b has nothing to measure")
        return 0, 0.0, db.Region()
    if ties.is_empty():
        note("no contacted substrate tie: every N+ area outside a well is out of reach")
        return nplus.count(), math.inf, nplus
    limit = int(round(LU_B_UM / dbu))
    far = (nplus - reach(ties, limit)).merged()
    # largest distance: the least radius whose reach covers every N+ area,
    # by bisection to 1 dbu. `rest` keeps the N+ parts farther than `lo`
    # (only they can hold the largest distance), and each step grows only
    # the ties near them (within the square-cornered sizing, a superset).
    box = nplus.bbox() + ties.bbox()
    lo, hi = 0, int(math.hypot(box.width(), box.height())) + 2
    rest = nplus
    if far.is_empty():
        hi = limit
    else:
        lo, rest = limit, far
    while hi - lo > 1:
        mid = (lo + hi) // 2
        near = ties.interacting(rest.sized(mid))
        left = (rest - reach(near, mid)).merged()
        if left.is_empty():
            hi = mid
        else:
            lo, rest = mid, left
    return far.count(), hi * dbu, far


# ---- wide-line space ----------------------------------------------------------

def overlap_along(piece, other):
    """Length (dbu) of `piece` projected onto the line of edge `other` and
    clipped to `other`'s extent: the run over which the two face each other."""
    dx, dy = other.dx(), other.dy()
    length = math.hypot(dx, dy)
    if length == 0:
        return 0.0
    ux, uy = dx / length, dy / length
    t = [((p.x - other.p1.x) * ux + (p.y - other.p1.y) * uy) for p in (piece.p1, piece.p2)]
    return max(0.0, min(max(t), length) - max(min(t), 0.0))


def wide_space(metal, wider, run, space, dbu):
    """Gaps of one metal layer closer than `space` beside a line wider than
    `wider`, over a run above `run` (all in um). Returns the violating edge
    pairs.

    wide  = the metal opened by half the width (shrunk, then grown back):
            the parts of lines wider than `wider` (exactly `wider` vanishes)
    gaps  = the metal's own space check (projection metrics, shielded, so a
            gap is measured only where nothing lies between), gaps closer
            than `space` with a facing run of at least run + 1 dbu
    kept  = the gaps one of whose sides runs along the outline of `wide`
            for more than `run` while facing the other side"""
    if metal.is_empty():
        return []
    half = int(round(wider / dbu / 2))
    d = int(round(space / dbu))
    runmin = int(round(run / dbu))
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return []
    outline = wide.edges()
    gaps = metal.space_check(d, False, db.Metrics.Projection, None, runmin + 1, None)
    gaps = gaps.interacting(wide)      # only a gap that touches a wide part can count
    kept = []
    for pair in gaps.each():
        for a, b in ((pair.first, pair.second), (pair.second, pair.first)):
            on_wide = db.Edges([a]) & outline
            if any(overlap_along(p, b) > runmin for p in on_wide.each()):
                kept.append(pair)
                break
    return kept


# ---- main ----------------------------------------------------------------------

def measure(gds, topname):
    numbers, known = kit_layers()
    layout, top = read_layout(gds, topname)
    dbu = layout.dbu
    r = regions(layout, top, numbers, known)

    figures = []
    count, worst, far = lu_b(r, dbu)
    for poly in far.each():
        b = poly.bbox()
        note(f"LU.b: N+ area part farther than {LU_B_UM:g} um from every tie at "
             f"({b.left * dbu:.3f}, {b.bottom * dbu:.3f}) to ({b.right * dbu:.3f}, {b.top * dbu:.3f}) um")
    figures.append(("lu_b_violations", str(count)))
    figures.append(("lu_b_max_um", "inf" if math.isinf(worst) else f"{worst:.3f}"))

    for figure, layers, wider, run, space in WIDE_RULES:
        total = 0
        for name in layers:
            kept = wide_space(r[name], wider, run, space, dbu)
            for pair in kept:
                b = pair.bbox()
                note(f"{figure}: {name} gap {pair.distance() * dbu:.3f} um (under {space:g} um) "
                     f"beside a line wider than {wider:g} um, at ({b.left * dbu:.3f}, "
                     f"{b.bottom * dbu:.3f}) to ({b.right * dbu:.3f}, {b.top * dbu:.3f}) um")
            total += len(kept)
        figures.append((figure, str(total)))
    return figures


def main(argv):
    if len(argv) > 3:
        note("usage: rules.py [GDS [TOPCELL]]")
        return 2
    gds = argv[1] if len(argv) > 1 else DEFAULT_GDS
    topname = argv[2] if len(argv) > 2 else None
    try:
        figures = measure(gds, topname)
    except Unmeasurable as exc:
        note(f"error: {exc}")
        return 2
    for name, value in figures:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
