import json
import re
import sys
from pathlib import Path

STAGES = Path("sky130hd/tsense_ctrl/base")
CORNERS = ("slow", "fast")

NUMBER = r"-?\d+(?:\.\d+)?"
BOX = re.compile(rf"\tbbox = \(\s*{NUMBER},\s*{NUMBER}\s*\) - \(\s*{NUMBER},\s*{NUMBER}\s*\) on Layer \S+")
ANTENNA_LINES = (
    re.compile(r"Net: \S+"),
    re.compile(r"  Pin: +\S+ \(\S+\)"),
    re.compile(r"    Layer: \S+"),
    re.compile(rf"      (?:Partial|Cumulative) area ratio: +{NUMBER}"),
    re.compile(rf"      Required ratio: +{NUMBER} \([A-Za-z ]+\) ?(?:\(VIOLATED\))?"),
)
SLACK = re.compile(r"worst slack (max|min) (\S+)")


class ReportError(Exception):
    pass


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from None


def garbled(path, number, line):
    return ReportError(f"{path}:{number}: unexpected line {line!r}")


def drc_violations(path):
    """Entries of the detailed router's DRC report, each with its box."""
    count = 0
    boxed = True
    for number, line in enumerate(read(path).splitlines(), 1):
        if not line.strip():
            continue
        if line.startswith("violation type: ") and boxed:
            count += 1
            boxed = False
        elif count and not boxed and BOX.fullmatch(line.rstrip()):
            boxed = True
        elif not (count and line.startswith("\tsrcs: ")):
            raise garbled(path, number, line)
    if not boxed:
        raise ReportError(f"{path}: the last violation has no box")
    return count


def antenna_violations(path):
    """Nets of check_antennas' report with at least one violated ratio."""
    nets = set()
    net = None
    for number, line in enumerate(read(path).splitlines(), 1):
        if not line.strip():
            continue
        if not any(pattern.fullmatch(line.rstrip()) for pattern in ANTENNA_LINES):
            raise garbled(path, number, line)
        if line.startswith("Net: "):
            net = line.split()[1]
        elif net is None:
            raise garbled(path, number, line)
        elif line.rstrip().endswith("(VIOLATED)"):
            nets.add(net)
    return len(nets)


def route_metrics(path):
    """The router's own final DRC and antenna counts, to cross-check the reports."""
    try:
        metrics = json.loads(read(path))
        counts = [metrics[f"detailedroute__{key}"] for key in ("route__drc_errors", "antenna__violating__nets")]
    except (ValueError, KeyError, TypeError) as error:
        raise ReportError(f"{path}: no final DRC and antenna counts ({error})") from None
    if not all(isinstance(count, int) and count >= 0 for count in counts):
        raise ReportError(f"{path}: counts are not whole numbers: {counts}")
    return tuple(counts)


def slacks(path):
    """Worst setup and hold slack in ns from one corner's OpenSTA log; check_setup must be silent."""
    text = read(path)
    found = re.findall(r"^check_setup begin\n(.*?)^check_setup end$", text, re.M | re.S)
    if len(found) != 1:
        raise ReportError(f"{path}: no complete check_setup section")
    if found[0].strip():
        raise ReportError(f"{path}: check_setup reports {found[0].strip().splitlines()[0]!r}")
    worst = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith("worst slack"):
            continue
        match = SLACK.fullmatch(line.strip())
        if not match or match[1] in worst or not re.fullmatch(NUMBER, match[2]):
            raise garbled(path, number, line)
        worst[match[1]] = float(match[2])
    if set(worst) != {"max", "min"}:
        raise ReportError(f"{path}: missing worst slack for {sorted({'max', 'min'} - set(worst))}")
    return worst["max"], worst["min"]


def figures(work):
    work = Path(work)
    reports = work / "reports" / STAGES
    drc = drc_violations(reports / "5_route_drc.rpt")
    antennas = antenna_violations(reports / "drt_antennas.log")
    metrics = route_metrics(work / "logs" / STAGES / "5_2_route.json")
    if (drc, antennas) != metrics:
        raise ReportError(f"reports give {drc} DRC and {antennas} antenna violations, the router's metrics {metrics}")
    corners = {corner: slacks(work / "sta" / f"{corner}.log") for corner in CORNERS}
    return {
        "drc": drc,
        "antennas": antennas,
        "corners": corners,
        "route_violations": drc + antennas,
        "setup_slack_ns": min(setup for setup, _ in corners.values()),
        "hold_slack_ns": min(hold for _, hold in corners.values()),
    }


def main(arguments):
    if len(arguments) != 1:
        print("usage: python3 -m flow.reports WORK_HOME", file=sys.stderr)
        return 2
    try:
        found = figures(arguments[0])
    except ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print(f"routing: {found['drc']} DRC and {found['antennas']} antenna violations")
    for corner, (setup, hold) in found["corners"].items():
        print(f"{corner} corner: setup slack {setup:.4f} ns, hold slack {hold:.4f} ns")
    print(f"route_violations = {found['route_violations']}")
    print(f"setup_slack_ns = {found['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {found['hold_slack_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
