"""Plot of X's common-mode run (design review G1, R1): the summing nodes'
and the outputs' common mode once a cycle over r1_cm runs, with the fit
after the kick.

    python3 -m runs.plot_r1 OUT.png RUN_DIR [RUN_DIR ...] [--title TEXT]   (from the root)

Each RUN_DIR is one case's folder (the one that holds its tran.txt,
written by bench/r1_cm.sp), labelled by the folder's name (signoff sim's
CORNER_vicm_LEVEL); the levels are read as the r1_cm measure reads them,
at the quiet instant before each P1 rising edge after reset, and the
dashed line over each X trace is the measure's exponential fit over its
window. The make target r1 writes docs/r1-common-mode.png with it; the
PNG is generated, and this script is its generator. A case whose record
cannot be read, or whose fit fails, fails the plot.
"""

import argparse
import sys
from pathlib import Path

import numpy as np

from measure import MeasureError
from measure.post import (OCM_TOL_MV, R1_INSIDE_MV, R1_SETTLE_CYCLES, XCM_RANGE_V, r1_fit,
                          r1_traces)


def main(argv=None):
    p = argparse.ArgumentParser(prog="python3 -m runs.plot_r1")
    p.add_argument("png")
    p.add_argument("run_dirs", nargs="+")
    p.add_argument("--title", default="")
    args = p.parse_args(argv)
    cases = []
    try:
        for folder in args.run_dirs:
            tr = r1_traces(folder)
            cases.append((Path(folder).name, tr, r1_fit(tr)))
    except MeasureError as exc:
        print(f"plot_r1: {folder}: {exc}", file=sys.stderr)
        return 1
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, (ax1, ax2) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 5.0), dpi=100)
    lo, hi = XCM_RANGE_V
    ax1.axhspan(lo, hi, color="0.93", label=f"OTA input range {lo:g}-{hi:g} V (slow)")
    for edge in (lo + 1e-3 * R1_INSIDE_MV, hi - 1e-3 * R1_INSIDE_MV):
        ax1.axhline(edge, color="0.6", linestyle=":", linewidth=1)
    for i, (name, tr, (n, tau, final, amp, _)) in enumerate(cases):
        colour = f"C{i}"
        k = np.arange(tr["xcm"].size)
        ax1.plot(k, tr["xcm"], color=colour, linewidth=1.0,
                 label=f"{name}: tau {tau:.1f} cycles, final {final:.3f} V")
        ax1.plot(n, final + amp * np.exp(-(n - n[0]) / tau), color="k", linestyle="--",
                 linewidth=0.7)
        ax2.plot(k, 1e3 * (tr["ocm"] - tr["vcmo"]), color=colour, linewidth=1.0, label=name)
    ax1.set_ylabel("X common mode (V)")
    ax1.legend(loc="upper right", fontsize=7)
    ax2.axhspan(-OCM_TOL_MV, OCM_TOL_MV, color="0.93", label=f"VCMO +-{OCM_TOL_MV:g} mV")
    ax2.set_ylabel("output cm - VCMO (mV)")
    ax2.set_xlabel("integrator cycle after reset")
    ax2.legend(loc="lower right", fontsize=7)
    kick = cases[0][1]["kick"] - 1
    ax1.annotate("kick", (kick, hi - 1e-3 * R1_INSIDE_MV), xytext=(4, -10),
                 textcoords="offset points", fontsize=7, color="0.4")
    for ax in (ax1, ax2):
        ax.grid(True, color="0.8", linewidth=0.5)
        ax.axvline(kick, color="0.5", linestyle=":", linewidth=1)
    ax2.axvline(R1_SETTLE_CYCLES, color="0.7", linestyle=":", linewidth=1)
    ax2.annotate("output range judged from here", (R1_SETTLE_CYCLES, OCM_TOL_MV), xytext=(4, -10),
                 textcoords="offset points", fontsize=7, color="0.4")
    if args.title:
        ax1.set_title(args.title, fontsize=9)
    fig.tight_layout()
    fig.savefig(args.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
