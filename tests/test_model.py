"""Tests of measure/model.py: the model bench's measures, on inputs with
known answers, and on missing or garbled ones."""

import math

import numpy as np
import pytest

from measure import MeasureError
from measure import model as mm

# ---- ngspice logs ----------------------------------------------------------------

SHARE_LOG = """\
Circuit: * model bench
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
qp1                 =   -4.78110e-15 from=  2.58000e-07 to=  3.58000e-07
ceff_p_ff           =  5.00000e+01
ceff_n_ff           =  5.00000e+01
cint_p_ff           =  4.00000e+03
cint_n_ff           =  4.00000e+03
Total analysis time (seconds) = 5.23074
Stack = 0 bytes.
"""
SHARE_NAMES = ["ceff_p_ff", "ceff_n_ff", "cint_p_ff", "cint_n_ff"]


def test_figures_of_reads_only_the_names_asked():
    fig = mm.figures_of(SHARE_LOG, SHARE_NAMES)
    assert fig == {"ceff_p_ff": 50.0, "ceff_n_ff": 50.0, "cint_p_ff": 4000.0, "cint_n_ff": 4000.0}


def test_figures_of_missing_name_fails():
    with pytest.raises(MeasureError, match="cint_n_ff"):
        mm.figures_of(SHARE_LOG.replace("cint_n_ff", "cint_x_ff"), SHARE_NAMES)


def test_figures_of_garbled_value_fails():
    with pytest.raises(MeasureError):
        mm.figures_of(SHARE_LOG.replace("5.00000e+01\nceff_n", "failed\nceff_n"), SHARE_NAMES)
    with pytest.raises(MeasureError):
        mm.figures_of(SHARE_LOG.replace("4.00000e+03\ncint_n", "nan\ncint_n"), SHARE_NAMES)


def test_figures_of_empty_log_fails():
    with pytest.raises(MeasureError):
        mm.figures_of("", SHARE_NAMES)


def test_log_figures_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        mm.log_figures(tmp_path / "share.log", SHARE_NAMES)


# ---- share -----------------------------------------------------------------------

def test_share_step_known_answer():
    a, ceff, cint = mm.share_step(mm.figures_of(SHARE_LOG, SHARE_NAMES))
    assert a == pytest.approx(0.0125, rel=1e-12)
    assert (ceff, cint) == (50.0, 4000.0)
    # a step of 0.0125 a cycle at 10 MHz: 19.894 kHz
    assert mm.fu_khz(a, 10e6) == pytest.approx(19.8944, rel=1e-5)


def test_share_step_follows_cint():
    # the Cint fault's 31 units in place of 41: a rises by 41/31
    fig = {"ceff_p_ff": 50.0, "ceff_n_ff": 50.0, "cint_p_ff": 4100.0, "cint_n_ff": 4100.0}
    a41 = mm.share_step(fig)[0]
    fig.update(cint_p_ff=3100.0, cint_n_ff=3100.0)
    assert mm.share_step(fig)[0] / a41 == pytest.approx(41 / 31, rel=1e-12)
    fig.update(cint_p_ff=8200.0, cint_n_ff=8200.0)
    assert mm.share_step(fig)[0] == pytest.approx(a41 / 2, rel=1e-12)


def test_share_step_mean_of_the_sides():
    fig = {"ceff_p_ff": 50.0, "ceff_n_ff": 60.0, "cint_p_ff": 4000.0, "cint_n_ff": 4000.0}
    assert mm.share_step(fig)[0] == pytest.approx(0.01375, rel=1e-12)


def test_share_step_wrong_sign_or_missing_fails():
    fig = {"ceff_p_ff": -50.0, "ceff_n_ff": 50.0, "cint_p_ff": 4000.0, "cint_n_ff": 4000.0}
    with pytest.raises(MeasureError, match="> 0"):
        mm.share_step(fig)
    del fig["cint_n_ff"]
    with pytest.raises(MeasureError, match="missing"):
        mm.share_step(fig)


# ---- the OTA's gain ----------------------------------------------------------------

def gain_fig(**over):
    fig = {}
    for lv, name in mm.GAIN_LEVELS.items():
        fig[f"a_{name}"] = 40000.0 - 10.0 * abs(lv)
        fig[f"vod_{name}_mv"] = lv - 0.006 * np.sign(lv)
    fig.update(over)
    return fig


def test_ota_gains_known_answer():
    g = mm.ota_gains(gain_fig())
    assert g == {-250: 37500.0, -125: 38750.0, 0: 40000.0, 125: 38750.0, 250: 37500.0}


def test_ota_gains_level_not_held_fails():
    with pytest.raises(MeasureError, match="held"):
        mm.ota_gains(gain_fig(vod_p250_mv=247.0))
    with pytest.raises(MeasureError, match="held"):
        mm.ota_gains(gain_fig(vod_m250_mv=250.0))     # the level's sign swapped


def test_ota_gains_no_gain_or_missing_fails():
    with pytest.raises(MeasureError, match="no gain"):
        mm.ota_gains(gain_fig(a_0=0.5))
    fig = gain_fig()
    del fig["a_m125"]
    with pytest.raises(MeasureError, match="missing"):
        mm.ota_gains(fig)


# ---- gm ----------------------------------------------------------------------------

G0, GEND, I0 = 40e-6, 38e-6, 10e-6


def write_gm_dc(path, swap=False):
    """A gm sweep with Gm(v) = G0 + 3 c v^2, Gm(+-0.25) = GEND."""
    c = (GEND - G0) / (3 * 0.25 ** 2)
    v = np.round(np.arange(-0.3, 0.3 + 1e-9, 0.005), 6)
    di = G0 * v + c * v ** 3
    ip, im = I0 + di / 2, I0 - di / 2
    if swap:
        ip, im = im, ip
    rows = ["v-sweep ioutp ioutn"] + [f"{a:.10e} {b:.10e} {d:.10e}" for a, b, d in zip(v, ip, im)]
    path.write_text("\n".join(rows) + "\n")


def test_gm_params_known_answer(tmp_path):
    write_gm_dc(tmp_path / "dc.txt")
    g = mm.gm_params(tmp_path / "dc.txt")
    assert g["gm0"] == pytest.approx(G0, rel=1e-3)
    # the +-10 mV window's slope of the cubic: GEND + c h^2 terms, under 0.1%
    assert g["gm_low"] == pytest.approx(GEND, rel=1e-3)
    assert g["gm_high"] == pytest.approx(GEND, rel=1e-3)
    assert g["i_tail"] == pytest.approx(I0, rel=1e-9)


def test_gm_params_swapped_pins_fail(tmp_path):
    write_gm_dc(tmp_path / "dc.txt", swap=True)
    with pytest.raises(MeasureError, match="rise"):
        mm.gm_params(tmp_path / "dc.txt")


def test_gm_params_missing_or_garbled_fails(tmp_path):
    with pytest.raises(MeasureError):
        mm.gm_params(tmp_path / "dc.txt")
    write_gm_dc(tmp_path / "dc.txt")
    text = (tmp_path / "dc.txt").read_text().splitlines()
    text[5] = text[5].replace("e-06", "e-0x", 1)
    (tmp_path / "dc.txt").write_text("\n".join(text) + "\n")
    with pytest.raises(MeasureError):
        mm.gm_params(tmp_path / "dc.txt")


def test_gm_poly_goes_through_its_three_points():
    g0, g1, g2 = mm.gm_poly(40e-6, 36e-6, 38e-6)
    for v, want in ((-0.25, 36e-6), (0.0, 40e-6), (0.25, 38e-6)):
        assert g0 + g1 * v + g2 * v * v == pytest.approx(want, rel=1e-12)
    assert g1 == pytest.approx(4e-6, rel=1e-12)     # rising towards +250 mV: 38 > 36


# ---- cmfb --------------------------------------------------------------------------

def test_cm_keep_known_answer_and_order():
    assert mm.cm_keep(400.0, 600.0) == pytest.approx(2 / 3, rel=1e-12)
    with pytest.raises(MeasureError):
        mm.cm_keep(600.0, 400.0)
    with pytest.raises(MeasureError):
        mm.cm_keep(-400.0, 600.0)


# ---- parameter file, stimulus, Icarus log --------------------------------------------

def full_params():
    p = {n: 1.0 for n in mm.PARAMS}
    p.update(A_STEP=0.0125, VOS=-1.5e-3, GM0=4e-5)
    return p


def test_params_svh_round_trip(tmp_path):
    text = mm.params_svh(full_params(), "a test")
    assert "`define BR_A_STEP 0.0125\n" in text
    assert "`define BR_VOS -0.0015\n" in text
    (tmp_path / "p.svh").write_text(text)
    assert mm.read_params_svh(tmp_path / "p.svh") == full_params()


def test_params_svh_missing_unknown_or_nan_fails(tmp_path):
    p = full_params()
    del p["VCMO"]
    with pytest.raises(MeasureError, match="VCMO"):
        mm.params_svh(p, "a test")
    with pytest.raises(MeasureError, match="unknown"):
        mm.params_svh({**full_params(), "EXTRA": 1.0}, "a test")
    with pytest.raises(MeasureError):
        mm.params_svh({**full_params(), "GM0": math.nan}, "a test")
    (tmp_path / "p.svh").write_text(mm.params_svh(full_params(), "t").replace("0.0125", "0.01x5"))
    with pytest.raises(MeasureError, match="not a number"):
        mm.read_params_svh(tmp_path / "p.svh")
    with pytest.raises(MeasureError, match="cannot read"):
        mm.read_params_svh(tmp_path / "none.svh")


def test_stimulus_text_and_its_checks():
    assert mm.stimulus([(0, 0.02, 0), (100.5, -0.02, 1)]) == "0.000000 0.02 0\n100.500000 -0.02 1\n"
    with pytest.raises(MeasureError, match="t = 0"):
        mm.stimulus([(1.0, 0.02, 0)])
    with pytest.raises(MeasureError, match="increase"):
        mm.stimulus([(0, 0.02, 0), (0, 0.01, 1)])
    with pytest.raises(MeasureError, match="rst_n"):
        mm.stimulus([(0, 0.02, 2)])


def test_icarus_done():
    ok = "tb_baudrel: done 6050 rows, 61 cycles\nmodel/tb_baudrel.sv:130: $finish called at 6050260 (1ps)\n"
    assert mm.icarus_done(ok) == (6050, 61)
    for bad in ("", "model/tb_baudrel.sv:130: $finish called\n",
                "ERROR: baudrel_model: input common mode 0.900 V outside 0.45-0.75 V\n" + ok,
                "tb_baudrel.sv:3: warning: implicit definition\n" + ok,
                "tb_baudrel: done 6050 rows, 61 cycl\n"):
        with pytest.raises(MeasureError):
            mm.icarus_done(bad)


# ---- the +-vid records ----------------------------------------------------------------

def write_pm_record(path, a=0.0125, vos=1e-3, vid=0.02, t_flip=3480e-9, t_stop=6.05e-6,
                    swap_out=False, shift=0.0):
    """A record as the model bench reads it: CLK rises at 5.5 ns + n 100 ns,
    P1 from 1.5 ns after it to the CLK's fall at 55.5 ns, RSTI high until the
    tenth CLK rise after 100 ns (1005.5 ns), the input sampled at P1's fall,
    the output stepping a (vs + vos) at 69 ns into each cycle after reset;
    the correction current 40 uA/V of the output; every edge shifted by
    `shift` (s)."""
    t = np.arange(0.25e-9, t_stop + 1e-12, 1e-9)
    tc = t - 5.5e-9 - shift
    n = np.floor(tc / 100e-9)
    ph = tc - n * 100e-9
    p1 = ((ph >= 1.5e-9) & (ph < 50e-9)).astype(float)
    rsti = (t < 1005.5e-9 + shift).astype(float)
    vin = np.where(t < t_flip, vid, -vid)
    vod = np.zeros_like(t)
    level = 0.0
    ncyc = int(n.max()) + 1
    for k in range(ncyc):
        t_tr = 5.5e-9 + shift + k * 100e-9 + 69e-9
        t_s = 5.5e-9 + shift + k * 100e-9 + 50e-9
        if t_tr < 1005.5e-9 + shift:
            continue
        vs = vid if t_s < t_flip else -vid
        level += a * (vs + vos)
        vod[t >= t_tr] = level
    outp, outn = 0.7 + vod / 2, 0.7 - vod / 2
    if swap_out:
        outp, outn = outn, outp
    iod = 40e-6 * (outp - outn)
    cols = [t, p1, rsti, outp, outn, 0.6 + vin / 2, 0.6 - vin / 2, 10e-6 + iod / 2, 10e-6 - iod / 2]
    lines = ["time p1 rsti outp outn inp inn ioutp ioutn"]
    lines += [" ".join(f"{c[i]:.12e}" for c in cols) for i in range(t.size)]
    path.write_text("\n".join(lines) + "\n")


def test_pm_record_known_answer(tmp_path):
    write_pm_record(tmp_path / "tran.txt")
    r = mm.pm_record(tmp_path / "tran.txt", 2, 23, 6.05e-6)
    assert r["fs"] == pytest.approx(10e6, rel=1e-9)
    assert r["s_pos"] == pytest.approx(0.0125 * 0.021, rel=1e-9)
    assert r["s_neg"] == pytest.approx(0.0125 * -0.019, rel=1e-9)
    # a fs / (2 pi) = 19.894 kHz, the offset 1 mV, 40 uA/V x 0.25 mV x 10 MHz
    assert r["ugf_khz"] == pytest.approx(19.8944, rel=1e-5)
    assert r["vos_mv"] == pytest.approx(1.0, rel=1e-9)
    assert r["irate_ua_ms"] == pytest.approx(40e-6 * 0.0125 * 0.02 * 10e6 * 1e3, rel=1e-6)
    assert r["starts"][1].size == 23 and r["starts"][-1].size == 23
    assert r["starts"][1][0] == pytest.approx(1007e-9 + 200e-9, abs=1e-9)


def test_pm_record_swapped_outputs_fail(tmp_path):
    # a reversed integrator has no offset to print: the record fails
    write_pm_record(tmp_path / "tran.txt", swap_out=True)
    with pytest.raises(MeasureError, match="no integration"):
        mm.pm_record(tmp_path / "tran.txt", 2, 23, 6.05e-6)


def test_pm_record_short_or_missing_record_fails(tmp_path):
    write_pm_record(tmp_path / "tran.txt", t_stop=5.0e-6)
    with pytest.raises(MeasureError, match="ends at"):
        mm.pm_record(tmp_path / "tran.txt", 2, 23, 6.05e-6)
    with pytest.raises(MeasureError):
        mm.pm_record(tmp_path / "none.txt", 2, 23, 6.05e-6)
    write_pm_record(tmp_path / "tran.txt")
    with pytest.raises(MeasureError, match="expected"):
        mm.pm_record(tmp_path / "tran.txt", 2, 22, 6.05e-6)


def test_pm_record_garbled_fails(tmp_path):
    write_pm_record(tmp_path / "tran.txt")
    lines = (tmp_path / "tran.txt").read_text().splitlines()
    lines[100] = lines[100][:-4]
    lines[101] = lines[101].replace("e-", "x-", 1)
    (tmp_path / "tran.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        mm.pm_record(tmp_path / "tran.txt", 2, 23, 6.05e-6)


def test_same_windows(tmp_path):
    write_pm_record(tmp_path / "a.txt")
    write_pm_record(tmp_path / "b.txt", shift=2e-9)
    write_pm_record(tmp_path / "c.txt", shift=8e-9, t_stop=6.06e-6)
    a = mm.pm_record(tmp_path / "a.txt", 2, 23, 6.05e-6)
    b = mm.pm_record(tmp_path / "b.txt", 2, 23, 6.05e-6)
    c = mm.pm_record(tmp_path / "c.txt", 2, 23, 6.05e-6)
    mm.same_windows(a, b)
    mm.same_windows(b, a)
    with pytest.raises(MeasureError, match="apart"):
        mm.same_windows(a, c)
    with pytest.raises(MeasureError, match="apart"):
        mm.same_windows(c, a)


def test_ugf_err_pct_both_orders():
    assert mm.ugf_err_pct(21.0, 20.0) == pytest.approx(5.0, rel=1e-12)
    assert mm.ugf_err_pct(20.0, 21.0) == pytest.approx(100 / 21, rel=1e-12)
    assert mm.ugf_err_pct(10.0, 20.0) == pytest.approx(50.0, rel=1e-12)
    with pytest.raises(MeasureError):
        mm.ugf_err_pct(20.0, -20.0)


# ---- the long records: per-cycle steps over the output range --------------------

def write_cycles(path, rows):
    lines = ["n t_s rsti vs vod vocm ioutp ioutn"]
    for n, (rsti, vs, vod) in enumerate(rows):
        lines.append(f"{n} {5.5e-9 + n * 1e-7:.9e} {rsti} {vs:.12e} {vod:.12e} 0.7 1e-05 1e-05")
    path.write_text("\n".join(lines) + "\n")


def test_cycle_steps_known_answer(tmp_path):
    write_cycles(tmp_path / "c.txt", [(1, 0.02, 0.0), (1, 0.02, 0.0), (0, 0.02, 2e-4),
                                      (0, -0.02, 1e-4), (1, -0.02, 0.0), (0, 0.02, 3e-4)])
    level, step, vs = mm.cycle_steps(mm.cycle_table(tmp_path / "c.txt"))
    assert level == pytest.approx([0.0, 2e-4, 0.0])
    assert step == pytest.approx([2e-4, -1e-4, 3e-4])
    assert vs == pytest.approx([0.02, -0.02, 0.02])


def test_cycle_table_garbled_or_missing_fails(tmp_path):
    write_cycles(tmp_path / "c.txt", [(1, 0.02, 0.0), (0, 0.02, 2e-4), (0, 0.02, 4e-4)])
    lines = (tmp_path / "c.txt").read_text().splitlines()
    lines[2] = "2" + lines[2][1:]                         # cycle numbers 0, 2, 2
    (tmp_path / "c.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="count"):
        mm.cycle_table(tmp_path / "c.txt")
    with pytest.raises(MeasureError):
        mm.cycle_table(tmp_path / "none.txt")
    write_cycles(tmp_path / "c.txt", [(1, 0.02, 0.0), (1, 0.02, 0.0)])
    with pytest.raises(MeasureError, match="out of reset"):
        mm.cycle_steps(mm.cycle_table(tmp_path / "c.txt"))


def sweep(a=0.0125, vid=0.02, leak_pos=0.0, leak_neg=0.0, top=0.26):
    """Steps of a sweep up at +vid and down at -vid over -top..top: the
    step is a(+-vid) - leak_p * L / 0.25 * a vid (so that leak_p is the
    deviation at +250 mV as a fraction)."""
    lv = np.linspace(-top, top, int(round(2 * top / 0.002)) + 1)
    d = a * vid
    sp = d - leak_pos * lv / 0.25 * d
    sn = -d - leak_neg * lv / 0.25 * d
    return (np.concatenate([lv, lv[::-1] + 1e-6]), np.concatenate([sp, sn[::-1]]),
            np.concatenate([np.full(lv.size, vid), np.full(lv.size, -vid)]))


def test_sweep_dev_known_answer():
    r = mm.sweep_dev(*sweep(leak_pos=0.004, leak_neg=0.001), 0.02)
    assert r["dev_pct"] == pytest.approx(0.4, rel=1e-3)
    assert r["worst_sign"] == 1 and abs(r["worst_level_mv"]) == pytest.approx(250, abs=3)
    assert r["d"] == pytest.approx(0.0125 * 0.02, rel=1e-6)


def test_sweep_dev_worst_in_both_orders():
    r = mm.sweep_dev(*sweep(leak_pos=0.001, leak_neg=0.006), 0.02)
    assert r["dev_pct"] == pytest.approx(0.6, rel=1e-3) and r["worst_sign"] == -1
    r = mm.sweep_dev(*sweep(leak_pos=0.006, leak_neg=0.001), 0.02)
    assert r["dev_pct"] == pytest.approx(0.6, rel=1e-3) and r["worst_sign"] == 1


def test_sweep_dev_swapped_sign_or_short_sweep_fails():
    lv, st, vs = sweep()
    with pytest.raises(MeasureError, match="<= 0"):
        mm.sweep_dev(lv, -st, vs, 0.02)
    with pytest.raises(MeasureError, match="cover"):
        mm.sweep_dev(*sweep(top=0.2), 0.02)
    with pytest.raises(MeasureError, match="cover"):
        mm.sweep_dev(lv, st, vs, 0.01)


def test_model_bench_outside_signoff_fails(tmp_path):
    # without signoff's environment the bench runs nothing and prints no figure
    import os
    import subprocess
    import sys
    from pathlib import Path
    root = Path(__file__).resolve().parent.parent
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    out = subprocess.run([sys.executable, str(root / "model/run.py")], cwd=root, env=env,
                         capture_output=True, text=True)
    assert out.returncode == 1
    assert "SIGNOFF_DIR is not set" in out.stderr and " = " not in out.stdout


def test_model_short_bench_outside_signoff_fails(tmp_path):
    # the short bench (--blocks) as well; an unknown option, even an
    # abbreviation of --blocks, runs nothing
    import os
    import subprocess
    import sys
    from pathlib import Path
    root = Path(__file__).resolve().parent.parent
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    out = subprocess.run([sys.executable, str(root / "model/run.py"), "--blocks"], cwd=root,
                         env=env, capture_output=True, text=True)
    assert out.returncode == 1
    assert "SIGNOFF_DIR is not set" in out.stderr and " = " not in out.stdout
    env.update(SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER="h", SIGNOFF_NETLIST="n",
               SIGNOFF_CORNER="tt")
    out = subprocess.run([sys.executable, str(root / "model/run.py"), "--block"], cwd=root,
                         env=env, capture_output=True, text=True)
    assert out.returncode == 2 and " = " not in out.stdout
    assert not list(tmp_path.iterdir())
