"""Each block's shortest bench and the trim bench at the crossing corners, outside CI."""

import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .measure import TARGET_NA, MeasureError, finite_number

OUT = Path("build/crossings")
PARALLEL = 2

# CROSSING CORNERS
# Passives against transistors, at the supply and temperature ends that make
# each crossing worst. signoff takes res and cap together on sky130.
CROSSINGS = {
    "ss_res_low": {"process": "ss", "vdd": 1.6, "temp": 0, "res": "low", "cap": "low"},
    "ff_res_high": {"process": "ff", "vdd": 2.0, "temp": 70, "res": "high", "cap": "high"},
    "ff_hot_low_vdd": {"process": "ff", "vdd": 1.6, "temp": 70, "res": "low", "cap": "low"},
}

# BENCHES A BLOCK
BENCHES = [
    ("snorra", "loop", "bias_core"),
    ("snorra", "drift", "bias_core"),
    ("snorra", "startup", "startup"),
    ("snorra", "cmp", "trim_cmp"),
    ("snorra", "compliance", "out_mirrors"),
    ("trim_dac", "dac_step", "trim_dac"),
    ("out_mirrors", "mirror_match", "out_mirrors"),
    ("snorra", "trim", "whole circuit"),
]

# PTAT TRIM AT THE RANGE EDGES
# In PTAT mode the untrimmed output is spread widest at 27 C, so the search
# runs there, at the two crossings that hold the ends of the range. The
# mismatch bench gives I_S alone. The code-0 check (code 0 with th asserted,
# 36.5 of 52 units of I_S) sets fail once I_S passes 142.5 nA.
PTAT_CROSSINGS = ["ss_res_low", "ff_res_high"]
PTAT_AT = ["ptat=1", "temp=27"]
PTAT_BENCHES = [("trim", ["code", "best_code", "out_err_pct", "fail", "iout1_na"]), ("mismatch", ["is_na"])]
CODE_ZERO_LIMIT_NA = TARGET_NA * 52 / 36.5

_FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", re.M)


def crossing_config(config):
    """Text of a configuration that is CONFIG with the crossing corners added."""
    lines = [f'include = "signoff/{config}.toml"', f'name = "{config}-crossings"', ""]
    for name, corner in CROSSINGS.items():
        lines.append("[[corner]]")
        lines.append(f'name = "{name}"')
        lines += [f"{key} = {value!r}".replace("'", '"') for key, value in corner.items()]
        lines.append("")
    return "\n".join(lines)


def command(config, bench, corner, folder, at=(), schematic=False):
    line = ["signoff", "sim", str(OUT / f"{config}.toml"), bench, "--corner", corner, "--samples", "0", "--out", str(folder)]
    for value in at:
        line += ["--at", value]
    if schematic:
        line.append("--schematic")
    return line


def run(config, bench, corner, at=(), schematic=False, target="flat"):
    """One signoff sim run; returns its exit code, the lines it printed and its folder."""
    name = f"{config}-{bench}-{corner}" if target == "flat" else f"{target}-{config}-{bench}-{corner}"
    folder = OUT / "runs" / name
    done = subprocess.run(command(config, bench, corner, folder, at, schematic), capture_output=True, text=True)
    (folder.parent / f"{folder.name}.log").write_text(done.stdout + done.stderr)
    return done.returncode, (done.stdout + done.stderr).splitlines(), folder


def report(config, bench, block, corner, code, lines):
    """Markdown lines of one run: signoff's own row lines, or its figures, or why there are none."""
    rows = [line for line in lines if line.startswith("row ")]
    figures = [line for line in lines if line.startswith(f"{bench} {corner}:")]
    head = f"- `{bench}` ({block}, {config})"
    if code == 0 and rows:
        return [head + ":"] + [f"  - {line}" for line in rows]
    if code == 0 and figures:
        # Rows that take mismatch samples are not judged in a run without samples.
        return [head + ", figures only (its rows take mismatch samples):"] + [f"  - {line}" for line in figures]
    last = lines[-1] if lines else "no output"
    return [f"{head}: did not run (exit {code}): {last}"]


def read_figures(folder, bench, names):
    """The named figures of a command bench's one run in folder, from its command.log."""
    logs = sorted((Path(folder) / "spec" / bench).glob("*/command.log"))
    if len(logs) != 1:
        raise MeasureError(f"{folder} holds {len(logs)} runs of {bench}, not one")
    found = {}
    for name, value in _FIGURE.findall(logs[0].read_text()):
        if name in names:
            found[name] = finite_number(f"{bench}.{name}", value)
    if missing := [name for name in names if name not in found]:
        raise MeasureError(f"{logs[0]} lacks {', '.join(missing)}")
    return found


def ptat_table(figures):
    """Markdown lines of the PTAT target from each crossing's figures."""
    lines = [
        "| crossing | searched code | best code of the sweep | fail | output 1 | worst output error | I_S | room under the code-0 limit |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for corner, values in figures.items():
        margin = CODE_ZERO_LIMIT_NA - values["is_na"]
        lines.append(f"| {corner} | {values['code']:.0f} | {values['best_code']:.0f} | {values['fail']:.0f} "
                     f"| {values['iout1_na']:.2f} nA | {values['out_err_pct']:.2f} % | {values['is_na']:.1f} nA "
                     f"| {margin:.1f} nA (I_S may rise {100 * margin / values['is_na']:.1f} %) |")
    return lines


# TARGETS
def flat_target(schematic):
    jobs = [(config, bench, block, corner) for corner in CROSSINGS for config, bench, block in BENCHES]
    with ThreadPoolExecutor(PARALLEL) as pool:
        results = list(pool.map(lambda job: run(job[0], job[1], job[3], schematic=schematic), jobs))

    text = []
    clean = True
    for corner in CROSSINGS:
        text += ["", f"## {corner}", ""]
        for (config, bench, block, job_corner), (code, lines, _) in zip(jobs, results):
            if job_corner != corner:
                continue
            text += report(config, bench, block, corner, code, lines)
            clean &= code == 0 and not any(line.startswith("row ") and "missed" in line for line in lines)
    return text, clean


def ptat_target(schematic):
    jobs = [(bench, corner) for corner in PTAT_CROSSINGS for bench, _ in PTAT_BENCHES]
    with ThreadPoolExecutor(PARALLEL) as pool:
        results = list(pool.map(lambda job: run("snorra", job[0], job[1], PTAT_AT, schematic, "ptat"), jobs))

    text = ["", f"## PTAT mode, {' and '.join(PTAT_AT)}", ""]
    figures = {corner: {} for corner in PTAT_CROSSINGS}
    complete = True
    missed = []
    for (bench, corner), (code, lines, folder) in zip(jobs, results):
        try:
            if code != 0:
                raise MeasureError(f"exit {code}: {lines[-1] if lines else 'no output'}")
            figures[corner] |= read_figures(folder, bench, dict(PTAT_BENCHES)[bench])
        except MeasureError as error:
            text.append(f"- `{bench}` at {corner} gave no figures: {error}")
            complete = False
        missed += [f"- `{bench}` at {corner}: {line}" for line in lines if line.startswith("row ") and "missed" in line]
    if complete:
        text += ptat_table(figures)
    text += missed
    return text, complete and not missed and all(values["fail"] == 0 for values in figures.values())


TARGETS = {"flat": flat_target, "ptat": ptat_target}


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("targets", nargs="*", metavar="target",
                        help="flat (every block's bench) or ptat (the trim in PTAT mode at 27 C); both when none is given")
    parser.add_argument("--schematic", action="store_true", help="simulate the schematics, for a block whose layout lags")
    options = parser.parse_args(arguments)
    if unknown := [target for target in options.targets if target not in TARGETS]:
        parser.error(f"unknown target {', '.join(unknown)}: choose from {', '.join(TARGETS)}")

    (OUT / "runs").mkdir(parents=True, exist_ok=True)
    for config in sorted({config for config, _, _ in BENCHES}):
        (OUT / f"{config}.toml").write_text(crossing_config(config))

    text = [f"Blocks: {'schematic' if options.schematic else 'as signoff/*.toml has them'}."]
    clean = True
    for target in options.targets or TARGETS:
        lines, passed = TARGETS[target](options.schematic)
        text += lines
        clean &= passed
    (OUT / "report.md").write_text("\n".join(text) + "\n")
    print("\n".join(text))
    return 0 if clean else 1


if __name__ == "__main__":
    sys.exit(main())
