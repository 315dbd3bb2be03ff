import shutil
import subprocess

import numpy as np
import pytest

from snorra import model
from snorra.fits import worst_relative_pct
from snorra.measure import MeasureError



# WRDATA FILES
def test_response_read_as_complex(tmp_path):
    (tmp_path / "y.txt").write_text(" 1.0 2.0e-10 3.0e-13\n 10.0 2.1e-10 3.0e-12\n")
    frequency, response = model.read_response(tmp_path / "y.txt")
    assert list(frequency) == [1.0, 10.0]
    assert response[1] == pytest.approx(2.1e-10 + 3.0e-12j)


def test_missing_table_fails(tmp_path):
    with pytest.raises(MeasureError, match="was not written"):
        model.read_table(tmp_path / "absent.txt", 3)


@pytest.mark.parametrize("text", ["1.0 2.0\n", "1.0 nan 3.0\n", "1.0 2.0 x\n", "\n"])
def test_garbled_table_fails(tmp_path, text):
    (tmp_path / "y.txt").write_text(text)
    with pytest.raises(MeasureError):
        model.read_table(tmp_path / "y.txt", 3)


# NGSPICE
def test_ngspice_error_fails(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    deck = "* broken\nv1 a 0 1\nx1 a 0 nosuchcell\n.control\nop\n.endc\n.end\n"
    with pytest.raises(MeasureError):
        model.simulate(tmp_path, "broken", deck)


def test_log_without_its_measures_fails():
    with pytest.raises(MeasureError, match="missing"):
        model.read_measures("master_v = 0.65\nout1_na = 1e-7\n", ["master_v", "out2_na"])


# MODEL IN ICARUS
def fitted(unit_na=2.0, errors=(0.01, -0.02, 0.0, 0.005)):
    unit = {"unit_na": unit_na, "per_v": 0.01, "per_c": 1e-3, "per_c2": 0.0}
    admittance = {"g": 0.4e-9, "zero_hz": 3e3, "pole_hz": 1e6}
    feed = {"f": 0.8e-9, "zero_hz": -140.0, "pole_hz": 9e3}
    return unit, list(errors), [admittance] * 4, feed


def test_model_follows_its_equation(tmp_path):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    unit, errors, admittances, feed = fitted()
    vdd, temp = 2.0, 70.0

    currents = model.run_model(tmp_path, model.model_parameters(unit, errors, admittances, feed, vdd, temp))

    unit_na = 2.0 * (1 + 0.01 * (vdd - 1.8) + 1e-3 * (temp - 27))
    for code in (0, 15, 16, 31):
        for out in range(4):
            expected = unit_na * (36.5 + code + 0.5) * (1 + errors[out])
            assert currents[code, out] == pytest.approx(expected, rel=1e-7)


def test_wrong_bit_weight_shows_as_model_error():
    # Bits 3 and 4 exchanged move code 15 to the value 23.
    unit_na = 100 / 52
    model_currents = np.array([unit_na * (37 + code) for code in range(32)])
    swapped = [(code & 7) | ((code >> 3 & 1) << 4) | ((code >> 4 & 1) << 3) for code in range(32)]
    transistors = np.array([unit_na * (37 + value) for value in swapped])
    assert worst_relative_pct(model_currents, transistors) > 10
    assert worst_relative_pct(model_currents, model_currents) == 0


def test_model_step_responses(tmp_path):
    image = tmp_path / "model_step_tb.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image), "tests/cases/model_step_tb.sv", str(model.MODEL)],
                           capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    names = ["rest", "drain_jump", "drain_settled", "supply_jump", "supply_settled",
             "pd_high", "wake_early", "wake_late", "restart_early", "restart_late"]
    values = model.read_measures(run.stdout, names)

    # Y(s) = g (1 + s/z) / (1 + s/p) jumps by g p/z and settles at g, in nA per volt.
    assert values["drain_jump"] == pytest.approx(0.1 * 0.4 * 1e6 / 3e3, rel=1e-3)
    assert values["drain_settled"] == pytest.approx(0.1 * 0.4, rel=1e-3)
    # F(s) - f jumps by -f (p_f/z_f + 1) and settles at zero, because the static part is in I_unit.
    assert values["supply_jump"] == pytest.approx(0.1 * 0.8 * (9e3 / 140 - 1), rel=1e-3)
    assert values["supply_settled"] == pytest.approx(0, abs=1e-6)
    # WAKE_US is 50 in the testbench: zero at once under pd, still zero 45 us after pd falls and back at 55 us,
    # also when a second pd comes before the wake-up ends.
    assert values["rest"] > 50
    assert values["pd_high"] == 0
    assert values["wake_early"] == 0
    assert values["wake_late"] == pytest.approx(0, abs=1e-6)
    assert values["restart_early"] == 0
    assert values["restart_late"] == pytest.approx(0, abs=1e-6)
