"""The schematic configuration's share netlist (design review D4).

cells/share_loaded.spice is made by cells/gen_share_loaded.py from
cells/share.spice (which serves LVS) and a typed table of estimated loads.
These tests hold that the committed file is what the generator makes now and
that the two netlists differ only in those loads.
"""
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def load_gen():
    spec = importlib.util.spec_from_file_location("gen_share_loaded", ROOT / "cells" / "gen_share_loaded.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


gen = load_gen()


def test_committed_file_is_the_generators_output():
    assert (ROOT / "cells" / "share_loaded.spice").read_text() == gen.loaded((ROOT / "cells" / "share.spice").read_text())


def test_the_two_netlists_differ_only_in_the_loads():
    lvs = (ROOT / "cells" / "share.spice").read_text().splitlines()
    sim = (ROOT / "cells" / "share_loaded.spice").read_text().splitlines()
    assert sim[:len(gen.HEADER)] == gen.HEADER
    rest, extra, i = sim[len(gen.HEADER):], [], 0
    kept = []
    while i < len(rest):
        if rest[i].startswith(gen.LOAD_MARK):
            extra.append(rest[i + 1])
            i += 2
        else:
            kept.append(rest[i])
            i += 1
    assert kept == lvs
    want = sorted(f"{inst} {node} VSS cparasitic c={cap}" for _, inst, node, cap, _ in gen.LOADS)
    assert sorted(extra) == want


def test_loads_land_in_their_own_subcircuit():
    text = "\n".join([
        ".subckt a P Q", "R1 P Q 1k", ".ends a",
        ".subckt b P", "R2 P 0 1k", ".ends b", ""])
    old = gen.LOADS
    try:
        gen.LOADS = [("b", "XW", "P", "1f", "why"), ("a", "XV", "Q", "2f", "why")]
        out = gen.loaded(text).splitlines()[len(gen.HEADER):]
    finally:
        gen.LOADS = old
    assert out.index("XV Q VSS cparasitic c=2f") == out.index(".ends a") - 1
    assert out.index("XW P VSS cparasitic c=1f") == out.index(".ends b") - 1


@pytest.mark.parametrize("table,text", [
    ([("nosuch", "XW", "P", "1f", "why")], ".subckt a P\nR1 P 0 1k\n.ends a\n"),
    ([("a", "XW", "Z", "1f", "why")], ".subckt a P\nR1 P 0 1k\n.ends a\n"),
    ([("a", "XW", "P", "1f", "why")], ".subckt a P\nR1 P 0 1k\n"),
    ([("a", "XW", "P", "1f", "why")], ".ends a\n"),
])
def test_a_missing_subcircuit_or_net_or_a_garbled_netlist_fails(table, text):
    old = gen.LOADS
    try:
        gen.LOADS = table
        with pytest.raises(ValueError):
            gen.loaded(text)
    finally:
        gen.LOADS = old
