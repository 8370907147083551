#!/usr/bin/env python3
"""Records too long for CI, run on the model (make model-step, make
model-startup).

    python3 model/records.py step    --params FILE --dir DIR
    python3 model/records.py startup --params FILE --dir DIR

FILE is the baudrel_params.svh that the model bench wrote at a corner (the
make targets take it from `signoff sim signoff/baudrel.toml model --corner
tt`); DIR receives the stimulus, the testbench's records and a table; the
summary goes to stdout, one `name = value` a line. Every figure here is the
model's, none the transistors'. A failed build or run, a missing or garbled
record or a failed check ends the run with a message on stderr and exit
status 1.

step: the per-cycle step over the whole -250..+250 mV output range, cycle by
  cycle. From reset the output is taken below -260 mV with -500 mV of input,
  then swept up to above +260 mV at +20 mV and back at -20 mV, one step a
  cycle at each level it passes (about 4000 cycles); dev_pct is the step
  bench's figure over every level (the largest |s_p(L) - s_p(0)| over the
  mid-scale differenced step, in %), and step_bench_dev_pct the same figure
  from bench/step.sp's own stimulus, read by the step bench's measure. The
  table DIR/step_levels.txt gives both polarities' steps every 10 mV.
startup: from reset (RST_N released at 100 ns): RSTI's cycles and its fall,
  the output held at zero and the common mode at VCMO while it is high, then
  the output from zero at +20 mV for 41 cycles; then RST_N low again (in
  P3, after the transfer) for three cycles and released: the output back to zero at once, RSTI for its
  count again, and the output from zero again.
"""

import argparse
import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import MeasureError, integrator  # noqa: E402
from measure import model as mm  # noqa: E402
from measure.post import bench_step  # noqa: E402
from measure.spicedata import read_table  # noqa: E402

SV = ["model/tb_baudrel.sv", "model/baudrel.sv", "rtl/phasegen.sv"]
T_RELEASE_NS = 100.5        # RST_N's edge, as bench/fixture.sp releases it at 100 ns
T_RESET_END_NS = 1005.5     # the tenth CLK rising edge after the release: RSTI falls
TC_NS = 100.0


def t_cycle(k):
    """The instant 74.5 ns after the CLK rising edge that starts cycle k after
    reset (in P3, after the transfer), where the stimulus changes."""
    return T_RESET_END_NS + k * TC_NS + 74.5


def run_tb(folder, params_file, steps, stop_ns, tran=True, row_ns=1.0):
    """Copy the parameters, write the stimulus, build and run the testbench
    in `folder`; returns (tran record or None, cycles record)."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    mm.read_params_svh(params_file)                    # complete and readable
    shutil.copyfile(params_file, folder / "baudrel_params.svh")
    (folder / "stim.txt").write_text(mm.stimulus(steps))
    vvp = folder / "tb.vvp"
    log = folder / "icarus.log"
    args = ["+stim=stim.txt", f"+stop={stop_ns}", "+cycles=cycles.txt", f"+row={row_ns}"]
    if tran:
        args.append("+tran=tran.txt")
    with open(log, "w") as fh:
        rc = subprocess.run(["iverilog", "-g2012", "-I", str(folder), "-o", str(vvp)]
                            + [str(ROOT / f) for f in SV], stdout=fh,
                            stderr=subprocess.STDOUT).returncode
        if rc == 0:
            rc = subprocess.run(["vvp", "-n", str(vvp)] + args, cwd=folder, stdout=fh,
                                stderr=subprocess.STDOUT).returncode
    if rc != 0:
        raise MeasureError(f"Icarus exited {rc}; see {log}")
    mm.icarus_done(log.read_text(errors="replace"))
    return (folder / "tran.txt" if tran else None), folder / "cycles.txt"


def step_bench_stimulus():
    """bench/step.sp's input (its PWL's 1 ns ramps taken at their middle):
    +20, -20 mV at mid-scale, -500 mV to -250 mV, +-20 mV there, +500 mV to
    +250 mV, +-20 mV there; tc = 100 ns, tf = 80 ns."""
    pts = [(20, -0.02), (28, -0.5), (68, 0.02), (76, -0.02), (84, 0.5), (164, 0.02),
           (172, -0.02)]
    steps = [(0.0, 0.02, 0), (T_RELEASE_NS, 0.02, 1)]
    steps += [(n * TC_NS + 80.5, v, 1) for n, v in pts]
    return steps, 18060.0


def record_step(params_file, folder):
    p = mm.read_params_svh(params_file)
    a, vos = p["A_STEP"], p["VOS"]
    vid, vbig = 0.02, 0.5
    if a <= 0.0:
        raise MeasureError(f"A_STEP = {a:g}: the sweep needs a > 0")
    # the steps to below -260 mV, then up to above +260 mV and back
    n1 = math.ceil(0.26 / (a * (vbig + vos))) + 1
    n2 = math.ceil(0.53 / (a * (vid - abs(vos)))) + 5
    steps = [(0.0, -vbig, 0), (T_RELEASE_NS, -vbig, 1), (t_cycle(n1 - 1), vid, 1),
             (t_cycle(n1 + n2 - 1), -vid, 1)]
    stop = t_cycle(n1 + 2 * n2) + 100.0
    _, cyc = run_tb(folder / "sweep", params_file, steps, stop, tran=False, row_ns=50.0)
    level, step, vs = mm.cycle_steps(mm.cycle_table(cyc))
    sw = mm.sweep_dev(level, step, vs, vid)

    # bench/step.sp's stimulus, read by the step bench's own measure
    st_steps, st_stop = step_bench_stimulus()
    run_tb(folder / "step_bench", params_file, st_steps, st_stop)
    sb = bench_step(folder / "step_bench")

    # the table: both polarities' steps every 10 mV
    rows = ["level_mv step_pos_uv step_neg_uv dev_pos_pct dev_neg_pct leak_mv"]
    for lv in np.arange(-250, 251, 10):
        sp = float(np.interp(lv * 1e-3, sw["levels_pos"], sw["steps_pos"]))
        sn = float(np.interp(lv * 1e-3, sw["levels_neg"], sw["steps_neg"]))
        dp = abs(sp - sw["s_pos_0"]) / sw["d"] * 100.0
        dn = abs(sn - sw["s_neg_0"]) / sw["d"] * 100.0
        leak = ((sp + sn) / 2.0 - (sw["s_pos_0"] + sw["s_neg_0"]) / 2.0) / sw["d"] * vid * 1e3
        rows.append(f"{lv:+d} {sp * 1e6:.6f} {sn * 1e6:.6f} {dp:.6f} {dn:.6f} {leak:.6f}")
    (folder / "step_levels.txt").write_text("\n".join(rows) + "\n")
    return {
        "dev_pct": sw["dev_pct"],
        "worst_level_mv": sw["worst_level_mv"],
        "worst_sign": sw["worst_sign"],
        "step_pos_0_uv": 1e6 * sw["s_pos_0"],
        "step_neg_0_uv": 1e6 * sw["s_neg_0"],
        "ncycles_pos": int(np.count_nonzero(np.abs(vs - vid) <= 0.01 * vid)),
        "ncycles_neg": int(np.count_nonzero(np.abs(vs + vid) <= 0.01 * vid)),
        "level_min_mv": 1e3 * float(level.min()),
        "level_max_mv": 1e3 * float(level.max()),
        "step_bench_dev_pct": sb.figures["dev_pct"],
        "step_bench_leak_mv": sb.figures["leak_mv"],
        **{f"step_bench_{k[5:]}": v for k, v in sb.figures.items() if k.startswith("step_")},
    }


def record_startup(params_file, folder):
    p = mm.read_params_svh(params_file)
    a, vos, vcmo = p["A_STEP"], p["VOS"], p["VCMO"]
    vid = 0.02
    n_run = 40
    t_assert = t_cycle(n_run)                   # RST_N low in P3 of cycle 40, after its transfer
    t_release2 = t_assert + 3 * TC_NS            # three cycles low
    steps = [(0.0, vid, 0), (T_RELEASE_NS, vid, 1), (t_assert, vid, 0), (t_release2, vid, 1)]
    stop = t_release2 + 40 * TC_NS
    tran, cyc = run_tb(folder, params_file, steps, stop, row_ns=0.1)
    d = read_table(tran, ["p1", "rsti", "outp", "outn"])
    t = d[next(iter(d))]
    rsti = d["rsti"]
    vod = d["outp"] - d["outn"]
    vcm = (d["outp"] + d["outn"]) / 2.0
    from measure.cycles import crossings
    falls = crossings(t, rsti, 0.5, rising=False)
    rises = crossings(t, rsti, 0.5, rising=True)
    if falls.size != 2 or rises.size != 1:
        raise MeasureError(f"RSTI fell {falls.size} and rose {rises.size} times; 2 and 1 expected")
    clk_edges = 5.5e-9 + TC_NS * 1e-9 * np.arange(int(stop / TC_NS) + 1)
    res = {}
    for i, (t_rel, t_fall) in enumerate(zip((T_RELEASE_NS * 1e-9, t_release2 * 1e-9), falls), 1):
        res[f"rsti{i}_fall_us"] = 1e6 * float(t_fall)
        res[f"rsti{i}_cycles"] = int(np.count_nonzero((clk_edges > t_rel) & (clk_edges <= t_fall + 1e-12)))
    high = rsti > 0.5
    res["vod_max_in_rsti_uv"] = 1e6 * float(np.max(np.abs(vod[high])))
    res["vcm_err_max_in_rsti_uv"] = 1e6 * float(np.max(np.abs(vcm[high] - vcmo)))
    after = np.flatnonzero(t > t_assert * 1e-9)[0]
    res["vod_before_rst_mv"] = 1e3 * float(vod[after - 1])
    res["vod_after_rst_uv"] = 1e6 * float(vod[after])     # the first row after RST_N falls
    c = mm.cycle_table(cyc)
    level, step, vs = mm.cycle_steps(c)
    want = a * (vid + vos)
    first = np.flatnonzero((c["rsti"][1:] == 0) & (c["rsti"][:-1] == 1)) + 1
    if first.size != 2:
        raise MeasureError(f"{first.size} cycles out of reset found, 2 expected")
    for i, k in enumerate(first, 1):
        res[f"first_step{i}_uv"] = 1e6 * float(c["vod"][k] - c["vod"][k - 1])
        res[f"first_level{i}_uv"] = 1e6 * float(c["vod"][k - 1])
    res["step_model_uv"] = 1e6 * want
    k40 = first[0] + n_run - 1
    res["vod_40_mv"] = 1e3 * float(c["vod"][k40])
    res["vod_40_err_pct"] = 100.0 * (float(c["vod"][k40]) / (n_run * want) - 1.0)
    res["vcm_err_max_uv"] = 1e6 * float(np.max(np.abs(c["vocm"] - vcmo)))
    rows = ["n t_us rsti vs_mv vod_mv vocm_v"]
    for k in range(c["t_s"].size):
        rows.append(f"{k} {c['t_s'][k] * 1e6:.4f} {int(c['rsti'][k])} {c['vs'][k] * 1e3:.3f} "
                    f"{c['vod'][k] * 1e3:.6f} {c['vocm'][k]:.6f}")
    (folder / "startup_cycles.txt").write_text("\n".join(rows) + "\n")
    return res


def main(argv=None):
    ap = argparse.ArgumentParser(prog="model/records.py", description=__doc__.split("\n")[0])
    ap.add_argument("record", choices=["step", "startup"])
    ap.add_argument("--params", required=True, help="baudrel_params.svh of a model bench run")
    ap.add_argument("--dir", required=True, help="folder for the record")
    args = ap.parse_args(argv)
    try:
        fn = record_step if args.record == "step" else record_startup
        res = fn(Path(args.params), Path(args.dir))
    except MeasureError as exc:
        print(f"model/records.py {args.record}: {exc}", file=sys.stderr)
        return 1
    print(f"# model/records.py {args.record}: model figures, parameters {args.params}")
    for k, v in res.items():
        print(f"{k} = {v if isinstance(v, int) else repr(float(v))}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
