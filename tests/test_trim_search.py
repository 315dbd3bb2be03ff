import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def figure(name, text):
    found = re.findall(rf"^{name} = (\d+)$", text, re.MULTILINE)
    assert len(found) == 1, f"{name} printed {len(found)} times:\n{text}"
    return int(found[0])


@pytest.fixture(scope="module")
def log(tmp_path_factory):
    # A missing simulator is a failure, never a skip.
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on PATH"

    image = tmp_path_factory.mktemp("rtl") / "trim_search_tb.vvp"
    build = subprocess.run(
        ["iverilog", "-g2012", "-o", str(image),
         str(CASES / "trim_search_tb.sv"), str(ROOT / "rtl" / "trim_search.sv")],
        capture_output=True, text=True, timeout=60)
    assert build.returncode == 0, build.stdout + build.stderr

    run = subprocess.run(
        ["vvp", "-n", str(image), f"+cases={CASES / 'trim_search_cases.txt'}"],
        capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr
    return run.stdout


def test_every_case_ran(log):
    lines = [line for line in (CASES / "trim_search_cases.txt").read_text().splitlines()
             if line.strip() and not line.startswith("#")]
    assert figure("cases", log) == len(lines)


def test_no_failures(log):
    assert figure("failures", log) == 0, log


def test_no_unknown_outputs(log):
    assert figure("unknown_outputs", log) == 0, log
