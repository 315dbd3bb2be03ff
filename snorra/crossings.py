"""Each block's shortest bench and the trim bench at the crossing corners, outside CI."""

import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

OUT = Path("build/crossings")
PARALLEL = 3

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


def crossing_config(config):
    """Text of a configuration that is CONFIG with the crossing corners added."""
    lines = [f'include = "signoff/{config}.toml"', f'name = "{config}-crossings"', ""]
    for name, corner in CROSSINGS.items():
        lines.append("[[corner]]")
        lines.append(f'name = "{name}"')
        lines += [f"{key} = {value!r}".replace("'", '"') for key, value in corner.items()]
        lines.append("")
    return "\n".join(lines)


def run(config, bench, corner):
    """One signoff sim run; returns its exit code and the lines it printed."""
    folder = OUT / "runs" / f"{config}-{bench}-{corner}"
    command = ["signoff", "sim", str(OUT / f"{config}.toml"), bench, "--corner", corner,
               "--samples", "0", "--out", str(folder)]
    done = subprocess.run(command, capture_output=True, text=True)
    (folder.parent / f"{folder.name}.log").write_text(done.stdout + done.stderr)
    return done.returncode, (done.stdout + done.stderr).splitlines()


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


def main():
    (OUT / "runs").mkdir(parents=True, exist_ok=True)
    for config in sorted({config for config, _, _ in BENCHES}):
        (OUT / f"{config}.toml").write_text(crossing_config(config))

    jobs = [(config, bench, block, corner) for corner in CROSSINGS for config, bench, block in BENCHES]
    with ThreadPoolExecutor(PARALLEL) as pool:
        results = list(pool.map(lambda job: run(job[0], job[1], job[3]), jobs))

    text = []
    clean = True
    for corner in CROSSINGS:
        text += ["", f"## {corner}", ""]
        for (config, bench, block, job_corner), (code, lines) in zip(jobs, results):
            if job_corner != corner:
                continue
            text += report(config, bench, block, corner, code, lines)
            clean &= code == 0 and not any(line.startswith("row ") and "missed" in line for line in lines)
    (OUT / "report.md").write_text("\n".join(text) + "\n")
    print("\n".join(text))
    return 0 if clean else 1


if __name__ == "__main__":
    sys.exit(main())
