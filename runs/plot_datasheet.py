"""The datasheet's plots, from the waveforms and figures of one sign-off run.

    python3 -m runs.plot_datasheet SPEC_DIR OUT_DIR [--label TEXT] [--model-step FILE]

SPEC_DIR is a `signoff run` folder's spec/ (build/signoff/baudrel/spec after
`make test`): each bench's run folders BENCH/CORNER hold the ngspice records
that the measure reads, and values.csv the figures. The PNGs go to OUT_DIR
(docs/datasheet in the project); they are generated, and this script is
their generator. Each plot reads its record as the bench's own measure
does (measure/post.py), and the script fails, writing nothing more, when a
record or a column is missing.

    ugf-output.png      the integrator's differential output over the
                        ugf bench's +-20 mV run, at each corner
    step-levels.png     the small-signal step per cycle at -250, 0 and
                        +250 mV output (step bench), against mid-scale;
                        with --model-step, the model's step over the whole
                        range (the table step_levels.txt of make model-step)
    model-output.png    the model against the transistors over the model
                        bench's +-20 mV run (its records at tt: tran.txt of
                        the transistors, model_tran.txt of the model)
    ota-loop.png        the OTA's differential loop gain and phase in each
                        held phase and output level (ota_ac bench, tt)
    startup-cm.png      the output common mode less VCMO from power-up
                        (startup bench), at each corner
    gm-curve.png        the transconductor's Gm over its differential input
                        (gm bench), at each corner
    offset-samples.png  the input offset of each mismatch sample (offset
                        bench at tt)
"""

import argparse
import sys
from pathlib import Path

import numpy as np

from measure import MeasureError, ac
from measure.cycles import sign_runs
from measure.post import STEP_SMALL_V, _real, _table, _tran, ac_points, step_cycles, _t90
from measure.spicedata import read_table

CORNERS = ("tt", "slow", "fast")
COLOURS = {"tt": "C0", "slow": "C1", "fast": "C2"}


def _plt():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def _finish(fig, ax_list, title, path):
    for ax in ax_list:
        ax.grid(True, color="0.8", linewidth=0.5)
    if title:
        ax_list[0].set_title(title, fontsize=9)
    fig.tight_layout()
    fig.savefig(path)


def plot_ugf(spec, out, label):
    plt = _plt()
    fig, ax = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for corner in CORNERS:
        d, t = _tran(spec / "ugf" / corner, ["outp", "outn", "rsti"])
        ax.plot(1e6 * t, 1e3 * (_real(d, "outp") - _real(d, "outn")), color=COLOURS[corner],
                linewidth=0.8, label=corner)
    ax.set_xlabel("time (us)")
    ax.set_ylabel("OUTP - OUTN (mV)")
    ax.legend(fontsize=8)
    _finish(fig, [ax], f"integrator output, +20 mV then -20 mV input ({label})",
            out / "ugf-output.png")


def step_points(folder):
    """(level mV, step uV, sign) of the small-signal cycles of a step record
    after reset: the output at the quiet instant before the cycle's P1 and
    its change over the cycle, as bench_step reads them."""
    c, vid, v0, v1 = step_cycles(folder)
    small = c.valid & (np.abs(vid) < STEP_SMALL_V)
    # each small-signal run without its first cycle, as the step measure
    # keeps it (the first cycle still carries the large input's charge)
    kept = [np.arange(a + 1, b) for _, a, b in sign_runs(vid, small)]
    if not kept:
        raise MeasureError(f"{folder}: no small-signal cycles")
    k = np.concatenate(kept)
    return 1e3 * v0[k], 1e6 * (v1 - v0)[k], np.sign(vid[k])


def model_step_table(path):
    """level_mv, step_pos_uv, step_neg_uv of make model-step's step_levels.txt,
    read as measure.spicedata reads a table: the named columns, at least
    two rows, every field a finite number."""
    d = read_table(path, ["level_mv", "step_pos_uv", "step_neg_uv"])
    return d["level_mv"], d["step_pos_uv"], d["step_neg_uv"]


def plot_step(spec, out, label, model_step=None):
    plt = _plt()
    fig, ax = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    if model_step:
        lv, sp, sn = model_step_table(model_step)
        mid = int(np.argmin(np.abs(lv)))
        for st, style, sign in ((sp, "-", "+"), (sn, "--", "-")):
            ax.plot(lv, 100.0 * (np.abs(st) / abs(st[mid]) - 1.0), style, color="0.3",
                    linewidth=0.9, label=f"model, tt, {sign}20 mV")
    for corner in CORNERS:
        lv, st, sg = step_points(spec / "step" / corner)
        for s, marker in ((1, "^"), (-1, "v")):
            k = sg == s
            mid = np.abs(lv) < 60.0
            ref = np.mean(np.abs(st[mid & k])) if np.any(mid & k) else np.nan
            ax.plot(lv[k], 100.0 * (np.abs(st[k]) / ref - 1.0), marker, color=COLOURS[corner],
                    markersize=4, linestyle="none",
                    label=f"{corner}, {'+' if s > 0 else '-'}20 mV")
    ax.axhspan(-2, 2, color="0.92", label="step row: 2%")
    ax.set_xlabel("output level at the cycle's start (mV)")
    ax.set_ylabel("step / mid-scale step - 1 (%)")
    ax.legend(fontsize=7, ncol=3)
    _finish(fig, [ax], f"small-signal step per cycle over the output range ({label})",
            out / "step-levels.png")


def plot_model(spec, out, label):
    plt = _plt()
    fig, (ax1, ax2) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.6), dpi=100)
    folder = spec / "model" / "tt"
    d, t = _tran(folder, ["outp", "outn", "ioutp", "ioutn"])
    m = _table(folder, "model_tran.txt", ["outp", "outn", "ioutp", "ioutn"])
    tm = m["scale"]
    ax1.plot(1e6 * t, 1e3 * (_real(d, "outp") - _real(d, "outn")), color="C0",
             linewidth=0.9, label="transistors (share extracted)")
    ax1.plot(1e6 * tm, 1e3 * (m["outp"] - m["outn"]), "--", color="C3", linewidth=0.9,
             label="model")
    ax2.plot(1e6 * t, 1e6 * (_real(d, "ioutp") - _real(d, "ioutn")), color="C0", linewidth=0.9)
    ax2.plot(1e6 * tm, 1e6 * (m["ioutp"] - m["ioutn"]), "--", color="C3", linewidth=0.9)
    ax1.set_ylabel("OUTP - OUTN (mV)")
    ax2.set_ylabel("IOUTP - IOUTN (uA)")
    ax2.set_xlabel("time (us)")
    ax1.legend(fontsize=8)
    _finish(fig, [ax1, ax2], f"model against transistors, +-20 mV, tt ({label})",
            out / "model-output.png")


def plot_ota(spec, out, label):
    plt = _plt()
    fig, (ax1, ax2) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8), dpi=100)
    for i, (tag, phase, level) in enumerate(ac_points()):
        d = _table(spec / "ota_ac" / "tt", f"ac_{tag}.txt", ["tv_dm", "ti_dm"])
        T = ac.loop_gain_middlebrook(d["tv_dm"], d["ti_dm"])
        style = "-" if phase == 1 else "--"
        ax1.semilogx(d["scale"], 20 * np.log10(np.abs(T)), style, color=f"C{i % 3}",
                     linewidth=0.9, label=f"P{phase}, {level:+d} mV")
        ax2.semilogx(d["scale"], np.degrees(np.unwrap(np.angle(T))), style,
                     color=f"C{i % 3}", linewidth=0.9)
    ax1.axhline(0, color="0.4", linewidth=0.6)
    ax1.set_ylabel("loop gain (dB)")
    ax2.set_ylabel("phase (deg)")
    ax2.set_xlabel("frequency (Hz)")
    ax1.legend(fontsize=7, ncol=2)
    _finish(fig, [ax1, ax2], f"OTA differential loop gain, held phases, tt ({label})",
            out / "ota-loop.png")


def plot_startup(spec, out, label):
    plt = _plt()
    fig, ax = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for corner in CORNERS:
        d, t = _tran(spec / "startup" / corner, ["vdd", "outp", "outn", "vcmo"])
        t90 = _t90(t, _real(d, "vdd"))
        err = 1e3 * ((_real(d, "outp") + _real(d, "outn")) / 2.0 - _real(d, "vcmo"))
        ax.plot(1e6 * (t - t90), err, color=COLOURS[corner], linewidth=0.8, label=corner)
    ax.axhspan(-1, 1, color="0.92", label="cm_startup row: 1 mV")
    ax.axvline(2.0, color="0.5", linestyle=":", linewidth=1)
    ax.set_ylim(-30, 30)
    ax.set_xlabel("time after VDD reaches 90% (us); dotted: cycle 20")
    ax.set_ylabel("(OUTP+OUTN)/2 - VCMO (mV)")
    ax.legend(fontsize=8)
    _finish(fig, [ax], f"output common mode from power-up ({label})", out / "startup-cm.png")


def plot_gm(spec, out, label):
    plt = _plt()
    fig, ax = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for corner in CORNERS:
        d = _table(spec / "gm" / corner, "dc.txt", ["ioutp", "ioutn"])
        v = d["scale"]
        i = d["ioutp"] - d["ioutn"]
        g = np.gradient(i, v)
        ax.plot(1e3 * v, 1e6 * np.abs(g), color=COLOURS[corner], label=corner)
    ax.set_xlabel("differential input OUTP - OUTN (mV)")
    ax.set_ylabel("|Gm| (uA/V)")
    ax.legend(fontsize=8)
    _finish(fig, [ax], f"transconductor Gm over its input ({label})", out / "gm-curve.png")


def sample_offsets(spec, corner="tt"):
    """vos_mv printed by the measure of each offset sample run folder."""
    vals = []
    for folder in sorted((spec / "offset").glob(f"{corner}_sample_*")):
        log = folder / "post.log"
        if not log.is_file():
            raise MeasureError(f"{log}: no such file")
        found = [ln.split("=", 1)[1] for ln in log.read_text().splitlines()
                 if ln.startswith("vos_mv =")]
        if len(found) != 1:
            raise MeasureError(f"{log}: {len(found)} lines vos_mv, one expected")
        try:
            vals.append(float(found[0]))
        except ValueError:
            raise MeasureError(f"{log}: vos_mv ={found[0]} is not a number") from None
    if not vals:
        raise MeasureError(f"{spec / 'offset'}: no {corner}_sample_* folders")
    return np.array(vals)


def plot_offset(spec, out, label):
    plt = _plt()
    v = sample_offsets(spec)
    fig, ax = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    ax.plot(np.arange(1, v.size + 1), v, "o", color="C0", markersize=4)
    m, s = float(np.mean(v)), float(np.std(v, ddof=1))
    ax.axhline(m, color="C1", linewidth=0.8, label=f"mean {m:.2f} mV")
    for k in (-3, 3):
        ax.axhline(m + k * s, color="C1", linestyle="--", linewidth=0.8)
    ax.set_xlabel("mismatch sample")
    ax.set_ylabel("input offset (mV)")
    ax.legend(fontsize=8, title=f"sigma {s:.2f} mV; dashed: mean +-3 sigma", title_fontsize=7)
    _finish(fig, [ax], f"input offset of {v.size} mismatch samples, tt ({label})",
            out / "offset-samples.png")


PLOTS = (plot_ugf, plot_step, plot_model, plot_ota, plot_startup, plot_gm, plot_offset)


def main(argv=None):
    p = argparse.ArgumentParser(prog="python3 -m runs.plot_datasheet")
    p.add_argument("spec_dir")
    p.add_argument("out_dir")
    p.add_argument("--label", default="", help="the run that made the records, for the titles")
    p.add_argument("--model-step", help="make model-step's step_levels.txt, drawn on step-levels.png")
    args = p.parse_args(argv)
    spec, out = Path(args.spec_dir), Path(args.out_dir)
    if not spec.is_dir():
        print(f"plot_datasheet: {spec}: no such folder", file=sys.stderr)
        return 1
    out.mkdir(parents=True, exist_ok=True)
    for plot in PLOTS:
        try:
            if plot is plot_step:
                plot(spec, out, args.label, args.model_step)
            else:
                plot(spec, out, args.label)
        except MeasureError as exc:
            print(f"plot_datasheet: {plot.__name__}: {exc}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
