#!/usr/bin/env python3
"""The model bench: the real-number model against the transistors.

    python3 model/run.py          (from the project's root, as signoff runs it)

At the corner that signoff gives (SIGNOFF_CORNER, SIGNOFF_HEADER with the
kit's models at that corner, SIGNOFF_NETLIST with the cells, share
extracted), in SIGNOFF_DIR:
  1. block simulations, each a short ngspice deck on the cells themselves:
     share alone (bench/share_ceff.sp: its charge a cycle and Cint, so
     a = Ceff/Cint), the OTA's DC gain at five output levels
     (model/ota_gain.sp, which also gives VCMO), the gm cell's curve
     (bench/gm.sp: Gm at 0 and at -+250 mV, the tail current) and the cmfb
     cell's two capacitances (model/cmfb_ratio.sp: the common mode's
     relaxation a cycle);
  2. the whole IP's short run at +-20 mV, 25 cycles of each sign after
     reset (model/ip_short.sp), read as bench/offset.sp's measure reads its
     record: ugf_transistor_khz and the offset vos_mv;
  3. the model (model/baudrel.sv in model/tb_baudrel.sv, Icarus) with
     those parameters (baudrel_params.svh, written here; the offset from
     step 2) and the same stimulus, read over the same cycles: ugf_khz;
  4. prints ugf_khz, ugf_transistor_khz, ugf_err_pct = 100 |model /
     transistor - 1| and the parameters, one `name = value` a line.
Each ngspice run is single-threaded (signoff's .spiceinit) and none is
shared with another bench or kept for a later run. A failed simulation, a
missing or garbled output or a check that fails ends the run with a
message on stderr and exit status 1, before any figure is printed.
"""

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
# (rising at 5 ns + n 100 ns), RST_N released at 100 ns (its 1 ns edge's
# middle at 100.5 ns), +20 mV until 3.48 us, then -20 mV, to 6.05 us.
VID = 0.02
T_RELEASE_NS = 100.5
T_FLIP_NS = 3480.0
T_STOP_NS = 6050.0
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
SV = ["model/tb_baudrel.sv", "model/baudrel.sv", "rtl/phasegen.sv"]


def env(name):
    v = os.environ.get(name)
    if not v:
        raise MeasureError(f"{name} is not set: run this bench through signoff")
    return v


def say(msg):
    print(f"model/run.py: {msg}", file=sys.stderr, flush=True)


def run_deck(name, folder, header, netlist, corner):
    """Write NAME.sp (the title, the corner's header and the cells, then the
    body with $ROOT given) into the run folder, run ngspice there, and
    return its log's path; raise when ngspice fails or its log holds an
    error."""
    body_file, _ = DECKS[name]
    body = (ROOT / body_file).read_text().replace("$ROOT", str(ROOT))
    deck = folder / f"{name}.sp"
    deck.write_text(f"* model bench: {body_file} at {corner} (written by model/run.py)\n"
                    f".include {header}\n.include {netlist}\n" + body)
    log = folder / f"{name}.log"
    say(f"ngspice {deck.name}")
    with open(log, "w") as fh:
        rc = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=fh,
                            stderr=subprocess.STDOUT).returncode
    if rc != 0:
        raise MeasureError(f"ngspice {deck} exited {rc}; see {log}")
    errors = [ln for ln in log.read_text(errors="replace").splitlines()
              if ln.lstrip().startswith(("Error", "ERROR")) or "aborted" in ln
              or "Timestep too small" in ln or "interrupted" in ln]
    if errors and name != "ip":
        raise MeasureError(f"ngspice {deck}: {errors[0].strip()!r}; see {log}")
    return log


def run_model(folder, params, corner):
    """Write the parameters and the stimulus, build and run the testbench;
    return the record's path."""
    (folder / "baudrel_params.svh").write_text(
        mm.params_svh(params, f"the block simulations at {corner} in this folder "
                     "(VOS: the whole IP's short run)"))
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


def main():
    try:
        folder = Path(env("SIGNOFF_DIR")).resolve()
        header, netlist, corner = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST"), env("SIGNOFF_CORNER")
        if not folder.is_dir():
            raise MeasureError(f"{folder}: no such folder")
        logs = {n: run_deck(n, folder, header, netlist, corner) for n in DECKS}
        fig = {n: mm.log_figures(logs[n], names) for n, (_, names) in DECKS.items() if names}

        a, ceff, cint = mm.share_step(fig["share"])
        gains = mm.ota_gains(fig["ota"])
        gm = mm.gm_params(folder / "dc.txt")
        keep = mm.cm_keep(fig["cmfb"]["c_sense_ff"], fig["cmfb"]["c_joined_ff"])
        tr = mm.pm_record(folder / "tran.txt", N_DROP, N_KEPT, T_STOP_NS * 1e-9)

        params = {"A_STEP": a, "K_SHARE": K_SHARE, "VOS": tr["vos_mv"] * 1e-3,
                  "VCMO": fig["ota"]["vcmo_v"], "CM_KEEP": keep,
                  "GM0": gm["gm0"], "GM_LOW": gm["gm_low"], "GM_HIGH": gm["gm_high"],
                  "I_TAIL": gm["i_tail"]}
        for lv, name in mm.GAIN_LEVELS.items():
            params[f"GAIN_{name.upper()}"] = gains[lv]
        md = mm.pm_record(run_model(folder, params, corner), N_DROP, N_KEPT, T_STOP_NS * 1e-9)
        mm.same_windows(md, tr)

        res = Result()
        res["ugf_khz"] = md["ugf_khz"]
        res["ugf_transistor_khz"] = tr["ugf_khz"]
        res["ugf_err_pct"] = mm.ugf_err_pct(md["ugf_khz"], tr["ugf_khz"])
        res["a_step"] = a
        res["fu_share_khz"] = mm.fu_khz(a, md["fs"])
        res["ceff_ff"] = ceff
        res["cint_ff"] = cint
        res["gain_m250"] = gains[-250]
        res["gain_0"] = gains[0]
        res["gain_p250"] = gains[250]
        res["gm_ua_v"] = 1e6 * gm["gm0"]
        res["gm_low_ua_v"] = 1e6 * gm["gm_low"]
        res["gm_high_ua_v"] = 1e6 * gm["gm_high"]
        res["i_tail_ua"] = 1e6 * gm["i_tail"]
        res["vos_mv"] = tr["vos_mv"]
        res["vcmo_v"] = fig["ota"]["vcmo_v"]
        res["cm_keep"] = keep
        res["irate_ua_ms"] = md["irate_ua_ms"]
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
