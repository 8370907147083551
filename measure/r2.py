"""R2: the systematic offset over the input common-mode range (design review R2).

    python3 -m measure.r2 SPEC_DIR

SPEC_DIR is the offset bench's folder of a `signoff sim` run swept over the
input common mode without mismatch,

    signoff sim signoff/baudrel.toml offset --corner tt,slow --at vicm=0.45,0.75 --samples 0

whose run folders are named CORNER_vicm_V (tt_vicm_0.45 ...), each with the
figures of measure.post offset in its post.log. For each corner this prints
vos_mv at both ends of the range, dvos_mv = vos_mv(0.75 V) - vos_mv(0.45 V)
and r2_met = 1 when |dvos_mv| <= 1 mV (the review's bar), else 0, each name
suffixed with the corner. A missing run folder, post.log or vos_mv line, a
garbled number, a corner that lacks one of the two ends, or no run at all
ends the run with a one-line message on stderr and a non-zero exit.
"""

import argparse
import re
import sys
from pathlib import Path

from measure import MeasureError
from measure.spicedata import read_figures

VICM_ENDS = ("0.45", "0.75")            # the input common mode's range, V
R2_BAR_MV = 1.0                         # design review R2
_RUN = re.compile(r"^(?P<corner>.+)_vicm_(?P<vicm>[0-9.]+)$")


def offsets(spec_dir):
    """{corner: {vicm: vos_mv}} from the run folders under spec_dir."""
    spec_dir = Path(spec_dir)
    if not spec_dir.is_dir():
        raise MeasureError(f"{spec_dir}: no such folder")
    found = {}
    for run in sorted(p for p in spec_dir.iterdir() if p.is_dir()):
        m = _RUN.match(run.name)
        if not m:
            raise MeasureError(f"{run}: not a run folder CORNER_vicm_V")
        log = run / "post.log"
        try:
            text = log.read_text(encoding="ascii")
        except (OSError, UnicodeDecodeError) as exc:
            raise MeasureError(f"{log}: cannot read: {exc}") from None
        figs = read_figures(text)
        if "vos_mv" not in figs:
            raise MeasureError(f"{log}: no vos_mv")
        found.setdefault(m["corner"], {})[m["vicm"]] = figs["vos_mv"]
    if not found:
        raise MeasureError(f"{spec_dir}: no run folder")
    for corner, runs in found.items():
        missing = [v for v in VICM_ENDS if v not in runs]
        if missing:
            raise MeasureError(f"corner {corner}: no run at vicm = {', '.join(missing)} V")
    return found


def figures(found):
    """The printed figures, in order: per corner vos at each end, dvos, met."""
    out = {}
    lo, hi = VICM_ENDS
    for corner, runs in found.items():
        out[f"vos_{corner}_{lo}_mv"] = runs[lo]
        out[f"vos_{corner}_{hi}_mv"] = runs[hi]
        d = runs[hi] - runs[lo]
        out[f"dvos_{corner}_mv"] = d
        out[f"r2_met_{corner}"] = int(abs(d) <= R2_BAR_MV)
    return out


def main(argv=None):
    p = argparse.ArgumentParser(prog="python3 -m measure.r2", description=__doc__.splitlines()[0])
    p.add_argument("spec_dir")
    args = p.parse_args(argv)
    try:
        figs = figures(offsets(args.spec_dir))
    except MeasureError as exc:
        print(f"measure.r2: {exc}", file=sys.stderr)
        return 1
    for name, value in figs.items():
        print(f"{name} = {value!r}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
