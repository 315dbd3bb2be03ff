import os
import subprocess
import sys
from pathlib import Path

import pytest

from snorra.logic import BENCH_CASES, RESET_CASES, bench_figures, reset_figures
from snorra.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent


def bench_log(cases=BENCH_CASES, failures=3):
    return f"FAIL step 4 code: got 00100, want 01100\ncases = {cases}\nfailures = {failures}\n"


def reset_log(resets=RESET_CASES, checks=5448, unknowns=7):
    return f"reset_cases = {resets}\nchecks = {checks}\nunknown_outputs = {unknowns}\n"


# GOOD LOGS
def test_counts_are_read_as_printed():
    assert bench_figures(bench_log(failures=3)) == {"failures": 3}
    assert reset_figures(reset_log(unknowns=7)) == {"unknown_outputs": 7}


def test_zero_is_a_count():
    assert bench_figures(bench_log(failures=0)) == {"failures": 0}
    assert reset_figures(reset_log(unknowns=0)) == {"unknown_outputs": 0}


# MISSING, REPEATED AND GARBLED LINES
@pytest.mark.parametrize("line", ["cases", "failures"])
def test_missing_bench_line_fails(line):
    text = "\n".join(row for row in bench_log().splitlines() if not row.startswith(line))
    with pytest.raises(MeasureError):
        bench_figures(text)


@pytest.mark.parametrize("line", ["reset_cases", "checks", "unknown_outputs"])
def test_missing_reset_line_fails(line):
    text = "\n".join(row for row in reset_log().splitlines() if not row.startswith(line))
    with pytest.raises(MeasureError):
        reset_figures(text)


def test_count_printed_twice_fails():
    with pytest.raises(MeasureError):
        bench_figures(bench_log() + "failures = 0\n")


@pytest.mark.parametrize("value", ["three", "1.5", "-1", "nan", "x"])
def test_garbled_count_fails(value):
    with pytest.raises(MeasureError):
        bench_figures(bench_log(failures=value))
    with pytest.raises(MeasureError):
        reset_figures(reset_log(unknowns=value))


def test_empty_log_fails():
    with pytest.raises(MeasureError):
        bench_figures("")
    with pytest.raises(MeasureError):
        reset_figures("")


# CASE COUNTS
@pytest.mark.parametrize("cases", [0, BENCH_CASES - 1, BENCH_CASES + 1])
def test_bench_case_count_must_match(cases):
    with pytest.raises(MeasureError):
        bench_figures(bench_log(cases=cases, failures=0))


@pytest.mark.parametrize("resets", [0, RESET_CASES - 1, RESET_CASES + 1])
def test_reset_case_count_must_match(resets):
    with pytest.raises(MeasureError):
        reset_figures(reset_log(resets=resets, unknowns=0))


def test_reset_test_with_no_samples_fails():
    with pytest.raises(MeasureError):
        reset_figures(reset_log(checks=0, unknowns=0))


# WHOLE COMMAND
def run_command(folder, path=None):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    if path is not None:
        environment["PATH"] = path
    return subprocess.run([sys.executable, "-m", "snorra.logic"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def test_real_sources_pass(tmp_path):
    done = run_command(tmp_path)
    assert done.returncode == 0, done.stdout + done.stderr
    assert done.stdout.splitlines() == ["failures = 0", "unknown_outputs = 0"]


def test_missing_simulator_fails(tmp_path):
    done = run_command(tmp_path, path=str(tmp_path))
    assert done.returncode != 0
    assert "not on the PATH" in done.stderr
    assert "failures" not in done.stdout
