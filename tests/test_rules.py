"""layout/rules.py: the project's own measure of LU.b and the wide-line space rules.

Each case writes a small GDS with tests/gds_boxes.py (boxes typed with the
kit's GDS numbers: Activ 1/0, Cont 6/0, Metal1 8/0, Metal2 10/0, pSD 14/0,
Metal3 30/0, NWell 31/0, Metal4 50/0, Metal5 67/0, TopMetal2 134/0) and runs
the script on it through $PYTHON_EXE (the Python with KLayout's module). For
each rule there is a case just inside the limit and one just outside, so a
swapped rule, a swapped layer or a factor of 2 fails here; a missing,
garbled or mis-mapped layout must make the script fail.
"""

import json
import math
import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "rules.py"
BUILDER = ROOT / "tests" / "gds_boxes.py"
FIGURES = ["lu_b_violations", "lu_b_max_um", "m1_wide_space_violations",
           "m2_m5_wide_space_violations", "m1_m5_10um_space_violations",
           "tm2_wide_space_violations"]

ACTIV, CONT, M1, M2, PSD, M3, NWELL, M4, M5, TM2 = 1, 6, 8, 10, 14, 30, 31, 50, 67, 134


def python_exe():
    exe = os.environ.get("PYTHON_EXE")
    if not exe:
        pytest.fail("PYTHON_EXE is not set: the rules script needs KLayout's Python")
    return exe


def gds(tmp_path, boxes, top="t", name="case.gds"):
    out = tmp_path / name
    subprocess.run([python_exe(), str(BUILDER), str(out), top], input=json.dumps(boxes),
                   text=True, check=True, capture_output=True)
    return out


def run(path, *args, env=None):
    return subprocess.run([python_exe(), str(SCRIPT), str(path), *args], text=True,
                          capture_output=True, cwd=ROOT, env=env, timeout=300)


def figures(path, *args):
    proc = run(path, *args)
    assert proc.returncode == 0, proc.stderr
    out = {}
    for line in proc.stdout.splitlines():
        name, value = (s.strip() for s in line.split("="))
        out[name] = float(value)
    assert list(out) == FIGURES, proc.stdout
    return out


def box(layer, x1, y1, x2, y2):
    return [layer, 0, x1, y1, x2, y2]


# ---- LU.b ------------------------------------------------------------------

def nplus(x, y, w=2.0, h=2.0):
    """An nmos diffusion: Activ with no pSD, outside NWell."""
    return [box(ACTIV, x, y, x + w, y + h)]


def tie(x, y, w=1.0, h=1.0, contact=True):
    """A substrate tie: Activ under pSD, outside NWell, with one contact."""
    out = [box(ACTIV, x, y, x + w, y + h), box(PSD, x - 0.2, y - 0.2, x + w + 0.2, y + h + 0.2)]
    if contact:
        out.append(box(CONT, x + 0.42, y + 0.42, x + 0.58, y + 0.58))
    return out


@pytest.mark.parametrize("gap, far", [(19.9, 0), (20.1, 1)])
def test_lu_b_along_an_axis(tmp_path, gap, far):
    # N+ area at x 0..2; a tie taller than it starts at x = gap, so the N+
    # area's far edge lies exactly `gap` from the tie
    f = figures(gds(tmp_path, nplus(0, 0) + tie(gap, -0.5, h=3.0)))
    assert f["lu_b_violations"] == far
    assert f["lu_b_max_um"] == pytest.approx(gap, abs=0.003)


@pytest.mark.parametrize("d, far", [(19.9, 0), (20.5, 1)])
def test_lu_b_diagonal_is_euclidean(tmp_path, d, far):
    # the N+ area's far corner (-2, -2) lies d/sqrt(2) off the tie's corner
    # in x and in y: a square or Manhattan measure misjudges both cases
    s = d / math.sqrt(2) - 2.0
    f = figures(gds(tmp_path, nplus(-2, -2) + tie(s, s)))
    assert f["lu_b_violations"] == far
    assert f["lu_b_max_um"] == pytest.approx(d, abs=0.003)


def test_lu_b_every_part_counts(tmp_path):
    # a long N+ area starts 1 um from the tie and ends 25 um from it: the part
    # beyond 20 um is a violation even though the area touches the reach
    f = figures(gds(tmp_path, nplus(0, 0, w=24.0) + tie(-2.0, -0.5, h=3.0)))
    assert f["lu_b_violations"] == 1
    assert f["lu_b_max_um"] == pytest.approx(25.0, abs=0.003)


@pytest.mark.parametrize("order", ["near_first", "far_first"])
def test_lu_b_worst_of_two_areas(tmp_path, order):
    near, far = nplus(-7, 0), nplus(-27, 10)   # about 7 um and 29 um from the tie
    boxes = (near + far if order == "near_first" else far + near) + tie(0, 0.5)
    f = figures(gds(tmp_path, boxes))
    assert f["lu_b_violations"] == 1
    assert f["lu_b_max_um"] == pytest.approx(math.hypot(27, 10.5), abs=0.003)   # (-27, 12) to (0, 1.5)


def test_lu_b_what_is_not_n_plus_or_not_a_tie(tmp_path):
    boxes = (nplus(0, 0)                                     # about 14 um from the tie
             + tie(14, 0.5)
             # an ntap: N+ Activ inside NWell, 35 um off, is not an N+ area outside a well
             + [box(ACTIV, 50, 0, 52, 2), box(NWELL, 49, -1, 53, 3)]
             # a pmos p+ area inside NWell right beside a far N+ area is no tie
             + nplus(100, 0) + [box(ACTIV, 103, 0, 104, 1), box(PSD, 102.8, -0.2, 104.2, 1.2),
                                box(CONT, 103.4, 0.4, 103.56, 0.56), box(NWELL, 102.5, -1, 105, 2)]
             # an uncontacted p+ area outside a well beside another far N+ area is no tie
             + nplus(200, 0) + tie(203, 0.5, contact=False))
    f = figures(gds(tmp_path, boxes))
    assert f["lu_b_violations"] == 2
    # worst: the far corner (202, 0) of the N+ area at 200..202 to the
    # corner (15, 0.5) of the only tie
    assert f["lu_b_max_um"] == pytest.approx(math.hypot(202 - 15, 0.5), abs=0.003)


def test_lu_b_no_tie_at_all(tmp_path):
    # two N+ areas and no contacted tie: both out of reach, no finite
    # distance (printed as inf, which no row can take for a number)
    f = figures(gds(tmp_path, nplus(0, 0) + nplus(10, 0) + tie(5, 0.5, contact=False)))
    assert f["lu_b_violations"] == 2
    assert math.isinf(f["lu_b_max_um"])


def test_lu_b_part_outside_a_well(tmp_path):
    # an Activ area at x 30..50, under NWell from x = 40: only x 30..40 is N+
    # area outside a well, whose far edge lies 31 um from the tie at x 8..9
    # (the covered half would reach 41 um)
    boxes = [box(ACTIV, 30, 0, 50, 2), box(NWELL, 40, -1, 60, 3)] + tie(8.0, -0.5, h=3.0)
    f = figures(gds(tmp_path, boxes))
    assert f["lu_b_violations"] == 1
    assert f["lu_b_max_um"] == pytest.approx(31.0, abs=0.003)


def test_lu_b_inside_a_subcell(tmp_path):
    # the N+ area sits in a cell placed 21 um off: flattening must move it
    boxes = {"boxes": tie(0, -0.5, h=3.0), "cells": {"nmos": {"boxes": nplus(0, 0), "at": [[21.0, 0]]}}}
    f = figures(gds(tmp_path, boxes))
    assert f["lu_b_violations"] == 1
    assert f["lu_b_max_um"] == pytest.approx(22.0, abs=0.003)


# ---- wide-line space --------------------------------------------------------

def pair(layer, width, gap, length=2.0, offset=0.0, width2=None):
    """Two horizontal lines `gap` apart; the second is shifted by `offset`
    along x, so that they face each other over length - offset."""
    w2 = width if width2 is None else width2
    return [box(layer, 0, 0, length, width),
            box(layer, offset, width + gap, offset + length, width + gap + w2)]


def only(f, name, n):
    """`name` counts n and every other space figure counts 0."""
    for k in FIGURES[2:]:
        assert f[k] == (n if k == name else 0), (k, f)


@pytest.mark.parametrize("gap, n", [(0.23, 0), (0.21, 1)])
def test_metal1_wide(tmp_path, gap, n):
    only(figures(gds(tmp_path, pair(M1, 0.5, gap))), "m1_wide_space_violations", n)


@pytest.mark.parametrize("width, n", [(0.30, 0), (0.31, 1)])
def test_metal1_wide_means_wider_than_0_3(tmp_path, width, n):
    # 0.20 um apart (the plain Metal1 space is 0.18 um): only a line wider
    # than 0.3 um asks for 0.22 um
    only(figures(gds(tmp_path, pair(M1, width, 0.20))), "m1_wide_space_violations", n)


def test_metal1_wide_beside_narrow(tmp_path):
    # one wide line is enough: a 0.2 um line 0.21 um from a 0.5 um line
    only(figures(gds(tmp_path, pair(M1, 0.5, 0.21, width2=0.2))), "m1_wide_space_violations", 1)


@pytest.mark.parametrize("run, n", [(1.0, 0), (1.1, 1)])
def test_metal1_run_above_1um(tmp_path, run, n):
    # lines 5 um long shifted so that they face each other over `run`
    f = figures(gds(tmp_path, pair(M1, 0.5, 0.20, length=5.0, offset=5.0 - run)))
    only(f, "m1_wide_space_violations", n)


@pytest.mark.parametrize("wide_len, n", [(0.9, 0), (1.2, 1)])
def test_metal1_run_is_that_of_the_wide_part(tmp_path, wide_len, n):
    # a 0.2 um line 10 um long, 0.5 um wide over its first `wide_len` only,
    # faces a 0.2 um line 0.2 um away along all of its straight side
    boxes = [box(M1, 0, 0, 10, 0.2), box(M1, 0, 0.2, wide_len, 0.5), box(M1, -1, -0.4, 11, -0.2)]
    only(figures(gds(tmp_path, boxes)), "m1_wide_space_violations", n)


def test_metal1_notch_of_one_shape(tmp_path):
    # a U of two 0.5 um arms 0.2 um apart over 2.5 um: the notch is a space too
    boxes = [box(M1, 0, 0, 0.5, 3), box(M1, 0.7, 0, 1.2, 3), box(M1, 0, 0, 1.2, 0.5)]
    only(figures(gds(tmp_path, boxes)), "m1_wide_space_violations", 1)


@pytest.mark.parametrize("layer", [M2, M3, M4, M5])
@pytest.mark.parametrize("gap, n", [(0.25, 0), (0.23, 1)])
def test_metal2_to_5_wide(tmp_path, layer, gap, n):
    # 0.23 um passes on Metal1 and fails on Metal2..5: a swapped rule shows
    only(figures(gds(tmp_path, pair(layer, 0.5, gap))), "m2_m5_wide_space_violations", n)


def test_metal1_at_0_23_passes(tmp_path):
    only(figures(gds(tmp_path, pair(M1, 0.5, 0.23))), "m1_wide_space_violations", 0)


@pytest.mark.parametrize("width, n", [(0.39, 0), (0.40, 1)])
def test_metal3_wide_means_wider_than_0_39(tmp_path, width, n):
    only(figures(gds(tmp_path, pair(M3, width, 0.22))), "m2_m5_wide_space_violations", n)


@pytest.mark.parametrize("layer", [M1, M2, M5])
@pytest.mark.parametrize("gap, n", [(0.61, 0), (0.59, 1)])
def test_10um_rule(tmp_path, layer, gap, n):
    # 12 um wide lines over a 12 um run
    only(figures(gds(tmp_path, pair(layer, 12.0, gap, length=12.0))),
         "m1_m5_10um_space_violations", n)


@pytest.mark.parametrize("width, run, n", [(10.0, 12.0, 0), (12.0, 10.0, 0), (10.5, 10.5, 1)])
def test_10um_rule_needs_width_and_run(tmp_path, width, run, n):
    f = figures(gds(tmp_path, pair(M4, width, 0.5, length=12.0, offset=12.0 - run)))
    only(f, "m1_m5_10um_space_violations", n)


@pytest.mark.parametrize("gap, n", [(5.1, 0), (4.9, 1)])
def test_topmetal2_wide(tmp_path, gap, n):
    only(figures(gds(tmp_path, pair(TM2, 6.0, gap, length=60.0))), "tm2_wide_space_violations", n)


@pytest.mark.parametrize("width, run", [(5.0, 60.0), (6.0, 50.0)])
def test_topmetal2_needs_width_and_run(tmp_path, width, run):
    f = figures(gds(tmp_path, pair(TM2, width, 4.0, length=60.0, offset=60.0 - run)))
    only(f, "tm2_wide_space_violations", 0)


def test_counts_add_over_layers_and_cells(tmp_path):
    # one Metal1 and two Metal3 gaps, one of them in a placed cell
    boxes = {"boxes": pair(M1, 0.5, 0.21) + [[b[0], 0, b[2] + 20, b[3], b[4] + 20, b[5]]
                                               for b in pair(M3, 0.5, 0.23)],
             "cells": {"c": {"boxes": pair(M3, 0.5, 0.23), "at": [[50, 0]]}}}
    f = figures(gds(tmp_path, boxes))
    assert f["m1_wide_space_violations"] == 1
    assert f["m2_m5_wide_space_violations"] == 2
    assert f["lu_b_violations"] == 0 and f["lu_b_max_um"] == 0


# ---- what must fail --------------------------------------------------------

def assert_fails(proc, words):
    assert proc.returncode != 0
    assert "=" not in proc.stdout, proc.stdout
    assert words in proc.stderr, proc.stderr


def test_missing_file(tmp_path):
    assert_fails(run(tmp_path / "none.gds"), "no layout file")


def test_garbled_file(tmp_path):
    bad = tmp_path / "bad.gds"
    bad.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
    assert_fails(run(bad), "cannot read")


def test_text_file(tmp_path):
    bad = tmp_path / "bad.gds"
    bad.write_text("not a layout\n")
    assert_fails(run(bad), "cannot read")


def test_empty_file(tmp_path):
    bad = tmp_path / "empty.gds"
    bad.write_bytes(b"")
    assert_fails(run(bad), "cannot read")


def test_truncated_file(tmp_path):
    good = gds(tmp_path, pair(M1, 0.5, 0.21) + pair(M3, 0.5, 0.23), name="good.gds")
    bad = tmp_path / "bad.gds"
    data = good.read_bytes()
    bad.write_bytes(data[:len(data) // 2])
    assert_fails(run(bad), "cannot read")


def test_missing_top_cell(tmp_path):
    assert_fails(run(gds(tmp_path, pair(M1, 0.5, 0.3)), "share"), "no cell share")


def test_layer_not_in_the_kit(tmp_path):
    assert_fails(run(gds(tmp_path, pair(M1, 0.5, 0.3) + [[999, 0, 0, 0, 1, 1]])),
                 "not in the kit's layer table")


def test_nothing_to_measure(tmp_path):
    # a prBoundary alone (189/0, a kit layer): no Activ and no metal
    assert_fails(run(gds(tmp_path, [[189, 0, 0, 0, 10, 10]])), "no shape on")


def test_no_kit(tmp_path):
    env = dict(os.environ, PDK_ROOT=str(tmp_path / "nokit"))
    assert_fails(run(gds(tmp_path, pair(M1, 0.5, 0.3)), env=env), "layer table")
