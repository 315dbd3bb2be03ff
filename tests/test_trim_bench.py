import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_no_tester_current_sets_fail():
    """With no tester current every decision is low, so the code 0 check must raise fail."""
    done = subprocess.run(
        ["signoff", "sim", "signoff/snorra.toml", "trim", "--corner", "tt", "--at", "itest_na=0", "--samples", "0",
         "--out", "build/signoff/test_no_tester"],
        cwd=ROOT, capture_output=True, text=True, timeout=1800)
    summary = re.search(r"(?m)^trim tt.*?: (.*)$", done.stdout)
    assert summary, done.stdout + done.stderr
    figures = dict(word.split("=") for word in summary[1].split(", "))
    assert figures["fail"] == "1", summary[1]
