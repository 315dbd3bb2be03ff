"""Recovery from one supply dip of each depth and hold at five corners, through signoff sim."""

import csv
import io
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from datetime import datetime, timezone
from pathlib import Path

from .crossings import crossing_config
from .measure import MeasureError, finite_number

CORNERS = ["tt", "ss_cold", "ss_res_low", "ff_res_high", "ff_hot_low_vdd"]
DEPTHS = ["0", "0.3", "0.6", "0.9", "1.2", "1.5"]
HOLDS = ["10u", "100u", "1m", "10m"]
FIGURES = ["dip_recovery_us", "dip_peak", "core_hold_na"]
COLUMNS = ["corner", "depth", "hold", "status"] + FIGURES
WINDOW_US = 500  # the deck's window after the return
PARALLEL = 4
OUT = Path("build/dips")
CONFIG = OUT / "snorra.toml"
TABLE = OUT / "dips.csv"

_SUFFIX = {"meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[kmunpf])?$", re.I)
_PAIR = re.compile(r"^([A-Za-z_]\w*)=(\S+)$")


class DipError(Exception):
    pass


def spice_number(text):
    """A SPICE value such as 10u or 1.5 as a float."""
    match = _NUMBER.match(text.strip())
    if not match:
        raise DipError(f"{text!r} is not a SPICE number")
    return float(match[1]) * _SUFFIX.get((match[2] or "").lower(), 1)


def same_value(first, second):
    return abs(spice_number(first) - spice_number(second)) <= 1e-9 * max(abs(spice_number(first)), 1e-15)


def command(corner, depth, hold):
    return [
        "signoff", "sim", str(CONFIG), "dip", "--corner", corner, "--samples", "0",
        "--at", "dips=1", "--at", f"depth={depth}", "--at", f"hold={hold}", "-j", "1",
        "--out", str(OUT / "runs" / f"{corner}_{depth}_{hold}"),
    ]


def parse_figures(text, corner, depth, hold):
    """Figures of the one-dip run at this corner, depth and hold, from signoff sim's output."""
    label = re.compile(rf"^dip {re.escape(corner)}((?: [A-Za-z_]\w*=\S+)*): (.*)$")
    found = []
    for line in text.splitlines():
        match = label.match(line)
        if not match:
            continue
        settings = dict(pair.split("=", 1) for pair in match[1].split())
        try:
            wanted = (
                same_value(settings.get("dips", "nan"), "1")
                and same_value(settings.get("depth", "nan"), depth)
                and same_value(settings.get("hold", "nan"), hold)
            )
        except DipError:
            wanted = False
        if wanted:
            found.append(match[2])
    if len(found) != 1:
        raise DipError(f"{len(found)} result lines for {corner} at depth={depth} hold={hold}")

    raw = {}
    for pair in found[0].split(","):
        match = _PAIR.match(pair.strip())
        if not match:
            raise DipError(f"unreadable figure {pair.strip()!r}")
        raw[match[1]] = match[2]
    if missing := [name for name in FIGURES if name not in raw]:
        raise DipError(f"missing from the run: {', '.join(missing)}")
    try:
        return {name: finite_number(name, raw[name]) for name in FIGURES}
    except MeasureError as error:
        raise DipError(str(error)) from None


def run(corner, depth, hold):
    """One cell of the map: its figures, or why there are none."""
    result = subprocess.run(command(corner, depth, hold), capture_output=True, text=True)
    cell = {"corner": corner, "depth": depth, "hold": hold}
    try:
        figures = parse_figures(result.stdout, corner, depth, hold)
    except DipError as error:
        tail = (result.stdout + result.stderr).strip().splitlines()[-1:] or [""]
        return cell | {"status": f"failed: {error} ({tail[0]})"}
    return cell | {"status": "ran"} | figures


# TABLES
def recovery_label(value):
    """Text of one cell; a recovery that filled the window is shown as at least the window."""
    if value is None:
        return "failed"
    if value >= WINDOW_US:
        return f"\u2265{WINDOW_US}"
    return f"{value:.0f}"


def write_csv(rows, run_line):
    """The cells as CSV, after a first line that names the run."""
    text = io.StringIO()
    text.write(f"# {run_line}\n")
    writer = csv.DictWriter(text, COLUMNS, lineterminator="\n")
    writer.writeheader()
    for row in rows:
        writer.writerow({name: row.get(name, "") for name in COLUMNS})
    return text.getvalue()


def markdown(rows):
    """Recovery in us, depth against hold, one table per corner; failed runs are listed under it."""
    lines = []
    for corner in dict.fromkeys(row["corner"] for row in rows):
        cells = {(row["depth"], row["hold"]): row for row in rows if row["corner"] == corner}
        holds = list(dict.fromkeys(hold for _, hold in cells))
        lines += [f"### {corner}", "", "| depth | " + " | ".join(f"{hold}s" for hold in holds) + " |",
                  "|---" * (len(holds) + 1) + "|"]
        for depth in dict.fromkeys(depth for depth, _ in cells):
            labels = []
            for hold in holds:
                row = cells.get((depth, hold), {"status": "failed: no run"})
                labels.append(recovery_label(row.get("dip_recovery_us") if row["status"] == "ran" else None))
            lines.append(f"| {depth} V | " + " | ".join(labels) + " |")
        failed = [row for row in cells.values() if row["status"] != "ran"]
        lines += [""] + [f"- {row['depth']} V, {row['hold']}s: {row['status']}" for row in failed]
        lines += [""] if failed else []
    return "\n".join(lines)


def startup_commit():
    """Short hash of the last commit that changed the start-up netlist."""
    done = subprocess.run(["git", "log", "-1", "--format=%h", "--", "spice/startup.spice"],
                          capture_output=True, text=True)
    return done.stdout.strip() or "unknown"


def main():
    (OUT / "runs").mkdir(parents=True, exist_ok=True)
    CONFIG.write_text(crossing_config("snorra"))

    begin = datetime.now(timezone.utc)
    cases = [(corner, depth, hold) for corner in CORNERS for depth in DEPTHS for hold in HOLDS]
    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        rows = list(pool.map(lambda case: run(*case), cases))
    end = datetime.now(timezone.utc)

    run_line = (f"make dips, {begin:%Y-%m-%d} {begin:%H:%M} to {end:%H:%M} UTC, "
                f"start-up of commit {startup_commit()}")
    TABLE.write_text(write_csv(rows, run_line))
    text = f"Recovery in us after one dip. Run: {run_line}.\n\n" + markdown(rows)
    (OUT / "table.md").write_text(text + "\n")
    print(text)
    return 1 if any(row["status"] != "ran" for row in rows) else 0


if __name__ == "__main__":
    sys.exit(main())
