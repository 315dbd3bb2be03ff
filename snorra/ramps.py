"""Start-up from supply ramps of 1 us to 10 ms at every corner, through signoff sim."""

import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .measure import MeasureError, finite_number

CORNERS = ["tt", "ss_cold", "ff_hot"]
RAMPS = ["1u", "10u", "100u", "1m", "10m"]
FIGURES = ["t95_us", "final_na", "peak_ratio", "release_ratio"]
PARALLEL = 3
OUT = Path("build/ramps")

_PAIR = re.compile(r"^([A-Za-z_]\w*)=(\S+)$")


class RampError(Exception):
    pass


def command(corner, ramp):
    return [
        "signoff", "sim", "signoff/snorra.toml", "startup",
        "--corner", corner, "--at", f"ramp={ramp}", "-j", "1",
        "--out", str(OUT / f"{corner}_ramp_{ramp}"),
    ]


def parse_figures(text, corner, ramp):
    """Figures of the run at the corner's own supply and temperature with this ramp, from signoff sim's output."""
    label = f"startup {corner} ramp={ramp}:"
    lines = [line for line in text.splitlines() if line.startswith(label)]
    if len(lines) != 1:
        raise RampError(f"{len(lines)} result lines for {corner} at ramp={ramp}")

    values = {}
    for pair in lines[0][len(label):].split(","):
        match = _PAIR.match(pair.strip())
        if not match:
            raise RampError(f"unreadable figure {pair.strip()!r}")
        name, value = match.groups()
        try:
            values[name] = finite_number(name, value)
        except MeasureError as error:
            raise RampError(str(error)) from None

    if missing := [name for name in FIGURES if name not in values]:
        raise RampError(f"missing from the run: {', '.join(missing)}")
    return {name: values[name] for name in FIGURES}


def run(corner, ramp):
    """One row of the table: the figures, or why there are none."""
    result = subprocess.run(command(corner, ramp), capture_output=True, text=True)
    try:
        figures = parse_figures(result.stdout, corner, ramp)
    except RampError as error:
        tail = (result.stdout + result.stderr).strip().splitlines()[-1:] or [""]
        return {"corner": corner, "ramp": ramp, "status": f"failed: {error} ({tail[0]})"}
    return {"corner": corner, "ramp": ramp, "status": "ran", **figures}


def table(rows):
    lines = [
        "| corner | ramp | t95_us | final_na | peak_ratio | release_ratio | run |",
        "|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        cells = [f"{row[name]:.4g}" if name in row else "" for name in FIGURES]
        lines.append(f"| {row['corner']} | {row['ramp']}s | " + " | ".join(cells) + f" | {row['status']} |")
    return "\n".join(lines)


def main():
    cases = [(corner, ramp) for corner in CORNERS for ramp in RAMPS]
    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        rows = list(pool.map(lambda case: run(*case), cases))
    print(table(rows))
    return 1 if any(row["status"] != "ran" for row in rows) else 0


if __name__ == "__main__":
    sys.exit(main())
