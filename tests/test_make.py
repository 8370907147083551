"""Tests of the Makefile's layout step: in a copy of the tracked files
alone (a fresh clone has no build/), `make -n` of each target that
simulates or checks the drawn share lists the drawing of its GDS
(layout/share.py) before its first use; once a GDS newer than its sources
exists it is not drawn again, and a source made newer draws it again. Only
`make -n` runs (it prints the commands and runs none), so no KLayout is
needed: the GDS of the second case is a file of our own, made newer than
the sources by its time stamp. Needs git and make: without them these
tests fail."""

import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
GDS = Path("build/gds/share.gds")
DRAW = "layout/share.py"          # the GDS recipe's command line names the script


@pytest.fixture
def copy(tmp_path):
    """The tracked files of the worktree in a folder of their own."""
    out = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True,
                         text=True, check=True).stdout
    names = [n for n in out.split("\0") if n]
    assert "Makefile" in names and DRAW in names
    dst = tmp_path / "clone"
    for n in names:
        if not (ROOT / n).is_file():        # a tracked file deleted in the worktree
            continue
        (dst / n).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / n, dst / n)
    assert not (dst / "build").exists()
    return dst


def make_n(folder, *args):
    out = subprocess.run(["make", "-n", *args], cwd=folder, capture_output=True, text=True)
    assert out.returncode == 0, out.stdout + out.stderr
    return out.stdout.splitlines()


def draws(lines):
    return [i for i, ln in enumerate(lines) if DRAW in ln]


def fake_gds(folder, ahead_s=60.0):
    """A GDS of our own, its time stamp ahead_s after the newest tracked file."""
    newest = max(p.stat().st_mtime for p in folder.rglob("*") if p.is_file())
    gds = folder / GDS
    gds.parent.mkdir(parents=True, exist_ok=True)
    gds.write_bytes(b"not a GDS: a stand-in for the make test\n")
    os.utime(gds, (newest + ahead_s, newest + ahead_s))
    return gds


@pytest.mark.parametrize("target, first_use", [
    (["ugf"], "signoff sim signoff/baudrel.toml ugf"),
    (["sim", "B=gm"], "signoff sim signoff/baudrel.toml gm"),
    (["signoff"], "signoff run"),
    (["test"], "signoff run"),
    (["layout"], None),
    (["model-step"], "signoff sim signoff/baudrel.toml model "),
])
def test_fresh_copy_draws_the_gds_first(copy, target, first_use):
    lines = make_n(copy, *target)
    d = draws(lines)
    assert len(d) == 1, "\n".join(lines)
    if first_use is not None:
        use = [i for i, ln in enumerate(lines) if first_use in ln]
        assert use and d[0] < use[0], "\n".join(lines)


def test_gds_newer_than_its_sources_is_not_drawn_again(copy):
    fake_gds(copy)
    lines = make_n(copy, "ugf")
    assert not draws(lines), "\n".join(lines)
    assert any("signoff sim signoff/baudrel.toml ugf" in ln for ln in lines)
    assert not draws(make_n(copy, "layout"))


@pytest.mark.parametrize("source", ["layout/share.py", "cells/share.spice"])
def test_a_newer_source_draws_it_again(copy, source):
    gds = fake_gds(copy)
    t = gds.stat().st_mtime + 60.0
    os.utime(copy / source, (t, t))
    assert len(draws(make_n(copy, "ugf"))) == 1
    # and an older source does not: the GDS newer again
    os.utime(gds, (t + 60.0, t + 60.0))
    assert not draws(make_n(copy, "ugf"))
