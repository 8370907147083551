"""The stop count: which runs of a `signoff sim` ngspice stopped (design review E3).

    python3 -m measure.stops OUT_DIR [OUT_DIR ...]

Each OUT_DIR is the --out folder of a `signoff sim` run, which holds one
folder a run under spec/BENCH/ (spec/step_head/slow_ciref_103f,
spec/offset/slow_sample_7 ...), each with the deck that signoff wrote
(run.sp), ngspice's log (run.log) and the deck's transient record
(tran.txt). A run stopped when

  - its log has an ngspice error line: "Timestep too small", "simulation(s)
    aborted", "interrupted", a line that begins with "Error" or holds
    "error:", or "fatal" (ngspice goes on with the control section after
    a transient that it stopped, so the deck's own files are still
    written); or
  - its transient record is missing, or ends more than TEND_TOL_S before
    the stop time of the deck's one `tran` line.

It prints `stops = N` and `runs = M`, then one line for each stopped run:
its folder, the instant at which the transient stopped (from the log's
"time = ..." or the record's end) and the first error line. It exits 0
when no run stopped, 1 when any did, and 2, with a one-line message on
stderr and no count, when a folder cannot be read: no spec/ folder or no
run folder in it, a run with no log or an empty one, no deck, a deck with
no `tran` line or more than one, or a record that is garbled.
"""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from measure import MeasureError
from measure.post import TEND_TOL_S    # a record ending earlier than this before its stop time stopped
from measure.spicedata import read_table

LOG, DECK, RECORD = "run.log", "run.sp", "tran.txt"

_ERRORS = [re.compile(p, re.IGNORECASE) for p in (
    r"timestep too small",
    r"simulation\(s\) aborted",
    r"\binterrupted\b",
    r"^\s*error\b(?!\.)",
    r"\berror\s*:",
    r"\bfatal\b",
)]
_STOP_TIME = re.compile(r"timestep too small;\s*time\s*=\s*([-+0-9.eE]+)", re.IGNORECASE)
_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([a-z]*)$", re.IGNORECASE)
_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3,
          "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


def spice_number(text):
    """A SPICE number with its scale suffix (1n, 3.45u, 2meg); letters after
    the suffix are a unit and are ignored (2us). Raises on anything else."""
    m = _NUMBER.match(text.strip())
    if not m:
        raise MeasureError(f"not a SPICE number: {text!r}")
    value, tail = float(m.group(1)), m.group(2).lower()
    for suffix in ("meg", "mil"):
        if tail.startswith(suffix):
            return value * _SCALE[suffix]
    return value * _SCALE.get(tail[:1], 1.0)


def tran_stop(deck):
    """The stop time (s) of the deck's one transient: the second field of
    its `tran` (control section) or `.tran` line."""
    try:
        lines = Path(deck).read_text(encoding="utf-8").splitlines()
    except (OSError, UnicodeDecodeError) as exc:
        raise MeasureError(f"{deck}: cannot read: {exc}") from None
    trans = [ln.split() for ln in lines if ln.split()[:1] in (["tran"], [".tran"])]
    if len(trans) != 1:
        raise MeasureError(f"{deck}: {len(trans)} tran lines, one transient expected")
    f = trans[0]
    if len(f) < 3:
        raise MeasureError(f"{deck}: tran line {' '.join(f)!r} has no stop time")
    try:
        return spice_number(f[2])
    except MeasureError as exc:
        raise MeasureError(f"{deck}: tran line {' '.join(f)!r}: {exc}") from None


def error_lines(log):
    """ngspice's error lines in the log, in order. Raises on a missing,
    unreadable or empty log."""
    try:
        text = Path(log).read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as exc:
        raise MeasureError(f"{log}: cannot read: {exc}") from None
    if not text.strip():
        raise MeasureError(f"{log}: empty log")
    return [ln.strip() for ln in text.splitlines() if any(p.search(ln) for p in _ERRORS)]


@dataclass(frozen=True)
class Run:
    """One run folder's verdict: stopped, the instant (s) at which its
    transient stopped (None when neither the log nor the record gives it),
    and why."""
    folder: Path
    stopped: bool
    at_s: float | None
    why: str


def judge(folder):
    """The verdict on one run folder."""
    folder = Path(folder)
    log, deck, record = folder / LOG, folder / DECK, folder / RECORD
    if not log.is_file():
        raise MeasureError(f"{folder}: no {LOG}")
    errors = error_lines(log)
    if not deck.is_file():
        raise MeasureError(f"{folder}: no {DECK}")
    stop = tran_stop(deck)
    last = None
    if record.is_file():
        d = read_table(record, [])
        last = float(d[next(iter(d))][-1])          # the scale, time in s
    at = None
    for ln in errors:
        m = _STOP_TIME.search(ln)
        if m:
            at = float(m.group(1))
            break
    short = last is None or last < stop - TEND_TOL_S
    if at is None and last is not None and short:
        at = last
    if not errors and not short:
        return Run(folder, False, None, "")
    whys = []
    if errors:
        whys.append(f"log: {errors[0]}")
    if last is None:
        whys.append(f"no {RECORD}")
    elif short:
        whys.append(f"{RECORD} ends at {1e6 * last:.4f} us of {1e6 * stop:.4f} us")
    return Run(folder, True, at, "; ".join(whys))


def run_folders(out_dir):
    """The run folders spec/BENCH/RUN of one `signoff sim` --out folder, sorted."""
    spec = Path(out_dir) / "spec"
    if not spec.is_dir():
        raise MeasureError(f"{out_dir}: no spec/ folder (not a signoff sim --out folder?)")
    runs = sorted(r for b in spec.iterdir() if b.is_dir() for r in b.iterdir() if r.is_dir())
    if not runs:
        raise MeasureError(f"{spec}: no run folder spec/BENCH/RUN")
    return runs


def count(out_dirs):
    """The verdicts on every run folder of the given --out folders."""
    if not out_dirs:
        raise MeasureError("no folder given")
    return [judge(r) for d in out_dirs for r in run_folders(d)]


def report(runs):
    """The printed lines: the counts, then each stopped run."""
    stopped = [r for r in runs if r.stopped]
    lines = [f"stops = {len(stopped)}", f"runs = {len(runs)}"]
    for r in stopped:
        at = "at an unknown time" if r.at_s is None else f"at {1e6 * r.at_s:.4f} us"
        lines.append(f"stopped {r.folder} {at}: {r.why}")
    return lines


def main(argv=None):
    p = argparse.ArgumentParser(prog="python3 -m measure.stops",
                                description=__doc__.splitlines()[0])
    p.add_argument("out_dirs", nargs="+", metavar="OUT_DIR",
                   help="a signoff sim --out folder")
    args = p.parse_args(argv)
    try:
        runs = count(args.out_dirs)
    except MeasureError as exc:
        print(f"measure.stops: {exc}", file=sys.stderr)
        return 2
    for line in report(runs):
        print(line)
    return 1 if any(r.stopped for r in runs) else 0


if __name__ == "__main__":
    sys.exit(main())
