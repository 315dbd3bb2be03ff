import json
import math
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

PROJECT_ROOT = Path(__file__).resolve().parent.parent
CONFIG = PROJECT_ROOT / "flow" / "config.mk"
DESIGN = "trim_search"
PLATFORM = "sky130hd"
CORNERS = ("slow", "fast")
THREADS = 2
CHECKS = {"max": "setup", "min": "hold"}

# violations adds the detailed router's stage metrics (logs/.../5_2_route.json,
# written after its last check_antennas) to the markers of the KLayout DRC
# (reports/.../6_drc.lyrdb). Antenna violations are counted by pin, the finer
# of the router's two counts.
ROUTE_COUNTS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__pins")
FLOW_WORST = {"setup": "finish__timing__setup__ws", "hold": "finish__timing__hold__ws"}

_SLACK_LINE = re.compile(r"^(\S+) (max|min) (\S+) (\S+) (\S+)$")


class FlowError(Exception):
    pass


def read_report(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"report not read: {error}") from None


def count(name, value):
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise FlowError(f"{name} is no count: {value!r}")
    return value


def read_metrics(text, name):
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"{name} is not JSON: {error}") from None
    if not isinstance(metrics, dict):
        raise FlowError(f"{name} holds no metrics")
    return metrics


# REPORTS
def route_violations(text):
    """Routing DRC and antenna violations left after detailed routing, from its stage metrics."""
    metrics = read_metrics(text, "route metrics")
    if missing := [key for key in ROUTE_COUNTS if key not in metrics]:
        raise FlowError(f"route metrics lack {', '.join(missing)}")
    return sum(count(key, metrics[key]) for key in ROUTE_COUNTS)


def drc_violations(text):
    """Markers in the flow's KLayout DRC database (6_drc.lyrdb), one for each violation."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise FlowError(f"DRC database is not XML: {error}") from None
    if root.tag != "report-database":
        raise FlowError(f"DRC database starts with <{root.tag}>")
    rules = root.find("categories")
    if rules is None or not rules.findall("category"):
        raise FlowError("DRC database lists no rules, so the deck did not run")
    items = root.find("items")
    if items is None:
        raise FlowError("DRC database has no items section")
    return len(items.findall("item"))


def corner_slacks(text, corners=CORNERS):
    """Worst setup and hold slack in ns at each corner, from the endpoint list of flow/corner_slack.tcl."""
    worst = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = _SLACK_LINE.match(line.strip())
        if not match:
            raise FlowError(f"slack report line {number} is not read: {line!r}")
        corner, delay, _, value, endpoint = match.groups()
        if corner not in corners:
            raise FlowError(f"slack report line {number} names corner {corner!r}")
        try:
            slack = float(value)
        except ValueError:
            raise FlowError(f"slack of {endpoint} is not a number: {value!r}") from None
        if not math.isfinite(slack):
            raise FlowError(f"slack of {endpoint} is {value}")
        key = f"{CHECKS[delay]}_slack_{corner}_ns"
        worst[key] = min(worst.get(key, slack), slack)

    names = [f"{check}_slack_{corner}_ns" for corner in corners for check in ("setup", "hold")]
    if missing := [name for name in names if name not in worst]:
        raise FlowError(f"slack report has no paths for {', '.join(missing)}")
    return {name: worst[name] for name in names}


def check_against_flow(slacks, text):
    """The worst of the corners must equal the flow's own worst slack, which catches a lost corner or unit."""
    metrics = read_metrics(text, "final metrics")
    for check, key in FLOW_WORST.items():
        value = metrics.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise FlowError(f"final metrics lack a number for {key}: {value!r}")
        ours = min(slack for name, slack in slacks.items() if name.startswith(f"{check}_"))
        if abs(ours - value) > max(0.005, 1e-5 * abs(value)):
            raise FlowError(f"worst {check} slack {ours:.4f} ns differs from the flow's {value} ns")


# FLOW RUN
def drc_deck(flow_home, work):
    """A run-time copy of the platform's KLayout DRC deck, on the bench's two threads instead of its own four."""
    text = read_report(Path(flow_home) / "platforms" / PLATFORM / "drc" / f"{PLATFORM}.lydrc")
    text, changed = re.subn(r"^threads\(\d+\)$", f"threads({THREADS})", text, flags=re.M)
    if changed != 1:
        raise FlowError(f"DRC deck sets its threads {changed} times, expected once")
    deck = work / f"{PLATFORM}.lydrc"
    deck.write_text(text)
    return deck


def run_flow(flow_home, work):
    work_home = work / "orfs"
    shutil.rmtree(work_home, ignore_errors=True)
    deck = drc_deck(flow_home, work)
    command = [
        "make", "-f", str(Path(flow_home) / "Makefile"),
        f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work_home}",
        f"NUM_CORES={THREADS}", f"KLAYOUT_DRC_FILE={deck}",
    ]

    # The bench can be started under make -j, whose jobserver would reach the
    # flow's own make through these variables and run its steps side by side.
    environment = {key: value for key, value in os.environ.items()
                   if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
    environment["PWD"] = str(work)

    log = work / "flow.log"
    with log.open("w") as stream:
        for target in ("all", "drc"):
            result = subprocess.run([*command, target], cwd=work, env=environment,
                                    stdout=stream, stderr=subprocess.STDOUT)
            if result.returncode:
                raise FlowError(f"make {target} failed with exit {result.returncode}, see {log}")
    return work_home


def figures(work_home):
    tail = Path(PLATFORM) / DESIGN / "base"
    logs = work_home / "logs" / tail
    reports = work_home / "reports" / tail

    violations = route_violations(read_report(logs / "5_2_route.json"))
    violations += drc_violations(read_report(reports / "6_drc.lyrdb"))
    slacks = corner_slacks(read_report(reports / "6_corner_slack.rpt"))
    check_against_flow(slacks, read_report(logs / "6_report.json"))
    return {"violations": violations, **slacks}


def main():
    try:
        work = Path(os.environ["SIGNOFF_DIR"]).resolve()
        flow_home = Path(os.environ["FLOW_HOME"])
    except KeyError as error:
        print(f"flow: {error.args[0]} is not set", file=sys.stderr)
        return 1
    try:
        results = figures(run_flow(flow_home, work))
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print(f"violations = {results.pop('violations')}")
    for name, value in results.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
