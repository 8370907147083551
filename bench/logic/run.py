"""The logic bench: Icarus Verilog runs of the RTL's self-checking bench, its
reset test and the self-checking bench of the real-number model around
the RTL (bench/logic/tb_model.sv), summed into one figure.

    python3 bench/logic/run.py

from the project's root. Each testbench in TESTBENCHES is compiled with
iverilog -g2012 and run with vvp; its last line on stdout must be

    DONE checks=C failures=F

with C > 0 and F <= C. The script prints, as "name = number",

    failures = the sum of F over the testbenches
    checks = the sum of C

on stdout, and on stderr each testbench's line and its first FAIL lines.
It works in $SIGNOFF_DIR when that is set, else in build/logic/, and
leaves there each testbench's compiled image, compile log and run log
(stdout and stderr apart).

It exits 1, printing no figure, when iverilog or vvp is missing, a source
is missing, a compile fails, a run exits non-zero, or a run's stdout has
no DONE line, more than one, or one that does not read as above (its
counts not plain decimal numbers, no checks, more failures than checks):
a bench that can't run is never a pass.
"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]

# One testbench a line: (name, top module, sources from the project root).
# The testbench comes first so that its `timescale reaches the RTL, which
# has none (the RTL has no delays).
TESTBENCHES = [
    ("phasegen", "tb_phasegen", ["bench/logic/tb_phasegen.sv", "rtl/phasegen.sv"]),
    ("phasegen_reset", "tb_phasegen_reset", ["bench/logic/tb_phasegen_reset.sv", "rtl/phasegen.sv"]),
    ("model", "tb_model", ["bench/logic/tb_model.sv", "model/baudrel.sv", "rtl/phasegen.sv"]),
]

IVERILOG_FLAGS = ["-g2012", "-Wall", "-Wno-timescale"]

DONE_RE = re.compile(r"^DONE checks=([0-9]+) failures=([0-9]+)$")
FAIL_LINES_SHOWN = 10


class BenchError(Exception):
    """A testbench that could not be compiled, run or read."""


def parse_log(text, name="testbench"):
    """(checks, failures) from a testbench's stdout; BenchError when its
    DONE line is missing, repeated or garbled, or counts no check."""
    done = [line.rstrip("\r") for line in text.splitlines() if line.lstrip().startswith("DONE")]
    if not done:
        raise BenchError(f"{name}: no DONE line: the simulation did not reach its end")
    if len(done) > 1:
        raise BenchError(f"{name}: {len(done)} DONE lines, one expected")
    m = DONE_RE.match(done[0])
    if not m:
        raise BenchError(f"{name}: unreadable end line {done[0]!r}")
    checks, failures = int(m.group(1)), int(m.group(2))
    if checks == 0:
        raise BenchError(f"{name}: no check ran (checks=0)")
    if failures > checks:
        raise BenchError(f"{name}: more failures ({failures}) than checks ({checks})")
    return checks, failures


def total(results):
    """(checks, failures) summed over [(checks, failures), ...]."""
    if not results:
        raise BenchError("no testbench ran")
    return sum(c for c, _ in results), sum(f for _, f in results)


def tools():
    found = {t: shutil.which(t) for t in ("iverilog", "vvp")}
    missing = [t for t, p in found.items() if p is None]
    if missing:
        raise BenchError(f"{', '.join(missing)} not found on PATH (Icarus Verilog is needed)")
    return found["iverilog"], found["vvp"]


def run_testbench(name, top, sources, work, root=ROOT):
    """Compile and run one testbench in work; (checks, failures)."""
    iverilog, vvp = tools()
    paths = [Path(root) / s for s in sources]
    for p in paths:
        if not p.is_file():
            raise BenchError(f"{name}: source {p} not found")
    image = work / f"{name}.vvp"
    comp = subprocess.run([iverilog, *IVERILOG_FLAGS, "-s", top, "-o", str(image),
                           *map(str, paths)], capture_output=True, text=True)
    (work / f"{name}.compile.log").write_text(comp.stdout + comp.stderr)
    if comp.returncode != 0:
        raise BenchError(f"{name}: iverilog exited {comp.returncode}:\n{comp.stderr.strip()}")
    sim = subprocess.run([vvp, "-n", str(image)], capture_output=True, text=True, cwd=work)
    (work / f"{name}.log").write_text(sim.stdout)
    (work / f"{name}.stderr.log").write_text(sim.stderr)
    if sim.returncode != 0:
        raise BenchError(f"{name}: vvp exited {sim.returncode}:\n{sim.stderr.strip()}")
    checks, failures = parse_log(sim.stdout, name)
    shown = [line for line in sim.stdout.splitlines() if line.startswith("FAIL")]
    print(f"logic: {name}: checks {checks}, failures {failures}", file=sys.stderr)
    for line in shown[:FAIL_LINES_SHOWN]:
        print(f"logic: {name}: {line}", file=sys.stderr)
    return checks, failures


def run_all(testbenches, work, root=ROOT):
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    return total([run_testbench(n, t, s, work, root) for n, t, s in testbenches])


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    try:
        checks, failures = run_all(TESTBENCHES, work)
    except (BenchError, OSError) as e:
        print(f"logic: {e}", file=sys.stderr)
        return 1
    print(f"failures = {failures}")
    print(f"checks = {checks}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
