#!/usr/bin/env python3
"""Types out the control sections of bench/ota_ac.sp and bench/noise.sp.

Both decks hold the integrator of bench/held.sp in a phase, pin the nodes
that need it at their settled transient voltages, solve the operating point,
write op.txt (each checked node's operating point beside its settled
transient value) and tend.txt (each held transient's last time beside its
stop time), and then run AC (ota_ac: four Middlebrook injections at
each of six held points, P1 and P3 with the output at -250, 0 and +250 mV)
or .noise (noise: P3 at mid-scale). The sections are regular, so this script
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

# Held points (design review C1): the output held at -250, 0 and +250 mV
# differential in each held phase. A swing end is reached fast with a large
# input: VDRIVE (within the input gate's 0.25-0.95 V at 0.6 V common mode)
# moves the output by about 0.0125 x 0.7 V = 8.75 mV a cycle, so the drive
# runs from t = 0 (through reset, where it moves nothing) to DRIVE_END_CYCLE,
# about 28 cycles after RSTI falls (near cycle 11), and then the input is
# 0 V for the last five cycles. Runs of the ota_ac bench on the first-cut
# cells: the drive ending at cycle 41 held 284 mV at tt, at cycle 39 306 mV
# at slow; ending at cycle 38 the cells of the second landing hold 257.5 /
# 275.0 / 256.9 mV at tt / slow / fast (its CI run).
# Mid-scale needs no drive and runs MID_CYCLES.
# Six points cost 2 x (43 + 20 + 43) = 212 cycles, against about 200 that
# the cycle budget of design review D3 gives.
TC_NS = 100                     # the 10 MHz clock period
VDRIVE = 0.7                    # V, differential
LEVEL_CYCLES = 43               # clock cycles of a swing-end point
DRIVE_END_CYCLE = 38            # the drive ends 80 ns into this cycle (in P3)
MID_CYCLES = 20                 # clock cycles of the mid-scale point
HOLD_NS = 2000                  # held time before the operating point
LEVELS = {-250: "m250", 0: "0", 250: "p250"}
PHASES = (1, 3)


def tag(phase, level):
    """Name of a held point, e.g. p1_m250: phase 1, output at -250 mV."""
    return f"p{phase}_{LEVELS[level]}"


def held(phase, level, first):
    """Lines that run the held transient of `phase` (1 or 3) at the output
    `level` (mV differential), pin, solve and write op.txt (a fresh file
    when `first`)."""
    t = tag(phase, level)
    ncyc = MID_CYCLES if level == 0 else LEVEL_CYCLES
    t_clk = ncyc * TC_NS                                    # ns: the clock stops
    t_end = t_clk + HOLD_NS
    lines = [f"* ---------------- {t}: P{phase} held, output at {level:+d} mV",
             f"alter @vclkp[pulse] = [ 0 $&vddc 5n 1n 1n 49n 100n {ncyc} ]"]
    if phase == 1:
        lines.append(f"alter @vclks[pwl] = [ 0 0 {t_clk}n 0 {t_clk + 1}n $&vddc ]")
    else:
        lines.append(f"alter @vclks[pwl] = [ 0 0 {t_end}n 0 ]")
    if level:
        vd = VDRIVE if level > 0 else -VDRIVE
        t_d = DRIVE_END_CYCLE * TC_NS + 80
        lines.append(f"alter @vdif[pwl] = [ 0 {vd} {t_d}n {vd} {t_d + 1}n 0 ]")
    # ngspice goes on with the control section after a transient that it
    # stopped early ("time step too small", design notes 37): tend.txt gives
    # the last time beside the stop time, so the measure fails a point whose
    # record ends early (signoff also voids a run with an ngspice error)
    redirect = ">" if first else ">>"
    lines += [f"tran 1n {t_end}n",
              "let n = length(time)", "let t_last = time[n-1]",
              f'echo "{t} {t_end}e-9 $&t_last" {redirect} tend.txt']
    for name, expr in CHECKED:
        lines += [f"let t_{name} = {expr}[n-1]", f'set s_{name} = "$&t_{name}"']
    lines.append("* pins at the settled voltages, held levels, state holds")
    for pin, node in PINS:
        lines += [f"alter vp{pin} dc = t_{node}", f"alter lp{pin} = 1e9", f"alter rp{pin} = 10k"]
    if phase == 1:
        lines.append("alter vclkd dc = vddc")
    lines.append("alter vrstd dc = vddc")
    lines += [f"alter {r} = 10k" for r in STATE_HOLDS]
    lines += ["* KLU for the operating point and AC: with ngspice's default sparse solver",
              "* the held point at slow failed (gmin, source stepping and the transient",
              "* operating point all failed) where KLU converges",
              "option klu", "op"]
    for i, (name, expr) in enumerate(CHECKED):
        redirect = ">" if first and i == 0 else ">>"
        lines += [f"let o_{name} = {expr}",
                  f'echo "{name}_{t} $&o_{name} $s_{name}" {redirect} op.txt']
    return lines


def middlebrook(t):
    """The four AC runs around the operating point, and ac_{t}.txt."""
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
        f"wrdata ac_{t}.txt tv_dm ti_dm tv_cm ti_cm",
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
    ota = []
    for phase in PHASES:
        for level in LEVELS:
            if ota:
                ota += ["* a fresh circuit for the next point (reset undoes every alter)", "reset"]
            ota += held(phase, level, not ota) + middlebrook(tag(phase, level))
    write("ota_ac.sp", ota)
    noise = held(3, 0, True) + [
        "* input-referred: the differential output over the 0 V source in series",
        "* with the OTA's XP input",
        "alter @vns[acmag] = 1",
        "* back to the sparse solver: KLU breaks .noise",
        "option sparse",
        "noise v(oap,oan) vns dec 20 1k 100meg",
        "setplot noise1",
        "wrdata noise.txt inoise_spectrum",
    ]
    write("noise.sp", noise)


if __name__ == "__main__":
    main()
