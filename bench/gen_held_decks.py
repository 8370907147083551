#!/usr/bin/env python3
"""Types out the control sections of bench/ota_ac.sp and bench/noise.sp.

Both decks hold the integrator of bench/held.sp in a phase, pin the nodes
that need it at their settled transient voltages, solve the operating point,
write op.txt (each checked node's operating point beside its settled
transient value) and then run AC (ota_ac: four Middlebrook injections a
phase) or .noise (noise: P3). The sections are regular, so this script
writes them; the text above `.control` in each deck is hand-written and kept.
Run: python3 bench/gen_held_decks.py (rewrites both decks in place).
"""
from pathlib import Path

HERE = Path(__file__).resolve().parent

# nodes read at the end of the held transient and checked in the operating point
CHECKED = [("outp", "v(outp)"), ("outn", "v(outn)"), ("xp", "v(xp)"), ("xn", "v(xn)"),
           ("vcmfb", "v(vcmfb)"), ("vcmi", "v(vcmi)"), ("fold_p", "v(xota.xhp.f)"),
           ("fold_n", "v(xota.xhn.f)"), ("rsti", "v(rsti)")]
# pins of bench/held.sp: name suffix and the checked node whose settled value it takes
PINS = [("op", "outp"), ("on", "outn"), ("xp", "xp"), ("xn", "xn"), ("cf", "vcmfb")]
STATE_HOLDS = ["rssam", "rssas", "rssbm", "rssbs", "rsdfm", "rsdfs",
               "rsb0m", "rsb0s", "rsb1m", "rsb1s", "rsb2m", "rsb2s"]
MARK = "* control section: typed out by bench/gen_held_decks.py; edit that script\n"


def held(phase, first):
    """Lines that run the held transient of `phase` (1 or 3), pin, solve and
    write op.txt (a fresh file when `first`)."""
    lines = [f"* ---------------- P{phase} held"]
    if phase == 3:
        lines += ["* the clock runs its 40 cycles and stays low",
                  "alter @vclks[pwl] = [ 0 0 6u 0 ]"]
    lines += ["tran 1n 6u", "let n = length(time)"]
    for name, expr in CHECKED:
        lines += [f"let t_{name} = {expr}[n-1]", f'set s_{name} = "$&t_{name}"']
    lines.append("* pins at the settled voltages, held levels, state holds")
    for pin, node in PINS:
        lines += [f"alter vp{pin} dc = t_{node}", f"alter lp{pin} = 1e9", f"alter rp{pin} = 10k"]
    if phase == 1:
        lines.append("alter vclkd dc = vddc")
    lines.append("alter vrstd dc = vddc")
    lines += [f"alter {r} = 10k" for r in STATE_HOLDS]
    lines.append("op")
    for i, (name, expr) in enumerate(CHECKED):
        redirect = ">" if first and i == 0 else ">>"
        lines += [f"let o_{name} = {expr}",
                  f'echo "{name}_p{phase} $&o_{name} $s_{name}" {redirect} op.txt']
    return lines


def middlebrook(phase):
    """The four AC runs around the operating point, and ac_p{phase}.txt."""
    return [
        "* differential: voltage injection, then current injection",
        "alter @vip[acmag] = 1", "alter @vin[acmag] = 1",
        "ac dec 20 10 1g", "let tvd = -(v(oap)-v(oan))/(v(xip)-v(xin))", "set pl_tvd = $curplot",
        "alter @vip[acmag] = 0", "alter @vin[acmag] = 0",
        "alter @iip[acmag] = 1", "alter @iin[acmag] = 1",
        "ac dec 20 10 1g", "let tid = -(i(vip)-i(vin))/(i(vlp)-i(vln))", "set pl_tid = $curplot",
        "* common mode: both injections in phase",
        "alter @iin[acphase] = 0", "alter @vin[acphase] = 0",
        "ac dec 20 10 1g", "let tic = -(i(vip)+i(vin))/(i(vlp)+i(vln))", "set pl_tic = $curplot",
        "alter @iip[acmag] = 0", "alter @iin[acmag] = 0",
        "alter @vip[acmag] = 1", "alter @vin[acmag] = 1",
        "ac dec 20 10 1g", "let tvc = -(v(oap)+v(oan))/(v(xip)+v(xin))",
        "let tv_dm = {$pl_tvd}.tvd", "let ti_dm = {$pl_tid}.tid", "let ti_cm = {$pl_tic}.tic",
        "let tv_cm = tvc",
        f"wrdata ac_p{phase}.txt tv_dm ti_dm tv_cm ti_cm",
    ]


def control(body):
    return ("\n".join([MARK.rstrip(), ".control", "set wr_singlescale", "set wr_vecnames"]
                      + body + [".endc", ".end"]) + "\n")


def write(deck, body):
    path = HERE / deck
    text = path.read_text()
    cut = text.find(MARK) if MARK in text else text.index(".control")
    path.write_text(text[:cut] + control(body))


def main():
    ota = (held(1, True) + middlebrook(1)
           + ["* a fresh circuit for P3 (reset undoes every alter)", "reset"]
           + held(3, False) + middlebrook(3))
    write("ota_ac.sp", ota)
    noise = held(3, True) + [
        "* input-referred: the differential output over the 0 V source in series",
        "* with the OTA's XP input",
        "alter @vns[acmag] = 1",
        "noise v(oap,oan) vns dec 20 1k 100meg",
        "setplot noise1",
        "wrdata noise.txt inoise_spectrum",
    ]
    write("noise.sp", noise)


if __name__ == "__main__":
    main()
