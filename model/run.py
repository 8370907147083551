#!/usr/bin/env python3
"""The model benches: the real-number model alone, and against the transistors.

    python3 model/run.py            the model bench (signoff's `model`)
    python3 model/run.py --blocks   its short bench (signoff's `model_blocks`)

(from the project's root, as signoff runs them). At the corner that
signoff gives (SIGNOFF_CORNER, SIGNOFF_HEADER with the kit's models at that
corner, SIGNOFF_NETLIST with the cells, share extracted), in SIGNOFF_DIR:
  1. block simulations, each a short ngspice deck on the cells themselves:
     share alone (bench/share_ceff.sp: its charge a cycle and Cint, so
     a = Ceff/Cint), the OTA's DC gain at five output levels
     (model/ota_gain.sp, which also gives VCMO), the gm cell's curve
     (bench/gm.sp: Gm at 0 and at -+250 mV, the tail current) and the cmfb
     cell's two capacitances (model/cmfb_ratio.sp: the common mode's
     relaxation a cycle);
  2. the model bench only: the whole IP's short run at +-20 mV, 25 cycles
     of each sign after reset (model/ip_short.sp), read as bench/offset.sp's
     measure reads its record: ugf_transistor_khz and the offset vos_mv;
  3. the model (model/baudrel.sv in model/tb_baudrel.sv, Icarus) with
     those parameters (baudrel_params.svh, written here) and the same
     stimulus, read over the same cycles: ugf_khz. Its offset VOS is the
     transistors' vos_mv in the model bench and 0 in the short bench (see
     MODEL_VOS_SHORT);
  4. prints ugf_khz and the parameters, and in the model bench
     ugf_transistor_khz, ugf_err_pct = 100 |model / transistor - 1|, the
     offset and the transistors' current ramp, one `name = value` a line.
Both benches run steps 1, 3 and 4 through the same functions below; the
short bench leaves out step 2, nearly all of the model bench's time.
Each ngspice run is single-threaded (signoff's .spiceinit) and none is
shared with another bench or kept for a later run. A failed simulation, a
missing or garbled output or a check that fails ends the run with a
message on stderr and exit status 1, before any figure is printed.
"""

import argparse
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import MeasureError  # noqa: E402
from measure import model as mm  # noqa: E402
from measure.post import Result, _format  # noqa: E402

# The stimulus of model/ip_short.sp, for the model: CLK as bench/fixture.sp
# (rising at 5 ns + n 100 ns), RST_N released at 300 ns (its 1 ns edge's
# middle at 300.5 ns), +20 mV until 3.68 us, then -20 mV, to 6.25 us.
VID = 0.02
T_RELEASE_NS = 300.5
T_FLIP_NS = 3680.0
T_STOP_NS = 6250.0
N_DROP = 2            # cycles dropped after reset and after the flip
N_KEPT = 23           # cycles kept of each sign: 25 - N_DROP

# k = Cs/(Cs+Cshr) = 2/(2+6) units (the share cell's header): it enters only
# the finite-gain leak a vod/(k A), which the bench's +-20 mV run does not
# see (vod stays within +-10 mV); a is measured.
K_SHARE = 0.25

DECKS = {
    # name: (body file, the figures it prints or None for a wrdata deck)
    "share": ("bench/share_ceff.sp", ["ceff_p_ff", "ceff_n_ff", "cint_p_ff", "cint_n_ff"]),
    "ota": ("model/ota_gain.sp",
            [f"a_{n}" for n in mm.GAIN_LEVELS.values()]
            + [f"vod_{n}_mv" for n in mm.GAIN_LEVELS.values()] + ["vcmo_v"]),
    "gm": ("bench/gm.sp", None),
    "cmfb": ("model/cmfb_ratio.sp", ["c_sense_ff", "c_joined_ff"]),
    "ip": ("model/ip_short.sp", None),
}
BLOCKS = ("share", "ota", "gm", "cmfb")     # step 1; "ip" is step 2
SV = ["model/tb_baudrel.sv", "model/baudrel.sv", "rtl/phasegen.sv"]

# The short bench runs the model with no offset. The model adds VOS to every
# cycle's sampled input, a step of a (vid + VOS) at +vid and a (-vid + VOS)
# at -vid; the unity-gain frequency is read from the differenced slopes,
# (s_pos - s_neg) / (2 vid) = a, in which VOS cancels. It reaches the
# difference only through the finite-gain leak a vod / (k A(vod)), in which
# the offset's own ramp of vod (a VOS a cycle) is a little different over
# the two signs' cycles. tests/test_model_sv.py runs the model on this
# stimulus at the slow corner's parameters (its gains the lowest of the
# three corners, 1.4e4-2.1e4): VOS of +-3 mV moves ugf_khz by 5e-6 of
# itself, and by under 1e-10 with the leak removed (gains 1e20 times
# higher). The offset that the model bench gives the model read -0.0064 mV
# at tt (signoff sim run of the model bench), and the short bench's
# ugf_khz at tt was the model bench's to 5e-9 of itself.
MODEL_VOS_SHORT = 0.0


def env(name):
    v = os.environ.get(name)
    if not v:
        raise MeasureError(f"{name} is not set: run this bench through signoff")
    return v


def say(msg):
    print(f"model/run.py: {msg}", file=sys.stderr, flush=True)


def run_deck(name, folder, header, netlist, corner):
    """Write NAME.sp (the title, the corner's header and the cells, then the
    body with $ROOT given) into the run folder, run ngspice there with ROOT
    in its environment (the files that the body includes, such as the
    fixture, include further files by $ROOT, which ngspice reads from the
    environment), and return its log's path; raise when ngspice fails or
    its log holds an error."""
    body_file, _ = DECKS[name]
    body = (ROOT / body_file).read_text().replace("$ROOT", str(ROOT))
    deck = folder / f"{name}.sp"
    deck.write_text(f"* model bench: {body_file} at {corner} (written by model/run.py)\n"
                    f".include {header}\n.include {netlist}\n" + body)
    log = folder / f"{name}.log"
    say(f"ngspice {deck.name}")
    with open(log, "w") as fh:
        rc = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=fh,
                            stderr=subprocess.STDOUT,
                            env={**os.environ, "ROOT": str(ROOT)}).returncode
    if rc != 0:
        raise MeasureError(f"ngspice {deck} exited {rc}; see {log}")
    errors = [ln for ln in log.read_text(errors="replace").splitlines()
              if ln.lstrip().startswith(("Error", "ERROR")) or "aborted" in ln
              or "Timestep too small" in ln or "interrupted" in ln]
    if errors:
        raise MeasureError(f"ngspice {deck}: {errors[0].strip()!r}; see {log}")
    return log


def run_model(folder, params, source):
    """Write the parameters (`source` names where they come from in the
    file's header) and the stimulus, build and run the testbench; return
    the record's path."""
    (folder / "baudrel_params.svh").write_text(mm.params_svh(params, source))
    (folder / "stim.txt").write_text(mm.stimulus(
        [(0.0, VID, 0), (T_RELEASE_NS, VID, 1), (T_FLIP_NS, -VID, 1)]))
    log = folder / "model.log"
    vvp = folder / "model.vvp"
    say("iverilog and vvp: the model")
    with open(log, "w") as fh:
        rc = subprocess.run(["iverilog", "-g2012", "-I", str(folder), "-o", str(vvp)]
                            + [str(ROOT / f) for f in SV],
                            stdout=fh, stderr=subprocess.STDOUT).returncode
        if rc == 0:
            rc = subprocess.run(["vvp", "-n", str(vvp), "+stim=stim.txt",
                                 f"+stop={T_STOP_NS}", "+tran=model_tran.txt"],
                                cwd=folder, stdout=fh, stderr=subprocess.STDOUT).returncode
    if rc != 0:
        raise MeasureError(f"Icarus exited {rc}; see {log}")
    mm.icarus_done(log.read_text(errors="replace"))
    return folder / "model_tran.txt"


def block_params(folder, header, netlist, corner):
    """Step 1: the block decks, and the model's parameters from them but
    VOS. Returns (params, blocks), blocks the figures read on the way."""
    logs = {n: run_deck(n, folder, header, netlist, corner) for n in BLOCKS}
    fig = {n: mm.log_figures(logs[n], DECKS[n][1]) for n in BLOCKS if DECKS[n][1]}
    a, ceff, cint = mm.share_step(fig["share"])
    gains = mm.ota_gains(fig["ota"])
    gm = mm.gm_params(folder / "dc.txt")
    keep = mm.cm_keep(fig["cmfb"]["c_sense_ff"], fig["cmfb"]["c_joined_ff"])
    params = {"A_STEP": a, "K_SHARE": K_SHARE,
              "VCMO": fig["ota"]["vcmo_v"], "CM_KEEP": keep,
              "GM0": gm["gm0"], "GM_LOW": gm["gm_low"], "GM_HIGH": gm["gm_high"],
              "I_TAIL": gm["i_tail"]}
    for lv, name in mm.GAIN_LEVELS.items():
        params[f"GAIN_{name.upper()}"] = gains[lv]
    return params, {"a": a, "ceff": ceff, "cint": cint, "gains": gains, "gm": gm,
                    "vcmo": fig["ota"]["vcmo_v"], "keep": keep}


def model_record(folder, params, source):
    """Step 3: the model with `params` on the bench's stimulus, its record
    read over the kept cycles (measure.model.pm_record)."""
    return mm.pm_record(run_model(folder, params, source), N_DROP, N_KEPT, T_STOP_NS * 1e-9)


def main(argv=None):
    ap = argparse.ArgumentParser(prog="model/run.py", allow_abbrev=False,
                                 description="The model bench; with --blocks its short bench.")
    ap.add_argument("--blocks", action="store_true",
                    help="the block simulations and the model alone (VOS = 0), "
                         "no whole-IP transistor run")
    args = ap.parse_args(argv)
    try:
        folder = Path(env("SIGNOFF_DIR")).resolve()
        header, netlist, corner = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST"), env("SIGNOFF_CORNER")
        if not folder.is_dir():
            raise MeasureError(f"{folder}: no such folder")
        params, b = block_params(folder, header, netlist, corner)
        source = f"the block simulations at {corner} in this folder"
        if args.blocks:
            tr = None
            params["VOS"] = MODEL_VOS_SHORT
            source += " (VOS 0: the differenced slopes cancel it)"
        else:
            run_deck("ip", folder, header, netlist, corner)
            tr = mm.pm_record(folder / "tran.txt", N_DROP, N_KEPT, T_STOP_NS * 1e-9)
            params["VOS"] = tr["vos_mv"] * 1e-3
            source += " (VOS: the whole IP's short run)"
        md = model_record(folder, params, source)
        if tr is not None:
            mm.same_windows(md, tr)

        res = Result()
        res["ugf_khz"] = md["ugf_khz"]
        if tr is not None:
            res["ugf_transistor_khz"] = tr["ugf_khz"]
            res["ugf_err_pct"] = mm.ugf_err_pct(md["ugf_khz"], tr["ugf_khz"])
        res["a_step"] = b["a"]
        res["fu_share_khz"] = mm.fu_khz(b["a"], md["fs"])
        res["ceff_ff"] = b["ceff"]
        res["cint_ff"] = b["cint"]
        res["gain_m250"] = b["gains"][-250]
        res["gain_0"] = b["gains"][0]
        res["gain_p250"] = b["gains"][250]
        res["gm_ua_v"] = 1e6 * b["gm"]["gm0"]
        res["gm_low_ua_v"] = 1e6 * b["gm"]["gm_low"]
        res["gm_high_ua_v"] = 1e6 * b["gm"]["gm_high"]
        res["i_tail_ua"] = 1e6 * b["gm"]["i_tail"]
        if tr is not None:
            res["vos_mv"] = tr["vos_mv"]
        res["model_vos_mv"] = 1e3 * params["VOS"]
        res["vcmo_v"] = b["vcmo"]
        res["cm_keep"] = b["keep"]
        res["irate_ua_ms"] = md["irate_ua_ms"]
        if tr is not None:
            res["irate_transistor_ua_ms"] = tr["irate_ua_ms"]
        res["ncycles_each"] = N_KEPT
    except MeasureError as exc:
        print(f"model/run.py: {exc}", file=sys.stderr)
        return 1
    for name, value in res.figures.items():
        print(f"{name} = {_format(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
