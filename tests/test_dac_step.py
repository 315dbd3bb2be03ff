import re
import subprocess
from pathlib import Path

import pytest

DECK = Path(__file__).resolve().parent.parent / "benches" / "dac_step.sp"

def measure(tmp_path, weights, ammeter=True):
    """step_error_lsb of the bench's control block on an ideal DAC, or None with ngspice's errors."""
    control = re.search(r"^\.control$.*?^\.endc$", DECK.read_text(), re.M | re.S)[0]
    bits = " + ".join(f"{weight} * u(v(t{bit}) - 0.9)" for bit, weight in enumerate(weights))
    pins = "\n".join(f"vcode{bit} drive{bit} 0 0\nrt{bit} drive{bit} t{bit} 1k\nrl{bit} t{bit} 0 1meg" for bit in range(5))
    master = "vmaster imaster_dac imaster 0" if ammeter else "rmaster imaster_dac imaster 1"
    deck = tmp_path / "ideal.sp"
    deck.write_text(
        f"* ideal dac\nvhigh high 0 1.8\n{pins}\n"
        f"bdac 0 imaster_dac i = 1n * (70 + {bits})\n{master}\nrload imaster 0 1k\n{control}\n.end\n"
    )
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=120)
    output = done.stdout + done.stderr
    figure = re.search(r"^step_error_lsb = (\S+)$", output, re.M)
    errors = [line for line in output.splitlines() if "Error" in line]
    return (float(figure[1]) if figure else None), errors


def test_binary_dac_has_no_step_error(tmp_path):
    figure, errors = measure(tmp_path, [1, 2, 4, 8, 16])
    assert not errors
    assert figure == pytest.approx(0, abs=1e-6)


def test_carry_step_both_ways(tmp_path):
    # bit 4 of 16.5 units: a 1.5 unit carry against a mean step of 31.5 / 31
    assert measure(tmp_path, [1, 2, 4, 8, 16.5])[0] == pytest.approx(1.5 * 31 / 31.5 - 1, rel=1e-4)
    # bit 4 of 15.5 units: a 0.5 unit carry
    assert measure(tmp_path, [1, 2, 4, 8, 15.5])[0] == pytest.approx(1 - 0.5 * 31 / 30.5, rel=1e-4)


def test_worst_step_away_from_the_carry(tmp_path):
    # A heavy bit 1 leaves 3 to 4 short (0.8 units), a light one makes it long (1.2).
    assert measure(tmp_path, [1, 2.2, 4, 8, 16])[0] == pytest.approx(1 - 0.8 * 31 / 31.2, rel=1e-4)
    assert measure(tmp_path, [1, 1.8, 4, 8, 16])[0] == pytest.approx(1.2 * 31 / 30.8 - 1, rel=1e-4)


def test_flat_dac_prints_no_figure(tmp_path):
    figure, errors = measure(tmp_path, [0, 0, 0, 0, 0])
    assert figure is None
    assert errors


def test_missing_ammeter_prints_no_figure(tmp_path):
    figure, errors = measure(tmp_path, [1, 2, 4, 8, 16], ammeter=False)
    assert figure is None
    assert errors
