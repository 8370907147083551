"""Tests of measure.stops on made-up run folders.

Each test lays out a `signoff sim` --out folder in tmp_path, OUT/spec/BENCH/RUN,
with a log, a deck and a record. The logs and decks are the project's own
made-up cases in tests/cases/stops/, written in the form of ngspice's batch
output: through.log ran through (with ngspice's warnings and notes, an
OSDI warning and a node named error_sense, none of them an error),
timestep.log stopped with "Timestep too small" at 0.474524 us, error.log
holds an "Error:" line; deck.sp has one transient to 2 us, deck_two_tran.sp
two. The records are written here (wrdata form).
"""

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError
from measure.stops import TEND_TOL_S, main, spice_number, tran_stop

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "stops"
T_STOP = 2e-6                                   # deck.sp's transient


def make_run(out, name, log="through.log", deck="deck.sp", t_end=T_STOP, bench="step_head"):
    """OUT/spec/BENCH/NAME with the given log and deck from the cases and a
    record ending at t_end (none when t_end is None); returns the folder."""
    run = Path(out) / "spec" / bench / name
    run.mkdir(parents=True)
    if log is not None:
        shutil.copy(CASES / log, run / "run.log")
    if deck is not None:
        shutil.copy(CASES / deck, run / "run.sp")
    if t_end is not None:
        t = np.linspace(0.0, t_end, 11)
        with open(run / "tran.txt", "w", encoding="ascii") as fh:
            fh.write(" time            p1\n")
            for x in t:
                fh.write(f" {x:.8e} {1.08:.8e}\n")
    return run


def run_main(capsys, *dirs):
    rc = main([str(d) for d in dirs])
    out, err = capsys.readouterr()
    return rc, out.splitlines(), err


def counts(lines):
    return {k: int(v) for k, _, v in (ln.split() for ln in lines[:2])}


def test_all_through(tmp_path, capsys):
    out = tmp_path / "sim"
    make_run(out, "slow_ciref_100f")
    make_run(out, "slow_ciref_103f")
    make_run(out, "slow_sample_1", bench="offset")
    rc, lines, err = run_main(capsys, out)
    assert rc == 0, err
    assert lines == ["stops = 0", "runs = 3"]


def test_known_answer(tmp_path, capsys):
    out = tmp_path / "sim"
    make_run(out, "slow_ciref_100f")
    # the log's instant (0.474524 us) is printed, not the record's end (0.47 us)
    stopped = make_run(out, "slow_ciref_103f", log="timestep.log", t_end=0.47e-6)
    errored = make_run(out, "slow_ciref_106f", log="error.log")
    make_run(out, "slow_ciref_109f")
    rc, lines, err = run_main(capsys, out)
    assert rc == 1 and err == ""
    assert counts(lines) == {"stops": 2, "runs": 4}
    assert len(lines) == 4
    assert lines[2].startswith(f"stopped {stopped} at 0.4745 us: log: doAnalyses: TRAN:  "
                               "Timestep too small")
    assert "tran.txt ends at 0.4700 us of 2.0000 us" in lines[2]
    assert lines[3] == (f"stopped {errored} at an unknown time: log: "
                        "Error: no such vector v(xdut.vcmo)")


def test_record_that_ends_early_without_log_error(tmp_path, capsys):
    out = tmp_path / "sim"
    late = make_run(out, "a", t_end=T_STOP - 2 * TEND_TOL_S)
    make_run(out, "b", t_end=T_STOP - 0.8 * TEND_TOL_S)         # within the tolerance
    rc, lines, err = run_main(capsys, out)
    assert rc == 1, err
    assert counts(lines) == {"stops": 1, "runs": 2}
    assert lines[2] == f"stopped {late} at 1.9990 us: tran.txt ends at 1.9990 us of 2.0000 us"


def test_missing_record_is_a_stop(tmp_path, capsys):
    out = tmp_path / "sim"
    gone = make_run(out, "a", t_end=None)
    rc, lines, err = run_main(capsys, out)
    assert rc == 1, err
    assert lines == ["stops = 1", "runs = 1", f"stopped {gone} at an unknown time: no tran.txt"]


def test_two_out_folders_add_up(tmp_path, capsys):
    a, b = tmp_path / "step", tmp_path / "offset"
    make_run(a, "slow_ciref_100f", log="timestep.log", t_end=0.474524e-6)
    make_run(a, "slow_ciref_103f")
    for n in range(1, 4):
        make_run(b, f"slow_sample_{n}", bench="offset")
    rc, lines, err = run_main(capsys, a, b)
    assert rc == 1, err
    assert counts(lines) == {"stops": 1, "runs": 5}


@pytest.mark.parametrize("spoil, text", [
    (lambda r: (r / "run.log").unlink(), "no run.log"),
    (lambda r: (r / "run.log").write_text("\n\n"), "empty log"),
    (lambda r: (r / "run.sp").unlink(), "no run.sp"),
    (lambda r: shutil.copy(CASES / "deck_two_tran.sp", r / "run.sp"), "2 tran lines"),
    (lambda r: (r / "run.sp").write_text("* no analysis\n.end\n"), "0 tran lines"),
    (lambda r: (r / "run.sp").write_text(".control\ntran 1n\n.endc\n"), "no stop time"),
    (lambda r: (r / "run.sp").write_text(".control\ntran 1n 2x3u\n.endc\n"), "not a SPICE"),
    (lambda r: (r / "tran.txt").write_text(" time p1\n 0 1.08\n 1.0e-6 l.08\n"), "not a number"),
    (lambda r: (r / "tran.txt").write_text(""), "empty file"),
])
def test_unreadable_run_fails(tmp_path, capsys, spoil, text):
    out = tmp_path / "sim"
    make_run(out, "a")
    spoil(make_run(out, "b"))
    rc, lines, err = run_main(capsys, out)
    assert rc == 2 and lines == []
    assert len(err.strip().splitlines()) == 1 and text in err


def test_unreadable_out_folder_fails(tmp_path, capsys):
    rc, lines, err = run_main(capsys, tmp_path / "nokit")
    assert rc == 2 and lines == [] and "no spec/ folder" in err
    (tmp_path / "sim" / "spec" / "step_head").mkdir(parents=True)
    rc, lines, err = run_main(capsys, tmp_path / "sim")
    assert rc == 2 and lines == [] and "no run folder" in err
    # one good folder does not hide a bad one
    make_run(tmp_path / "good", "a")
    rc, lines, err = run_main(capsys, tmp_path / "good", tmp_path / "nokit")
    assert rc == 2 and lines == []


@pytest.mark.parametrize("text, value", [("1n", 1e-9), ("2u", 2e-6), ("3.45u", 3.45e-6),
                                         ("18.06u", 18.06e-6), ("2us", 2e-6), ("2m", 2e-3),
                                         ("2meg", 2e6), ("2MEG", 2e6), ("5e-7", 5e-7),
                                         ("100f", 1e-13), (".5n", 0.5e-9)])
def test_spice_number(text, value):
    assert spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "u", "1..2n", "{tstop}", "1n2"])
def test_spice_number_garbled(text):
    with pytest.raises(MeasureError):
        spice_number(text)


def test_tran_stop_of_the_project_decks():
    # the short deck of the record and the offset deck, as written
    assert tran_stop(ROOT / "bench" / "step_head.sp") == pytest.approx(2e-6, rel=1e-12)
    assert tran_stop(ROOT / "bench" / "offset.sp") == pytest.approx(3.45e-6, rel=1e-12)


def test_command_line(tmp_path):
    out = tmp_path / "sim"
    make_run(out, "a", log="timestep.log", t_end=0.474524e-6)
    p = subprocess.run([sys.executable, "-m", "measure.stops", str(out)], cwd=ROOT,
                       capture_output=True, text=True, check=False)
    assert p.returncode == 1, p.stderr
    assert p.stdout.splitlines()[:2] == ["stops = 1", "runs = 1"]
