"""Plot of the R1 run (design review R1): the summing nodes' and the
outputs' common mode once a cycle over the 500-cycle r1_cm run.

    python3 -m runs.plot_r1 RUN_DIR OUT.png [--title TEXT]   (from the root)

RUN_DIR is the run's folder (the one that holds its tran.txt, written by
bench/r1_cm.sp); the levels are read as the r1_cm measure reads them, at
the quiet instant before each P1 rising edge after reset. The make target
r1 writes docs/r1-common-mode.png with it; the PNG is generated, and this
script is its generator.
"""

import argparse
import sys

from measure import MeasureError
from measure.post import OCM_TOL_MV, R1_SETTLE_CYCLES, XCM_RANGE_V, r1_traces


def main(argv=None):
    p = argparse.ArgumentParser(prog="python3 -m runs.plot_r1")
    p.add_argument("run_dir")
    p.add_argument("png")
    p.add_argument("--title", default="")
    args = p.parse_args(argv)
    try:
        at, xcm, ocm, vcmo, _ = r1_traces(args.run_dir)
    except MeasureError as exc:
        print(f"plot_r1: {exc}", file=sys.stderr)
        return 1
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    n = range(at.size)
    fig, (ax1, ax2) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.6), dpi=100)
    ax1.axhspan(*XCM_RANGE_V, color="0.9", label="OTA input range 0.24-0.33 V")
    ax1.plot(n, xcm, color="C0", label="(XP+XN)/2")
    ax1.set_ylabel("X common mode (V)")
    ax1.legend(loc="upper right", fontsize=8)
    err = 1e3 * (ocm - vcmo)
    ax2.axhspan(-OCM_TOL_MV, OCM_TOL_MV, color="0.9", label=f"VCMO +-{OCM_TOL_MV:g} mV")
    ax2.plot(n, err, color="C1", label="(OUTP+OUTN)/2 - VCMO")
    ax2.set_ylabel("output cm - VCMO (mV)")
    ax2.set_xlabel("integrator cycle after reset")
    ax2.legend(loc="upper right", fontsize=8)
    if args.title:
        ax1.set_title(args.title, fontsize=9)
    for ax in (ax1, ax2):
        ax.grid(True, color="0.8", linewidth=0.5)
        ax.axvline(R1_SETTLE_CYCLES, color="0.5", linestyle=":", linewidth=1)
    ax2.annotate("ranges judged from here", (R1_SETTLE_CYCLES, -OCM_TOL_MV), xytext=(4, 4),
                 textcoords="offset points", fontsize=7, color="0.4")
    fig.tight_layout()
    fig.savefig(args.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
