import re
import subprocess
from pathlib import Path

import pytest

DECK = Path(__file__).resolve().parent.parent / "benches" / "drift.sp"

# Behavioural sources stand in for the macro, so every answer is known. Each
# output sinks (35 + code) 2 nA, so code 15 gives 100 nA at 27 C, times a
# factor of temperature (temper, in C) and its own gain.
STUB = """\
.param vdd=1.8
.subckt snorra vdd vss iout1 iout2 iout3 iout4 t0 t1 t2 t3 t4 th cmp_en cmp_rst cmp_out pd ptat
rload vdd vss 1meg
rcmp cmp_out vss 1meg
bcode code vss v = (v(t0) + 2 * v(t1) + 4 * v(t2) + 8 * v(t3) + 16 * v(t4)) / {{vdd}}
rcode code vss 1meg
{outputs}
.ends snorra
"""
OUTPUT = "bout{k} iout{k} vss i = {gain} * 2n * (35 + v(code)) * ({factor})"

FLAT = "1"
PTAT = "(temper + 273.15) / 300.15"


def run_deck(tmp_path, factors, gains=(1, 1, 1, 1)):
    outputs = "\n".join(OUTPUT.format(k=k, gain=gain, factor=factor)
                        for k, (factor, gain) in enumerate(zip(factors, gains), 1))
    text = DECK.read_text()
    assert ".include spice/snorra.spice" in text
    deck = tmp_path / "drift.sp"
    deck.write_text(text.replace(".include spice/snorra.spice", STUB.format(outputs=outputs)))
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}


# KNOWN ANSWERS
def test_flat_outputs_drift_nothing_and_miss_the_ptat_line(tmp_path):
    figures = run_deck(tmp_path, [FLAT] * 4)
    assert figures["code"] == 15
    assert figures["drift_pct"] == pytest.approx(0, abs=1e-3)
    # a flat current at 70 C is 300.15 / 343.15 of the ideal PTAT current
    assert figures["tracking_pct"] == pytest.approx(100 * (1 - 300.15 / 343.15), rel=1e-3)
    assert figures["dnl_lsb"] == pytest.approx(0, abs=1e-3)


def test_ideal_ptat_outputs_track_exactly(tmp_path):
    figures = run_deck(tmp_path, [PTAT] * 4)
    assert figures["tracking_pct"] == pytest.approx(0, abs=1e-3)
    assert figures["drift_pct"] == pytest.approx(100 * (343.15 / 300.15 - 1), rel=1e-3)


def test_tracking_is_taken_against_each_output_at_27_c(tmp_path):
    # a gain error moves every temperature alike, so it does not count
    figures = run_deck(tmp_path, [PTAT] * 4, gains=(1, 1.03, 0.97, 1))
    assert figures["tracking_pct"] == pytest.approx(0, abs=1e-3)


# WORST OF UNEQUAL OUTPUTS AND TEMPERATURES
@pytest.mark.parametrize("order", [0, 3])
def test_worst_output_in_either_order(tmp_path, order):
    factors = [PTAT] * 4
    factors[order] = f"{PTAT} * (1 + 0.04 * (temper - 27) / 43)"
    factors[3 - order] = f"{PTAT} * (1 + 0.01 * (temper - 27) / 43)"
    figures = run_deck(tmp_path, factors)
    assert figures["tracking_pct"] == pytest.approx(4, rel=1e-3)


def test_cold_end_counts(tmp_path):
    # 3 % low against ideal at 0 C, on slope at 70 C
    factors = [f"{PTAT} * (1 - 0.03 * (temper < 13.5))"] * 4
    figures = run_deck(tmp_path, factors)
    assert figures["tracking_pct"] == pytest.approx(3, rel=1e-3)
