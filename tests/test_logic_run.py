"""bench/logic/run.py: the logic bench's runner and its log parser.

The parser's cases are known answers: a good end line, a missing one, a
repeated one, garbled counts, no checks, more failures than checks. The
sum is taken over two testbenches with unequal failure counts in both
orders, so that a maximum, a first or a last in place of the sum fails
here. The runner's cases compile and run small testbenches of
tests/cases/ with Icarus Verilog (iverilog and vvp must be on PATH): a
compile error, a run that exits non-zero after a good DONE line and a run
with no DONE line must fail, and a missing tool must make the script exit
non-zero with no figure.

The joined top plates' order (design review, finding G2): the RTL's bench
run on rtl/phasegen.sv as it is counts no failure, and on a copy with one
of the planted cases applied, tests/cases/logic_pj_not_p2.patch (the join
on P2's complement, high in P1), logic_pj_low_in_p3.patch (the join on P2
alone, low in P3) or logic_p3e_late.patch (P3E behind P3), counts
failures, and its log names the order checks that the case is aimed at
among its first FAIL lines.
"""

import importlib.util
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "bench" / "logic" / "run.py"
CASES = "tests/cases"

spec = importlib.util.spec_from_file_location("logic_run", SCRIPT)
run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run)

LOG = """VCD info: nothing
FAIL t=1250.00 ns: RSTI falls at rising edge 10 after the release
FAIL t=1250.01 ns: RSTI after a rising CLK edge
DONE checks=120 failures=3
"""


def need_icarus():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} not found: the logic runner's tests need Icarus Verilog")


# ---- the parser -------------------------------------------------------------

def test_parse_known_answer():
    assert run.parse_log(LOG) == (120, 3)


def test_parse_no_failures():
    assert run.parse_log("DONE checks=5 failures=0\n") == (5, 0)


def test_parse_missing_done_fails():
    with pytest.raises(run.BenchError, match="no DONE line"):
        run.parse_log(LOG.replace("DONE checks=120 failures=3\n", ""))


def test_parse_empty_log_fails():
    with pytest.raises(run.BenchError):
        run.parse_log("")


@pytest.mark.parametrize("line", [
    "DONE checks=120 failures=3x",
    "DONE checks=12o failures=3",
    "DONE checks=120 failures=",
    "DONE checks=120 failures=-3",
    "DONE checks=120",
    "DONE failures=3 checks=120",
    "DONE checks=120 failures=3.0",
    "DONE checks=1e2 failures=3",
    "DONE",
])
def test_parse_garbled_count_fails(line):
    with pytest.raises(run.BenchError, match="unreadable"):
        run.parse_log(LOG.replace("DONE checks=120 failures=3", line))


def test_parse_zero_checks_fails():
    with pytest.raises(run.BenchError, match="no check"):
        run.parse_log("DONE checks=0 failures=0\n")


def test_parse_two_done_lines_fail():
    with pytest.raises(run.BenchError, match="2 DONE lines"):
        run.parse_log(LOG + "DONE checks=120 failures=0\n")


def test_parse_more_failures_than_checks_fails():
    with pytest.raises(run.BenchError, match="more failures"):
        run.parse_log("DONE checks=3 failures=4\n")


def test_total_unequal_both_orders():
    a = run.parse_log("DONE checks=7 failures=2\n")
    b = run.parse_log("DONE checks=11 failures=5\n")
    assert run.total([a, b]) == (18, 7)
    assert run.total([b, a]) == (18, 7)


def test_total_of_nothing_fails():
    with pytest.raises(run.BenchError):
        run.total([])


# ---- the runner, with Icarus ------------------------------------------------

def tb(name):
    return (name, f"tb_{name}", [f"{CASES}/logic_{name}.sv"])


def test_run_all_sums_both_orders(tmp_path):
    need_icarus()
    assert run.run_all([tb("two_fails"), tb("five_fails")], tmp_path / "a", ROOT) == (18, 7)
    assert run.run_all([tb("five_fails"), tb("two_fails")], tmp_path / "b", ROOT) == (18, 7)


@pytest.mark.parametrize("case, why", [
    ("no_done", "no DONE line"),
    ("fatal", "vvp exited"),
    ("syntax_error", "iverilog exited"),
])
def test_run_all_fails(tmp_path, case, why):
    need_icarus()
    with pytest.raises(run.BenchError, match=why):
        run.run_all([tb("two_fails"), tb(case)], tmp_path, ROOT)


def test_missing_source_fails(tmp_path):
    need_icarus()
    with pytest.raises(run.BenchError, match="not found"):
        run.run_all([("gone", "tb_gone", [f"{CASES}/logic_gone.sv"])], tmp_path, ROOT)


def test_missing_tool_exits_nonzero(tmp_path):
    env = dict(os.environ, PATH=str(tmp_path), SIGNOFF_DIR=str(tmp_path / "out"))
    p = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                       env=env, cwd=ROOT)
    assert p.returncode != 0
    assert "not found" in p.stderr
    assert "failures" not in p.stdout


def test_script_prints_the_figures(tmp_path):
    need_icarus()
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    p = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                       env=env, cwd=ROOT)
    assert p.returncode == 0, p.stderr
    lines = p.stdout.splitlines()
    assert len(lines) == 2
    assert re.fullmatch(r"failures = [0-9]+", lines[0])
    assert re.fullmatch(r"checks = [1-9][0-9]*", lines[1])
    assert (tmp_path / "phasegen.log").is_file()
    assert (tmp_path / "phasegen_reset.log").is_file()


# ---- the joined top plates' order on the RTL's bench ------------------------

PHASEGEN_TB = ("phasegen", "tb_phasegen", ["bench/logic/tb_phasegen.sv", "rtl/phasegen.sv"])


def rtl_copy(tmp_path, patch=None):
    """The RTL's bench and rtl/phasegen.sv in a folder of their own, the
    planted case applied there when given; returns the folder."""
    root = tmp_path / "copy"
    for src in PHASEGEN_TB[2]:
        (root / src).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / src, root / src)
    if patch is not None:
        p = subprocess.run(["git", "apply", str(ROOT / CASES / patch)], cwd=root,
                           capture_output=True, text=True)
        assert p.returncode == 0, p.stderr
    return root


def test_join_order_holds_on_the_rtl(tmp_path):
    need_icarus()
    root = rtl_copy(tmp_path)
    checks, failures = run.run_all([PHASEGEN_TB], tmp_path / "work", root)
    assert checks > 0 and failures == 0


@pytest.mark.parametrize("patch, names", [
    ("logic_pj_not_p2.patch", ["PJ low whenever P1 is high"]),
    ("logic_pj_low_in_p3.patch", ["PJ high whenever P2 or P3 is high"]),
    ("logic_p3e_late.patch", ["P3E falls no later than P3", "P3E never high while P3 is low"]),
])
def test_join_order_cases_fail(tmp_path, patch, names):
    need_icarus()
    root = rtl_copy(tmp_path, patch)
    work = tmp_path / "work"
    checks, failures = run.run_all([PHASEGEN_TB], work, root)
    assert failures > 0
    log = (work / "phasegen.log").read_text()
    for name in names:
        assert f": {name}" in log, name
