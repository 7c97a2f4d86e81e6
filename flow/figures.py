import argparse
import json
import re
import sys
from pathlib import Path

RULES = ("max slew", "max capacitance", "max fanout")


class ReportError(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: missing")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise ReportError(f"{path}: empty")
    return text


def single(pattern, text, what, source):
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise ReportError(f"{source}: expected one {what}, found {len(found)}")
    return found[0]


# CORNER REPORT
def corner_figures(text, source="corner report"):
    number = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"
    setup = float(single(rf"^worst slack max {number}\s*$", text, "setup slack", source))
    hold = float(single(rf"^worst slack min {number}\s*$", text, "hold slack", source))
    rules = {}
    for rule in RULES:
        rules[rule] = int(single(rf"^{rule} violation count (\d+)\s*$", text, f"{rule} count", source))
    return {"setup": setup, "hold": hold, "rules": rules}


# DETAILED ROUTE
def route_violations(text, source="route metrics"):
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise ReportError(f"{source}: not JSON ({error})") from None
    count = metrics.get("detailedroute__route__drc_errors") if isinstance(metrics, dict) else None
    if not isinstance(count, int) or isinstance(count, bool) or count < 0:
        raise ReportError(f"{source}: no count of routing violations")
    return count


# POWER
def total_power_mw(text, source="power report"):
    number = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"
    row = single(rf"^Total\s+{number}\s+{number}\s+{number}\s+{number}\s+100\.0%\s*$",
                 text, "total row", source)
    internal, switching, leakage, total = (float(value) for value in row)
    if total <= 0 or abs(internal + switching + leakage - total) > 1e-3 * total:
        raise ReportError(f"{source}: total row does not add up")
    return total * 1e3


def figures(corner_texts, route_text, power_text):
    if not corner_texts:
        raise ReportError("no corner reports")
    corners = [corner_figures(text, name) for name, text in corner_texts.items()]
    worst_rules = {rule: max(corner["rules"][rule] for corner in corners) for rule in RULES}
    return {
        "setup_slack_ns": min(corner["setup"] for corner in corners),
        "hold_slack_ns": min(corner["hold"] for corner in corners),
        "violations": route_violations(route_text) + sum(worst_rules.values()),
        "power_mw": total_power_mw(power_text),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of the routed logic")
    parser.add_argument("--corner", action="append", required=True, help="timing report of one corner")
    parser.add_argument("--route", required=True, help="metrics JSON of detailed route")
    parser.add_argument("--power", required=True, help="power report at the typical corner")
    args = parser.parse_args(argv)

    try:
        result = figures({name: read(name) for name in args.corner}, read(args.route), read(args.power))
    except ReportError as error:
        print(f"flow figures: {error}", file=sys.stderr)
        return 1

    print(f"setup_slack_ns = {result['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {result['hold_slack_ns']:.4f}")
    print(f"violations = {result['violations']}")
    print(f"power_mw = {result['power_mw']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
