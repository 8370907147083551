"""Tests of the real-number model (model/baudrel.sv) in Icarus, through its
testbench (model/tb_baudrel.sv): each cycle's step against the model's
equation with known parameters, the reset, the correction currents, the
common mode's relaxation, and the failures that the bench must see. Needs
iverilog and vvp on the PATH: without them these tests fail."""

import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError
from measure import model as mm
from measure.spicedata import read_table

ROOT = Path(__file__).resolve().parent.parent
SV = [ROOT / "model/tb_baudrel.sv", ROOT / "model/baudrel.sv", ROOT / "rtl/phasegen.sv"]

# known parameters: finite, unequal gains so that the leak and its
# interpolation show; an offset of 1 mV; Gm falling more at -250 mV
P = {"A_STEP": 0.0125, "K_SHARE": 0.25, "GAIN_M250": 100.0, "GAIN_M125": 200.0,
     "GAIN_0": 400.0, "GAIN_P125": 300.0, "GAIN_P250": 150.0, "VOS": 1e-3, "VCMO": 0.7,
     "CM_KEEP": 0.5, "GM0": 40e-6, "GM_LOW": 36e-6, "GM_HIGH": 38e-6, "I_TAIL": 10e-6}


def gain(v):
    """The model's A(vod): linear between its five levels, held beyond."""
    lv = [-0.25, -0.125, 0.0, 0.125, 0.25]
    g = [P["GAIN_M250"], P["GAIN_M125"], P["GAIN_0"], P["GAIN_P125"], P["GAIN_P250"]]
    return float(np.interp(v, lv, g))


def run(tmp_path, steps, stop_ns, extra=(), params=P):
    if not (tmp_path / "baudrel_params.svh").exists():
        (tmp_path / "baudrel_params.svh").write_text(mm.params_svh(params, "a test"))
    (tmp_path / "stim.txt").write_text(mm.stimulus(steps))
    vvp = tmp_path / "tb.vvp"
    out = subprocess.run(["iverilog", "-g2012", "-I", str(tmp_path), "-o", str(vvp)]
                         + [str(f) for f in SV], capture_output=True, text=True)
    if out.returncode != 0:
        return out.returncode, out.stdout + out.stderr
    run = subprocess.run(["vvp", "-n", str(vvp), "+stim=stim.txt", f"+stop={stop_ns}",
                          "+tran=tran.txt", "+cycles=cycles.txt", *extra],
                         cwd=tmp_path, capture_output=True, text=True)
    return run.returncode, run.stdout + run.stderr


def test_each_step_follows_the_equation(tmp_path):
    # +20 mV through reset, then -500 mV (down past -250 mV), then +500 mV
    # (up past +250 mV): each cycle's step against
    # vod' = vod + a (vs + VOS) - a vod / (k A(vod))
    steps = [(0, 0.02, 0), (100.5, 0.02, 1), (2080.0, -0.5, 1), (7080.0, 0.5, 1)]
    rc, log = run(tmp_path, steps, 19050)
    assert rc == 0, log
    assert mm.icarus_done(log)[1] == 191
    c = mm.cycle_table(tmp_path / "cycles.txt")
    a, k, vos = P["A_STEP"], P["K_SHARE"], P["VOS"]
    out = np.flatnonzero(c["rsti"] == 0)
    assert out[0] == 11                       # ten cycles of RSTI after the release
    n_checked = 0
    for n in out:
        v0 = c["vod"][n - 1]
        want = v0 + a * (c["vs"][n] + vos) - a * v0 / (k * gain(v0))
        assert c["vod"][n] == pytest.approx(want, abs=1e-12)
        n_checked += 1
    assert n_checked > 170
    # the first step out of reset: a (20 mV + 1 mV) = 262.5 uV, no leak at 0
    assert c["vod"][11] == pytest.approx(262.5e-6, abs=1e-12)
    # both ends of the range were reached, where the gain is held
    assert c["vod"].min() < -0.25 and c["vod"].max() > 0.25
    # the reset: zero output, the common mode at VCMO
    assert np.all(c["vod"][:11] == 0.0) and np.all(c["vocm"] == 0.7)


def test_correction_currents(tmp_path):
    steps = [(0, 0.5, 0), (100.5, 0.5, 1)]
    rc, log = run(tmp_path, steps, 9050)
    assert rc == 0, log
    c = mm.cycle_table(tmp_path / "cycles.txt")
    g0, g1, g2 = mm.gm_poly(P["GM0"], P["GM_LOW"], P["GM_HIGH"])
    v = c["vod"]
    iod = np.clip(g0 * v + g1 * v ** 2 / 2 + g2 * v ** 3 / 3, -2 * P["I_TAIL"], 2 * P["I_TAIL"])
    assert v.max() > 0.25
    assert np.allclose(c["ioutp"] - c["ioutn"], iod, rtol=0, atol=1e-15)
    assert np.allclose(c["ioutp"] + c["ioutn"], 2 * P["I_TAIL"], rtol=0, atol=1e-15)
    # at +250 mV: 40 uA/V x 0.25 V = 10 uA less the fall of its slope,
    # 9.81 uA, more into IOUTP than into IOUTN
    i250 = g0 * 0.25 + g1 * 0.25 ** 2 / 2 + g2 * 0.25 ** 3 / 3
    assert 9.7e-6 < i250 < 9.9e-6
    k = np.argmin(np.abs(v - 0.25))
    assert c["ioutp"][k] > c["ioutn"][k]


def test_reset_timing_in_the_waveforms(tmp_path):
    rc, log = run(tmp_path, [(0, 0.02, 0), (100.5, 0.02, 1)], 2050)
    assert rc == 0, log
    d = read_table(tmp_path / "tran.txt", ["p1", "rsti", "outp", "outn", "inp", "inn"])
    t = d["time"]
    fall = t[np.flatnonzero((d["rsti"][:-1] == 1) & (d["rsti"][1:] == 0))[0] + 1]
    # RSTI falls with the tenth CLK rise after the release (1005.5 ns) and P1
    # rises 1.5 ns later: the row at 1006.25 ns has RSTI low and P1 still low
    assert fall == pytest.approx(1006.25e-9, abs=1e-12)
    i = np.flatnonzero(np.isclose(t, 1006.25e-9, rtol=0, atol=1e-13))[0]
    assert d["p1"][i] == 0 and d["p1"][i + 1] == 1
    assert np.allclose(d["inp"] - d["inn"], 0.02) and np.allclose((d["inp"] + d["inn"]) / 2, 0.6)


def test_common_mode_relaxes_by_cm_keep(tmp_path):
    vvp = tmp_path / "cm.vvp"
    src = [ROOT / "tests/cases/model_cm_kick.sv", ROOT / "model/baudrel.sv",
           ROOT / "rtl/phasegen.sv"]
    out = subprocess.run(["iverilog", "-g2012", "-o", str(vvp)] + [str(f) for f in src],
                         capture_output=True, text=True)
    assert out.returncode == 0, out.stdout + out.stderr
    out = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True)
    assert out.returncode == 0
    v = [float(ln.split()[2]) for ln in out.stdout.splitlines() if ln.startswith("vocm =")]
    assert len(v) == 6
    # set to 0.5 V mid-cycle 5 after reset; each P1 halves the error:
    # read before the first P1, then after one, two, ... P1s
    assert v == pytest.approx([0.7 - 0.2 * 0.5 ** n for n in range(6)], abs=1e-12)


def test_input_common_mode_outside_its_range_fails(tmp_path):
    rc, log = run(tmp_path, [(0, 0.02, 0), (100.5, 0.02, 1)], 2050, extra=["+vicm=0.9"])
    with pytest.raises(MeasureError, match="outside"):
        mm.icarus_done(log)


def test_garbled_stimulus_fails(tmp_path):
    (tmp_path / "baudrel_params.svh").write_text(mm.params_svh(P, "a test"))
    rc, log = run(tmp_path, [(0, 0.02, 0), (100.5, 0.02, 1)], 2050)
    assert rc == 0
    (tmp_path / "stim.txt").write_text("0 0.02 0\n100.5 x 1\n")
    out = subprocess.run(["vvp", "-n", str(tmp_path / "tb.vvp"), "+stim=stim.txt", "+stop=2050"],
                         cwd=tmp_path, capture_output=True, text=True)
    assert out.returncode != 0
    with pytest.raises(MeasureError):
        mm.icarus_done(out.stdout + out.stderr)


def test_missing_parameter_fails(tmp_path):
    # iverilog only warns of an undefined macro; the testbench stops on it,
    # and the bench's reading of the log fails on both
    (tmp_path / "baudrel_params.svh").write_text(
        mm.params_svh(P, "a test").replace("`define BR_VOS", "// `define BR_VOS"))
    rc, log = run(tmp_path, [(0, 0.02, 0), (100.5, 0.02, 1)], 2050)
    assert rc != 0 and "BR_VOS" in log
    with pytest.raises(MeasureError):
        mm.icarus_done(log)


# ---- the short model bench's offset (model/run.py, MODEL_VOS_SHORT) -----------

def load_run():
    """model/run.py as a module: the benches' own run_model and model_record."""
    import importlib.util
    spec = importlib.util.spec_from_file_location("model_run", ROOT / "model/run.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


# the parameters of the short bench's run at slow (signoff sim
# signoff/baudrel.toml model_blocks --corner slow, on the extracted share):
# the lowest gains of the three corners, so the largest finite-gain leak
P_SLOW = {"A_STEP": 0.01328040587, "K_SHARE": 0.25, "GAIN_M250": 14284.0,
          "GAIN_M125": 19824.9, "GAIN_0": 21369.6, "GAIN_P125": 19824.9, "GAIN_P250": 14284.0,
          "VOS": 0.0, "VCMO": 0.722551, "CM_KEEP": 0.6667116556, "GM0": 3.964045479e-05,
          "GM_LOW": 3.801196965e-05, "GM_HIGH": 3.801193794e-05, "I_TAIL": 9.397021637e-06}


def bench_ugf(tmp_path, run, name, vos, gain_scale=1.0, a_scale=1.0):
    """The model on the benches' +-20 mV stimulus, read as they read it."""
    p = dict(P_SLOW, VOS=vos, A_STEP=P_SLOW["A_STEP"] * a_scale)
    for k in p:
        if k.startswith("GAIN_"):
            p[k] = P_SLOW[k] * gain_scale
    folder = tmp_path / name
    folder.mkdir()
    return run.model_record(folder, p, "a test")


def test_offset_leaves_the_short_benchs_ugf(tmp_path):
    # the short bench runs the model with VOS 0; the model bench with the
    # transistors' offset. At slow's gains -3 and +3 mV move ugf_khz by
    # under 1e-5 of itself, and the offset does reach the record: its
    # reading vos_mv follows it
    run = load_run()
    r0 = bench_ugf(tmp_path, run, "vos0", 0.0)
    for vos in (3e-3, -3e-3):
        r = bench_ugf(tmp_path, run, f"vos{vos:+g}", vos)
        assert r["ugf_khz"] == pytest.approx(r0["ugf_khz"], rel=1e-5)
        assert r["vos_mv"] == pytest.approx(1e3 * vos, abs=0.01)
        assert r["s_pos"] != pytest.approx(r0["s_pos"], rel=0.1)
    # a fs / (2 pi) of slow's a, 21.136 kHz, less the leak's 1e-6
    assert r0["ugf_khz"] == pytest.approx(mm.fu_khz(P_SLOW["A_STEP"], 10e6), rel=1e-5)
    assert r0["ugf_khz"] == pytest.approx(21.1364, rel=1e-5)


def test_offset_reaches_ugf_only_through_the_leak(tmp_path):
    # why: the differenced slopes cancel VOS exactly when the OTA's gain is
    # unbounded (no leak), and VOS shows in ugf_khz when the gain is made
    # a thousand times lower (A 14-21, a leak of about 1/300 a cycle)
    run = load_run()
    inf = {v: bench_ugf(tmp_path, run, f"inf{v:+g}", v, gain_scale=1e20)["ugf_khz"]
           for v in (0.0, 3e-3, -3e-3)}
    assert inf[3e-3] == pytest.approx(inf[0.0], rel=1e-10)
    assert inf[-3e-3] == pytest.approx(inf[0.0], rel=1e-10)
    low = {v: bench_ugf(tmp_path, run, f"low{v:+g}", v, gain_scale=1e-3)["ugf_khz"]
           for v in (0.0, 3e-3, -3e-3)}
    assert low[3e-3] / low[0.0] - 1.0 > 1e-3
    assert low[-3e-3] / low[0.0] - 1.0 < -1e-3


def test_short_benchs_ugf_follows_the_step(tmp_path):
    # the figure that the Cint fault must move: a 2% larger a, 2% more ugf;
    # half the step, half the ugf
    run = load_run()
    r0 = bench_ugf(tmp_path, run, "a1", 0.0)["ugf_khz"]
    assert bench_ugf(tmp_path, run, "a102", 0.0, a_scale=1.02)["ugf_khz"] / r0 \
        == pytest.approx(1.02, rel=1e-4)
    assert bench_ugf(tmp_path, run, "a05", 0.0, a_scale=0.5)["ugf_khz"] / r0 \
        == pytest.approx(0.5, rel=1e-4)
