import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "mirror_match.sp"

# Four ideal sinks stand in for the block, so the answer is known.
STUB = """\
.param vdd=1.8
.subckt out_mirrors vss imaster iout1 iout2 iout3 iout4 pd
rmaster imaster vss 1meg
i1 iout1 vss {out1}n
i2 iout2 vss {out2}n
i3 iout3 vss {out3}n
i4 iout4 vss {out4}n
.ends out_mirrors
"""


def run_deck(tmp_path, currents):
    stub = STUB.format(**{f"out{k}": value for k, value in enumerate(currents, 1)})
    text = DECK.read_text()
    assert ".include spice/out_mirrors.spice" in text
    deck = tmp_path / "mirror_match.sp"
    deck.write_text(text.replace(".include spice/out_mirrors.spice", stub))
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    figures = dict(re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout))
    return done.returncode, {name: float(value) for name, value in figures.items()}


# KNOWN ANSWERS
def test_equal_outputs_have_no_deviation(tmp_path):
    code, figures = run_deck(tmp_path, [100, 100, 100, 100])
    assert code == 0
    assert figures["worst_dev_pct"] == pytest.approx(0, abs=1e-6)


def test_deviation_is_in_percent_of_the_mean(tmp_path):
    # a mean of 100 nA, so each value is its own deviation in percent
    code, figures = run_deck(tmp_path, [101, 99, 102, 98])
    assert code == 0
    assert figures["out3_dev_pct"] == pytest.approx(2.0, rel=1e-4)
    assert figures["out4_dev_pct"] == pytest.approx(-2.0, rel=1e-4)
    assert figures["worst_dev_pct"] == pytest.approx(2.0, rel=1e-4)


# WORST OF UNEQUAL VALUES, BOTH ORDERS
@pytest.mark.parametrize("currents", [[97, 101, 100, 102], [102, 100, 101, 97]])
def test_worst_low_output_in_either_order(tmp_path, currents):
    assert run_deck(tmp_path, currents)[1]["worst_dev_pct"] == pytest.approx(3.0, rel=1e-4)


@pytest.mark.parametrize("currents", [[104, 98, 99, 99], [99, 99, 98, 104]])
def test_worst_high_output_in_either_order(tmp_path, currents):
    assert run_deck(tmp_path, currents)[1]["worst_dev_pct"] == pytest.approx(4.0, rel=1e-4)


# DEAD MIRROR
def test_no_output_current_fails(tmp_path):
    code, figures = run_deck(tmp_path, [0, 0, 0, 0])
    assert code != 0
    assert "worst_dev_pct" not in figures
