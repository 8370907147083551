"""Tests of measure.spicedata: wrdata tables and printed figures."""

from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError, integrator
from measure.spicedata import read_figures, read_table

CASES = Path(__file__).parent / "cases"
TRAN = CASES / "wrdata_tran.txt"   # written by ngspice from cases/wrdata_rc.sp
AC = CASES / "wrdata_ac.txt"

GOOD = (" time            v(xdut.outp)    i(vdd)\n"
        " 0.00000000e+00  1.00000000e-01 -2.00000000e-06\n"
        " 1.00000000e-07  1.50000000e-01 -3.00000000e-06\n"
        " 2.00000000e-07  2.00000000e-01 -4.00000000e-06\n")


def write(tmp_path, text):
    p = tmp_path / "w.txt"
    p.write_text(text)
    return p


def test_ngspice_transient_known_ramp():
    d = read_table(TRAN, ["time", "v(in)", "v(xdut.outp)", "i(v1)"])
    assert list(d) == ["time", "v(in)", "v(xdut.outp)", "i(v1)"]
    assert integrator.slope(d["time"], d["v(xdut.outp)"]) == pytest.approx(500.0, rel=1e-6)
    assert integrator.values_at(d["time"], d["v(xdut.outp)"], 0.5e-3) == pytest.approx(0.25, rel=1e-6)
    assert np.all(d["i(v1)"][1:] < 0)


def test_ngspice_ac_complex_pair():
    d = read_table(AC, ["frequency", "v(out)"])
    f, v = d["frequency"], d["v(out)"]
    assert f.dtype == float and v.dtype == complex
    exact = 1.0 / (1.0 + 1j * f / (1.0 / (2 * np.pi * 1e3 * 1e-6)))
    assert np.allclose(v, exact, rtol=1e-6)          # real part first, then imaginary


def test_good_inline_table(tmp_path):
    d = read_table(write(tmp_path, GOOD), ["v(xdut.outp)"])
    assert d["v(xdut.outp)"] == pytest.approx([0.1, 0.15, 0.2])
    assert d["i(vdd)"][2] == pytest.approx(-4e-6)


@pytest.mark.parametrize("text", [
    "",                                                       # empty
    "\n  \n",                                                 # blank lines only
    GOOD.replace("v(xdut.outp)", "v(xdut.outn)"),            # required name absent
    GOOD.replace("1.50000000e-01", "nan"),                    # ngspice nan
    GOOD.replace("1.50000000e-01", "-inf"),
    GOOD.replace("1.50000000e-01", "1.5O000000e-01"),         # garbled field
    GOOD.replace(" -3.00000000e-06", ""),                     # ragged row
    GOOD + " 3.0e-07  2.5e-01\n",                             # truncated last row
    "".join(GOOD.splitlines(True)[:2]),                       # one data row
    "".join(GOOD.splitlines(True)[1:]),                       # no header (wr_vecnames unset)
    " time v(xdut.outp) time i(vdd)\n 0 1 0 2\n 1 2 1 3\n",   # wr_singlescale unset
])
def test_bad_tables_raise(tmp_path, text):
    with pytest.raises(MeasureError):
        read_table(write(tmp_path, text), ["v(xdut.outp)"])


def test_missing_file_raises(tmp_path):
    with pytest.raises(MeasureError):
        read_table(tmp_path / "absent.txt", ["time"])


LOG = """Circuit: * ugf bench
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
vmax                =  9.999716e-01 at=  2.512000e-04
ugf_khz = 19.894
vos_mv = -3.0e-01
g[0] = -1.71115e-02
"""


def test_read_figures_good():
    fig = read_figures(LOG)
    assert fig == {"vmax": pytest.approx(0.9999716), "ugf_khz": 19.894,
                   "vos_mv": -0.3, "g[0]": pytest.approx(-0.0171115)}


@pytest.mark.parametrize("line", [
    "ugf_khz = ",               # echo of a NaN or an unset variable prints nothing
    "ugf_khz = nan",
    "ugf_khz = 1.9.894",
    "ugf_khz = 19.894 garbage",
    "ugf_khz = 19.9\nugf_khz = 20.1",   # one name, two values
    "no figure here",
])
def test_read_figures_garbled_raises(line):
    with pytest.raises(MeasureError):
        read_figures(line)
