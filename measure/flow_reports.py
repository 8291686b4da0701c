"""Slack and violation figures from the stock OpenROAD flow's reports."""

import json
import math
import re
import sys
import xml.etree.ElementTree as ElementTree
from collections import Counter
from pathlib import Path

from measure import MeasureError
from measure.cli import Parser, run

CORNERS = ("slow", "fast")

# The platform deck's global density rules. They hold for a whole chip after its fill, and a
# block this small cannot meet them alone (the stock flow has no Activ or GatPoly fill), so
# they are printed but not counted. Every other rule of the deck counts.
DENSITY_RULES = frozenset({
    "AFil.g/g1", "AFil.g2/g3", "GFil.g",
    "M1.j/k", "M2.j/k", "M3.j/k", "M4.j/k", "M5.j/k",
    "M1Fil.h/k", "M2Fil.h/k", "M3Fil.h/k", "M4Fil.h/k", "M5Fil.h/k",
    "TM1.c/d", "TM2.c/d",
})

SLACK_LINE = re.compile(r"(\w+) (setup|hold) (\S+)")


def _read(path):
    try:
        return Path(path).read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot be read ({error})") from error


def corner_slacks(text):
    """Slack in ns by (corner, check) from the corner slack table."""
    slacks = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = SLACK_LINE.fullmatch(line.strip())
        if not match:
            raise MeasureError(f"slack table line {number} is not 'corner check slack': {line!r}")
        corner, check, value = match.groups()
        if value == "none":
            raise MeasureError(f"no constrained {check} path at the {corner} corner")
        try:
            slack = float(value)
        except ValueError:
            raise MeasureError(f"slack table line {number} has no number: {line!r}") from None
        if not math.isfinite(slack):
            raise MeasureError(f"slack table line {number} is not finite: {line!r}")
        if (corner, check) in slacks:
            raise MeasureError(f"{check} slack at the {corner} corner is given twice")
        slacks[corner, check] = slack
    return slacks


def worst_slack(slacks, check, corners=CORNERS):
    missing = [corner for corner in corners if (corner, check) not in slacks]
    if missing:
        raise MeasureError(f"no {check} slack for the {', '.join(missing)} corner")
    return min(slacks[corner, check] for corner in corners)


def route_violations(text):
    """Count of the detailed router's DRC report entries; an empty report is a clean route."""
    count = len(re.findall(r"^violation type: ", text, re.MULTILINE))
    if count == 0 and text.strip():
        raise MeasureError("the routing DRC report holds text but no violation entries")
    return count


def metric(text, key, source):
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise MeasureError(f"{source}: not JSON ({error})") from None
    if not isinstance(metrics, dict) or key not in metrics:
        raise MeasureError(f"{source}: no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise MeasureError(f"{source}: {key} is {value!r}, not a count")
    return value


def drc_items(text):
    """KLayout DRC markers by rule name, from a report database (.lyrdb)."""
    try:
        database = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise MeasureError(f"the DRC report is not a KLayout report database ({error})") from None
    if database.tag != "report-database":
        raise MeasureError("the DRC report is not a KLayout report database")
    categories = database.find("categories")
    items = database.find("items")
    if categories is None or items is None:
        raise MeasureError("the DRC report has no rule list or no item list")

    descriptions = {}
    for category in categories.findall("category"):
        descriptions[category.findtext("name", "")] = category.findtext("description", "")
    if not descriptions:
        raise MeasureError("the DRC report lists no rules")

    counts = Counter()
    for item in items.findall("item"):
        name = item.findtext("category", "").strip("'")
        if name not in descriptions:
            raise MeasureError(f"DRC marker of an unknown rule {name!r}")
        counts[name] += 1

    for name in DENSITY_RULES & set(counts):
        if not re.search(r"density|coverage", descriptions[name], re.IGNORECASE):
            raise MeasureError(f"rule {name} is not a density rule here: {descriptions[name]!r}")
    return counts


def figures(reports, logs):
    reports, logs = Path(reports), Path(logs)

    slacks = corner_slacks(_read(reports / "6_corner_slack.rpt"))

    routing = route_violations(_read(reports / "5_route_drc.rpt"))
    route_metrics = _read(logs / "5_2_route.json")
    routed = metric(route_metrics, "detailedroute__route__drc_errors", "5_2_route.json")
    if routed != routing:
        raise MeasureError(f"the router's DRC report has {routing} entries, its metrics {routed}")
    antenna = metric(route_metrics, "detailedroute__antenna__violating__nets", "5_2_route.json")
    if antenna == 0 and _read(reports / "drt_antennas.log").strip():
        raise MeasureError("the antenna report lists violations that the route metrics do not count")

    finish = _read(logs / "6_report.json")
    electrical = sum(metric(finish, f"finish__timing__drv__{limit}", "6_report.json")
                     for limit in ("max_slew", "max_cap", "max_fanout"))

    markers = drc_items(_read(reports / "6_drc.lyrdb"))
    density = {name: count for name, count in markers.items() if name in DENSITY_RULES}
    layout = sum(count for name, count in markers.items() if name not in DENSITY_RULES)

    return {
        "setup_slack_ns": worst_slack(slacks, "setup"),
        "hold_slack_ns": worst_slack(slacks, "hold"),
        "violations": routing + antenna + electrical + layout,
    }, {
        "routing": routing, "antenna": antenna, "electrical": electrical, "layout": layout,
        "density": density,
    }


def main(argv=None):
    parser = Parser(prog="python3 -m measure.flow_reports",
                    description="Worst slack over the slow and fast corners and the count of "
                                "violations of a finished ORFS run.")
    parser.add_argument("--reports", required=True, help="the run's reports folder")
    parser.add_argument("--logs", required=True, help="the run's logs folder")
    args = parser.parse_args(argv)

    values, parts = figures(args.reports, args.logs)
    density = ", ".join(f"{name} {count}" for name, count in sorted(parts["density"].items()))
    print(f"violations: routing {parts['routing']}, antenna {parts['antenna']}, "
          f"slew, capacitance and fanout {parts['electrical']}, layout DRC {parts['layout']}; "
          f"chip-level density markers not counted: {density or 'none'}", file=sys.stderr)
    print(f"setup_slack_ns = {values['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {values['hold_slack_ns']:.4f}")
    print(f"violations = {values['violations']}")


if __name__ == "__main__":
    run(main)
