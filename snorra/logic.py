import os
import shutil
import subprocess
import sys
from pathlib import Path

from .measure import MeasureError, finite_number, read_measures

SEARCH = Path("rtl/trim_search.sv")
MODEL = Path("rtl/snorra_model.sv")
BENCH = Path("benches/logic_tb.sv")
RESET_TEST = Path("benches/logic_reset_tb.sv")

# RUNS
# Each run is a top module, its sources and the cases that it must report.
BENCH_RUN = {"top": "logic_tb", "sources": [SEARCH, MODEL, BENCH]}
RESET_RUN = {"top": "logic_reset_tb", "sources": [SEARCH, MODEL, BENCH, RESET_TEST]}
BENCH_CASES = 151
RESET_CASES = 22


def whole_number(name, value):
    number = finite_number(name, value)
    if number < 0 or not number.is_integer():
        raise MeasureError(f"{name} is not a whole number: {value!r}")
    return int(number)


def read_counts(text, names):
    """The named counts from a simulation log, each printed exactly once as a whole number."""
    values = read_measures(text, names)
    return {name: whole_number(name, value) for name, value in values.items()}


def bench_figures(text):
    counts = read_counts(text, ["cases", "failures"])
    if counts["cases"] != BENCH_CASES:
        raise MeasureError(f"the bench ran {counts['cases']} cases, not {BENCH_CASES}")
    return {"failures": counts["failures"]}


def reset_figures(text):
    counts = read_counts(text, ["reset_cases", "checks", "unknown_outputs"])
    if counts["reset_cases"] != RESET_CASES:
        raise MeasureError(f"the reset test ran {counts['reset_cases']} resets, not {RESET_CASES}")
    if counts["checks"] == 0:
        raise MeasureError("the reset test sampled no outputs")
    return {"unknown_outputs": counts["unknown_outputs"]}


def simulate(folder, run):
    """Compile one run with Icarus into folder, simulate it and return its output."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise MeasureError(f"{tool} is not on the PATH")
    sources = [Path.cwd() / source for source in run["sources"]]
    if missing := [str(source) for source in sources if not source.is_file()]:
        raise MeasureError(f"missing sources: {', '.join(missing)}")

    top = run["top"]
    image = folder / f"{top}.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(image), *map(str, sources)],
                           capture_output=True, text=True)
    (folder / f"{top}.build.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0:
        raise MeasureError(f"iverilog exited with {build.returncode} on {top}; see {folder / f'{top}.build.log'}")

    done = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True, text=True)
    (folder / f"{top}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise MeasureError(f"vvp exited with {done.returncode} on {top}; see {folder / f'{top}.log'}")
    return done.stdout


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        folder.mkdir(parents=True, exist_ok=True)
        figures = bench_figures(simulate(folder, BENCH_RUN))
        figures |= reset_figures(simulate(folder, RESET_RUN))
    except (KeyError, OSError, MeasureError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
