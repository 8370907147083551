"""measure/flow.py: the flow bench's figures from the stock flow's reports.

Each case lays a work folder out as the flow does (logs/ and reports/ under
ihp-sg13g2/phasegen/base) from the excerpts typed in tests/cases/flow_*, in
the formats of the flow's files: the router's and the final report's
metrics JSON, the table that flow/corner_slack.tcl writes, and a KLayout
report database.
The violation parts are 1 (route DRC), 2 (antenna pins), 4, 8, 16 (max
slew, capacitance, fanout pins) and 3 (DRC deck items), so that a part
left out or counted twice gives another sum. Slacks: the worst of unequal
slow and fast values in both orders, a negative slack read as negative; a
missing file and a garbled value must fail.
"""

import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from measure import MeasureError
from measure import flow

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parents[1]


def work(tmp_path, slack="flow_corner_slack.rpt", drc="flow_drc.lyrdb", ws=None,
         route=None, report=None):
    """A flow work folder from the cases; ws = (setup, hold) for 6_report.json."""
    logs = tmp_path / "logs" / flow.BASE
    reports = tmp_path / "reports" / flow.BASE
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    r = json.loads((CASES / "flow_route.json").read_text())
    r.update(route or {})
    (logs / "5_2_route.json").write_text(json.dumps(r))
    f = json.loads((CASES / "flow_report.json").read_text())
    if ws is not None:
        f["finish__timing__setup__ws"], f["finish__timing__hold__ws"] = ws
    f.update(report or {})
    (logs / "6_report.json").write_text(json.dumps(f))
    shutil.copy(CASES / slack, reports / "6_corner_slack.rpt")
    shutil.copy(CASES / drc, reports / "6_drc.lyrdb")
    return tmp_path


def test_known_answer(tmp_path):
    figures, parts, slacks, drc = flow.measure(work(tmp_path))
    assert parts == {"route_drc": 1, "antenna_pins": 2, "max_slew": 4, "max_cap": 8,
                     "max_fanout": 16, "drc_deck": 3}
    assert drc == {"M1.b": 2, "V1.b": 1}
    assert figures["violations"] == 34
    # setup: slow 1.5453 < fast 1.8138; hold: fast 0.1193 < slow 0.2841
    assert figures["setup_slack_ns"] == pytest.approx(1.5453, abs=1e-9)
    assert figures["hold_slack_ns"] == pytest.approx(0.1193, abs=1e-9)
    assert slacks[("slow", "hold")] == pytest.approx(0.2841, abs=1e-9)
    assert slacks[("fast", "setup")] == pytest.approx(1.8138, abs=1e-9)


def test_clean_deck_counts_zero(tmp_path):
    figures, parts, _, drc = flow.measure(
        work(tmp_path, drc="flow_drc_clean.lyrdb",
             route={"detailedroute__route__drc_errors": 0,
                    "detailedroute__antenna__violating__pins": 0},
             report={"finish__timing__drv__max_slew": 0, "finish__timing__drv__max_cap": 0,
                     "finish__timing__drv__max_fanout": 0}))
    assert drc == {}
    assert figures["violations"] == 0


def test_worst_in_the_other_order_and_of_two_groups(tmp_path):
    # setup: fast (groups 1.2 and 0.75) below slow 2.1; hold: slow 0.08 below fast 0.31
    figures, _, slacks, _ = flow.measure(
        work(tmp_path, slack="flow_corner_slack_swapped.rpt", ws=(0.75, 0.08)))
    assert figures["setup_slack_ns"] == pytest.approx(0.75, abs=1e-9)
    assert figures["hold_slack_ns"] == pytest.approx(0.08, abs=1e-9)
    assert slacks[("fast", "setup")] == pytest.approx(0.75, abs=1e-9)


def test_negative_slack_is_negative(tmp_path):
    figures, _, _, _ = flow.measure(
        work(tmp_path, slack="flow_corner_slack_negative.rpt", ws=(-0.25, -0.03)))
    assert figures["setup_slack_ns"] == pytest.approx(-0.25, abs=1e-9)
    assert figures["hold_slack_ns"] == pytest.approx(-0.03, abs=1e-9)


def test_table_that_disagrees_with_metrics_fails(tmp_path):
    # the metrics' worst setup is 0.75 ns but the table's is 1.5453 ns
    with pytest.raises(MeasureError, match="setup slack"):
        flow.measure(work(tmp_path, ws=(0.75, 0.119284)))


@pytest.mark.parametrize("missing", [
    "logs/{b}/5_2_route.json", "logs/{b}/6_report.json",
    "reports/{b}/6_corner_slack.rpt", "reports/{b}/6_drc.lyrdb"])
def test_missing_file_fails(tmp_path, missing):
    w = work(tmp_path)
    (w / missing.format(b=flow.BASE)).unlink()
    with pytest.raises(MeasureError, match="no such file"):
        flow.measure(w)


@pytest.mark.parametrize("key", ["detailedroute__route__drc_errors",
                                 "detailedroute__antenna__violating__pins"])
def test_missing_route_key_fails(tmp_path, key):
    w = work(tmp_path)
    p = w / "logs" / flow.BASE / "5_2_route.json"
    d = json.loads(p.read_text())
    del d[key]
    p.write_text(json.dumps(d))
    with pytest.raises(MeasureError, match=key):
        flow.measure(w)


@pytest.mark.parametrize("value", ["0", 1.5, -1, None, True])
def test_garbled_count_fails(tmp_path, value):
    with pytest.raises(MeasureError, match="not a count"):
        flow.measure(work(tmp_path, report={"finish__timing__drv__max_fanout": value}))


def test_garbled_slack_fails(tmp_path):
    w = work(tmp_path)
    p = w / "reports" / flow.BASE / "6_corner_slack.rpt"
    p.write_text(p.read_text().replace("1.8138", "1.81x8"))
    with pytest.raises(MeasureError, match="not a number"):
        flow.measure(w)


def test_missing_corner_fails(tmp_path):
    w = work(tmp_path)
    p = w / "reports" / flow.BASE / "6_corner_slack.rpt"
    text = p.read_text()
    p.write_text(text[:text.index("corner fast setup")])
    with pytest.raises(MeasureError, match="no table for fast setup"):
        flow.measure(w)


def test_table_without_group_fails(tmp_path):
    w = work(tmp_path)
    p = w / "reports" / flow.BASE / "6_corner_slack.rpt"
    p.write_text(p.read_text().replace("clk                                     0.2841\n", ""))
    with pytest.raises(MeasureError, match="slow hold: no path group"):
        flow.measure(w)


def test_garbled_metrics_json_fails(tmp_path):
    w = work(tmp_path)
    (w / "logs" / flow.BASE / "6_report.json").write_text('{"finish__timing__setup__ws": 1.5,')
    with pytest.raises(MeasureError, match="not JSON"):
        flow.measure(w)


def test_truncated_drc_report_fails(tmp_path):
    w = work(tmp_path)
    p = w / "reports" / flow.BASE / "6_drc.lyrdb"
    p.write_text(p.read_text()[:400])
    with pytest.raises(MeasureError, match="not a report database"):
        flow.measure(w)


def test_command_prints_three_figures(tmp_path):
    w = work(tmp_path)
    r = subprocess.run([sys.executable, "-m", "measure.flow", str(w)], cwd=ROOT,
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    figures = [line for line in r.stdout.splitlines() if " = " in line]
    assert figures == ["violations = 34", "setup_slack_ns = 1.5453", "hold_slack_ns = 0.1193"]


def test_command_fails_without_figures(tmp_path):
    w = work(tmp_path)
    (w / "reports" / flow.BASE / "6_corner_slack.rpt").unlink()
    r = subprocess.run([sys.executable, "-m", "measure.flow", str(w)], cwd=ROOT,
                       capture_output=True, text=True)
    assert r.returncode != 0
    assert " = " not in r.stdout
    assert "no such file" in r.stderr
