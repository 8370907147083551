"""The held-phase benches' copy of the top (design review C6).

bench/held.sp repeats the six block instances of cells/baudrel.spice with
probe nets spliced in, for the ota_ac and noise benches. This test reads
both files and compares the instances block by block, net by net: each net
of the top maps to the bench's net of the same name (ports of the top to the
bench's pins, VSS to ground), and the only differences allowed are the
probe nets named in PROBES. A change to the top that does not reach
held.sp fails here.
"""

from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# top port -> the bench's net (held.sp drives the pins by these names)
PORTS = {"vdd": "vdd", "vss": "0", "clk": "clk", "rst_n": "rst_n", "iref": "iref",
         "inp": "inp", "inn": "inn", "ioutp": "ioutp", "ioutn": "ioutn"}
# the probe nets of held.sp: (block, top net) -> bench net
PROBES = {("ota", "xp"): "xpo",          # 0 V noise source VNS in series with XP
          ("ota", "outp"): "oap",        # Middlebrook injection at each OTA output
          ("ota", "outn"): "oan"}


def logical_lines(text):
    """SPICE lines with '+' continuations joined, comments and blank lines
    dropped, '$' end-of-line comments cut, lower case."""
    out = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not out:
                raise ValueError(f"continuation with no line before it: {raw!r}")
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line.strip())
    return [line.lower() for line in out]


def top_instances(text, top="baudrel"):
    """{block: [nets]} of the subcircuit `top`, and its port names."""
    lines = logical_lines(text)
    starts = [i for i, l in enumerate(lines) if l.split()[:2] == [".subckt", top]]
    if len(starts) != 1:
        raise ValueError(f"{len(starts)} definitions of .subckt {top}")
    i = starts[0]
    ports = lines[i].split()[2:]
    inst = {}
    for line in lines[i + 1:]:
        if line.startswith(".ends"):
            return inst, ports
        f = line.split()
        if f[0].startswith("x"):
            _add(inst, f)
    raise ValueError(f".subckt {top} has no .ends")


def bench_instances(text, blocks):
    """{block: [nets]} of the bench's instances of the given blocks."""
    inst = {}
    for line in logical_lines(text):
        f = line.split()
        if f[0].startswith("x") and f[-1] in blocks:
            _add(inst, f)
    return inst


def _add(inst, fields):
    block = fields[-1]
    if block in inst:
        raise ValueError(f"two instances of {block}")
    inst[block] = fields[1:-1]


def differences(top_text, bench_text):
    """Every difference between the top's instances and the bench's, as
    lines of text; empty when the bench connects the blocks as the top does
    but for the probe nets."""
    top, ports = top_instances(top_text)
    unknown = [p for p in ports if p not in PORTS]
    if unknown:
        return [f"top port {p} has no bench net in PORTS" for p in unknown]
    bench = bench_instances(bench_text, set(top))
    out = [f"block {b}: in the top, not in the bench" for b in top if b not in bench]
    for block, nets in top.items():
        if block not in bench:
            continue
        got = bench[block]
        if len(got) != len(nets):
            out.append(f"block {block}: {len(nets)} nets in the top, {len(got)} in the bench")
            continue
        for pos, (n_top, n_bench) in enumerate(zip(nets, got)):
            want = PROBES.get((block, n_top), PORTS.get(n_top, n_top))
            if n_bench != want:
                out.append(f"block {block}, pin {pos + 1}: top net {n_top} should be "
                           f"{want} in the bench, is {n_bench}")
    used = {(b, n) for b, nets in top.items() for n in nets}
    out += [f"probe {p} names no net of the top" for p in PROBES if p not in used]
    return out


def test_held_connects_the_blocks_as_the_top():
    top = (ROOT / "cells" / "baudrel.spice").read_text()
    held = (ROOT / "bench" / "held.sp").read_text()
    assert differences(top, held) == []


TOP = """* a small top
.subckt baudrel VDD VSS CLK RST_N IREF INP INN IOUTP IOUTN
XB VDD VSS IREF VB bias
XO VDD VSS XP XN OUTP OUTN VB
+ ota
XG VDD VSS OUTP OUTN IOUTP IOUTN gm $ transconductor
.ends baudrel
"""
HELD = """* its held copy
XB vdd 0 iref vb bias
XO vdd 0 xpo xn oap oan vb ota
XG vdd 0 outp outn ioutp ioutn gm
"""


def test_small_copy_matches():
    assert differences(TOP, HELD) == []


@pytest.mark.parametrize("spoil, text", [
    (lambda h: h.replace("xpo xn", "xn xpo"), "pin 3"),                 # swapped nets
    (lambda h: h.replace("outp outn ioutp", "outp outp ioutp"), "pin 4"),
    (lambda h: h.replace("XG vdd 0 outp outn ioutp ioutn gm\n", ""), "block gm"),
    (lambda h: h.replace("iref vb bias", "iref vb vx bias"), "5 in the bench"),
    (lambda h: h.replace("xpo", "xp"), "should be xpo"),               # probe dropped
])
def test_spoiled_copy_is_found(spoil, text):
    diffs = differences(TOP, spoil(HELD))
    assert any(text in d for d in diffs), diffs


def test_top_change_not_in_the_bench_is_found():
    top = TOP.replace("XO VDD VSS XP XN OUTP OUTN VB", "XO VDD VSS XP XN OUTP OUTN VBX")
    assert any("vbx" in d for d in differences(top, HELD))


def test_garbled_top_fails():
    with pytest.raises(ValueError):
        differences(TOP.replace(".ends baudrel", ""), HELD)
    with pytest.raises(ValueError):
        differences(TOP.replace("baudrel", "other"), HELD)
    with pytest.raises(ValueError):
        differences("+ stray continuation\n" + TOP, HELD)
