"""Tests of model/run.py's deck runner on a small ngspice deck (ngspice is
one of the tools that CI checks for)."""

import pytest

from measure import MeasureError
from model import run


@pytest.fixture
def outer(monkeypatch):
    monkeypatch.setitem(run.DECKS, "case", ("tests/cases/model_root_outer.sp", None))


def test_nested_root_include_runs(tmp_path, outer, monkeypatch):
    """A body whose included file includes another by $ROOT runs: ngspice
    gets ROOT in its environment (the model bench failed in CI when the
    fixture came to include the reference by $ROOT)."""
    monkeypatch.delenv("ROOT", raising=False)
    (tmp_path / "h.spice").write_text("* header\n")
    (tmp_path / "n.spice").write_text("* netlist\n")
    log = run.run_deck("case", tmp_path, tmp_path / "h.spice", tmp_path / "n.spice", "tt")
    text = log.read_text()
    # 1 V over 1k and 3k: v(a) = 0.75 V
    assert "v(a) = 7.500000e-01" in text, text


def test_missing_include_fails(tmp_path, monkeypatch):
    """A body whose include is not there fails: ngspice's error is a miss."""
    bad = tmp_path / "bad.sp"
    bad.write_text(".include $ROOT/tests/cases/no_such_file.sp\n.control\nop\n.endc\n.end\n")
    monkeypatch.setitem(run.DECKS, "bad", (str(bad), None))
    (tmp_path / "h.spice").write_text("* header\n")
    (tmp_path / "n.spice").write_text("* netlist\n")
    with pytest.raises(MeasureError):
        run.run_deck("bad", tmp_path, tmp_path / "h.spice", tmp_path / "n.spice", "tt")
