"""Figures of the flow bench from the stock OpenROAD flow's final reports.

    python3 -m measure.flow WORK_HOME

WORK_HOME is the flow's work folder (flow/run.sh: build/flow). Read under
it, for ihp-sg13g2/phasegen/base:

- logs/.../5_2_route.json, the detailed router's metrics: its DRC count
  after the last iteration, and the pins that break the antenna rules in
  the router's own check after antenna repair;
- logs/.../6_report.json, the final report's metrics (routed design,
  extracted parasitics): the pins over Liberty's max slew, max capacitance
  and max fanout, and the worst setup and hold slack over the corners;
- reports/.../6_corner_slack.rpt, written by flow/corner_slack.tcl in the
  same session: for each corner and check, OpenSTA's worst slack of each
  path group (report_checks -format slack_only, ns);
- reports/.../6_drc.lyrdb, the platform's KLayout DRC deck on the final
  GDS, its global density rules off (flow/run.sh).

Printed, as `name = number`:
  violations      route DRC + antenna pins + max slew + max capacitance +
                  max fanout pins + items of the DRC deck
  setup_slack_ns  the worst setup slack of the corners slow and fast
  hold_slack_ns   the worst hold slack of the two
with the SDC's 5% derates, since the flow times with them. A missing file,
key, corner or table, a value that does not parse, or slacks in the table
that disagree with the metrics' worst end the run with a message on stderr
and a non-zero exit; no figure is printed then.
"""

import json
import math
import re
import sys
import xml.etree.ElementTree as ET
from pathlib import Path

from measure import MeasureError

BASE = Path("ihp-sg13g2") / "phasegen" / "base"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
# a slack in the table agrees with the metrics' worst when within this much
# (the table prints 4 digits in ns)
AGREE_NS = 0.001

ROUTE_KEYS = {
    "route_drc": "detailedroute__route__drc_errors",
    "antenna_pins": "detailedroute__antenna__violating__pins",
}
FINISH_KEYS = {
    "max_slew": "finish__timing__drv__max_slew",
    "max_cap": "finish__timing__drv__max_cap",
    "max_fanout": "finish__timing__drv__max_fanout",
}
WS_KEYS = {"setup": "finish__timing__setup__ws", "hold": "finish__timing__hold__ws"}

NUMBER = re.compile(r"^-?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


def _number(text, where):
    """A finite float from a plain decimal, else MeasureError."""
    if not NUMBER.match(text):
        raise MeasureError(f"{where}: {text!r} is not a number")
    x = float(text)
    if not math.isfinite(x) or abs(x) > 1e6:
        raise MeasureError(f"{where}: {text!r} is not a finite slack")
    return x


def read_metrics(path):
    """The metrics JSON of one stage, as a dict."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    try:
        d = json.loads(path.read_text())
    except ValueError as exc:
        raise MeasureError(f"{path}: not JSON: {exc}") from exc
    if not isinstance(d, dict):
        raise MeasureError(f"{path}: not a JSON object")
    return d


def metric_count(d, key, where):
    """A count from a metrics dict: a non-negative integer."""
    if key not in d:
        raise MeasureError(f"{where}: no {key}")
    v = d[key]
    if isinstance(v, bool) or not isinstance(v, (int, float)) or v != int(v) or v < 0:
        raise MeasureError(f"{where}: {key} = {v!r} is not a count")
    return int(v)


def metric_slack(d, key, where):
    """A slack (ns) from a metrics dict: a finite number."""
    if key not in d:
        raise MeasureError(f"{where}: no {key}")
    v = d[key]
    if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v) \
            or abs(v) > 1e6:
        raise MeasureError(f"{where}: {key} = {v!r} is not a slack")
    return float(v)


def read_corner_slack(path):
    """{(corner, check): worst slack over the path groups} from 6_corner_slack.rpt.

    The file is a heading 'corner NAME setup|hold' before each table of
    OpenSTA's report_checks -format slack_only: a 'Group  Slack' line, a
    line of dashes and one 'GROUP SLACK' line a path group. Every line must
    be one of these or blank; every heading needs at least one group.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    tables = {}
    key = None
    for n, line in enumerate(path.read_text().splitlines(), 1):
        where = f"{path}:{n}"
        words = line.split()
        if not words or words == ["Group", "Slack"] or set(line.strip()) == {"-"}:
            continue
        if words[0] == "corner":
            if len(words) != 3 or words[1] not in CORNERS or words[2] not in CHECKS:
                raise MeasureError(f"{where}: unknown heading {line.strip()!r}")
            key = (words[1], words[2])
            if key in tables:
                raise MeasureError(f"{where}: {key[0]} {key[1]} given twice")
            tables[key] = []
            continue
        if key is None:
            raise MeasureError(f"{where}: a line before the first heading: {line.strip()!r}")
        if len(words) < 2:
            raise MeasureError(f"{where}: not a 'group slack' line: {line.strip()!r}")
        tables[key].append(_number(words[-1], where))
    worst = {}
    for corner in CORNERS:
        for check in CHECKS:
            values = tables.get((corner, check))
            if values is None:
                raise MeasureError(f"{path}: no table for {corner} {check}")
            if not values:
                raise MeasureError(f"{path}: {corner} {check}: no path group (nothing timed)")
            worst[(corner, check)] = min(values)
    return worst


def read_drc_items(path):
    """{rule: count} of the items in a KLayout report database (.lyrdb)."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    try:
        root = ET.parse(path).getroot()
    except ET.ParseError as exc:
        raise MeasureError(f"{path}: not a report database: {exc}") from exc
    if root.tag != "report-database":
        raise MeasureError(f"{path}: root <{root.tag}>, not <report-database>")
    categories = root.find("categories")
    if categories is None or not list(categories):
        raise MeasureError(f"{path}: no <categories>: the deck ran no rule")
    items = root.find("items")
    if items is None:
        raise MeasureError(f"{path}: no <items>")
    counts = {}
    for item in items:
        rule = (item.findtext("category") or "").strip().strip("'")
        if not rule:
            raise MeasureError(f"{path}: an item without a category")
        counts[rule] = counts.get(rule, 0) + 1
    return counts


def measure(work):
    """(figures, parts, slacks, drc items by rule) of the flow in the folder work."""
    work = Path(work)
    logs, reports = work / "logs" / BASE, work / "reports" / BASE
    route = read_metrics(logs / "5_2_route.json")
    finish = read_metrics(logs / "6_report.json")
    parts = {name: metric_count(route, key, "5_2_route.json") for name, key in ROUTE_KEYS.items()}
    parts.update({name: metric_count(finish, key, "6_report.json")
                  for name, key in FINISH_KEYS.items()})
    drc = read_drc_items(reports / "6_drc.lyrdb")
    parts["drc_deck"] = sum(drc.values())

    slacks = read_corner_slack(reports / "6_corner_slack.rpt")
    figures = {"violations": sum(parts.values())}
    for check in CHECKS:
        worst = min(slacks[(c, check)] for c in CORNERS)
        ws = metric_slack(finish, WS_KEYS[check], "6_report.json")
        if abs(worst - ws) > AGREE_NS:
            raise MeasureError(f"{check} slack: {worst} ns in 6_corner_slack.rpt, "
                               f"{ws} ns in 6_report.json ({WS_KEYS[check]})")
        figures[f"{check}_slack_ns"] = worst
    return figures, parts, slacks, drc


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m measure.flow WORK_HOME", file=sys.stderr)
        return 2
    try:
        figures, parts, slacks, drc = measure(argv[0])
    except MeasureError as exc:
        print(f"measure.flow: {exc}", file=sys.stderr)
        return 1
    print("flow: route DRC {route_drc}, antenna pins {antenna_pins}, max slew {max_slew}, "
          "max capacitance {max_cap}, max fanout {max_fanout}, DRC deck items {drc_deck}"
          .format(**parts))
    if drc:
        print("flow: DRC deck rules broken: " + ", ".join(f"{r} ({n})" for r, n in sorted(drc.items())))
    for check in CHECKS:
        print(f"flow: {check} slack (ns): " +
              ", ".join(f"{c} {slacks[(c, check)]:.4f}" for c in CORNERS))
    print(f"violations = {figures['violations']}")
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
