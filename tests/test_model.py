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


# PTAT LEVEL
def environment(tmp_path, **more):
    return {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice",
            "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27"} | more


@pytest.mark.parametrize("text", ["2", "0.5", "-1", "high", "nan", ""])
def test_ptat_other_than_0_or_1_fails(tmp_path, text):
    with pytest.raises(MeasureError, match="(?i)ptat"):
        model.measure(environment(tmp_path, SIGNOFF_PTAT=text))
    assert not list(tmp_path.iterdir())


@pytest.mark.parametrize("given, level", [({}, 0), ({"SIGNOFF_PTAT": "0"}, 0), ({"SIGNOFF_PTAT": "1"}, 1)])
def test_ptat_defaults_to_flat(given, level):
    assert model.ptat_level(given) == level


# DECKS
def test_reference_ties_the_core_ptat_port_to_the_mode():
    flat = model.reference_deck("header.spice", "cells.spice", 0.65)
    proportional = model.reference_deck("header.spice", "cells.spice", 0.65, ptat=1)
    assert "xcore vdd 0 vbp vbn vbs 0 0 bias_core" in flat.splitlines()
    assert "xcore vdd 0 vbp vbn vbs 0 vdd bias_core" in proportional.splitlines()


@pytest.mark.parametrize("ptat, strap", [(0, "rptat ptat 0 1k"), (1, "rptat ptat vdd 1k")])
def test_macro_decks_strap_ptat_to_a_rail(ptat, strap):
    for deck in (model.sweep_deck("h", "n", 1.8, ptat), model.feedthrough_deck("h", "n", 15, 1.8, ptat)):
        lines = deck.splitlines()
        assert strap in lines
        assert sum(line.startswith("rptat ") for line in lines) == 1


# MODEL IN ICARUS
def fitted(unit_na=2.0, errors=(0.01, -0.02, 0.0, 0.005)):
    unit = {"unit_na": unit_na, "per_v": 0.01, "per_c": 1e-3, "per_c2": 0.0}
    admittance = {"g": 0.4e-9, "zero_hz": 3e3, "pole_hz": 1e6}
    feed = {"f": 0.8e-9, "zero_hz": -140.0, "pole_hz": 9e3}
    return unit, list(errors), [admittance] * 4, feed


@pytest.mark.parametrize("ptat", [0, 1])
def test_model_follows_its_equation_in_either_mode(tmp_path, ptat):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    unit, errors, admittances, feed = fitted()
    vdd, temp = 2.0, 70.0

    currents = model.run_model(tmp_path, model.model_parameters(unit, errors, admittances, feed, vdd, temp, ptat))

    unit_na = 2.0 * (1 + 0.01 * (vdd - 1.8) + 1e-3 * (temp - 27))
    for code in (0, 15, 16, 31):
        for out in range(4):
            expected = unit_na * (36.5 + code + 0.5) * (1 + errors[out])
            assert currents[code, out] == pytest.approx(expected, rel=1e-7)


@pytest.mark.parametrize("ptat", [0, 1])
def test_model_in_the_wrong_mode_shows_as_model_error(tmp_path, ptat):
    unit, errors, admittances, feed = fitted()
    parameters = model.model_parameters(unit, errors, admittances, feed, 1.8, 27.0, ptat)
    swapped = parameters.replace(f"`define CORNER_PTAT 1'b{ptat}", f"`define CORNER_PTAT 1'b{1 - ptat}")
    assert swapped != parameters

    right = model.run_model(tmp_path, parameters)
    wrong = model.run_model(tmp_path, swapped)
    assert worst_relative_pct(wrong, right) == pytest.approx(100)


MODE_TB = """
`timescale 1ns / 1ps
module mode_tb;
  logic ptat = 1'b0;
  real  flat_na, open_na, iout;
  snorra_model #(.UNIT_NA(2.0), .UNIT_PER_C(1.0e-4), .PTAT_UNIT_NA(2.1), .PTAT_UNIT_PER_C(3.3e-3)) model (
    .code(5'd15), .th(1'b0), .pd(1'b0), .ptat, .vdd(1.8), .temp(70.0),
    .drain1(0.9), .drain2(0.9), .drain3(0.9), .drain4(0.9), .iout1(iout), .iout2(), .iout3(), .iout4());
  snorra_model #(.UNIT_NA(2.0), .UNIT_PER_C(1.0e-4), .PTAT_UNIT_NA(2.1), .PTAT_UNIT_PER_C(3.3e-3)) unconnected (
    .code(5'd15), .th(1'b0), .pd(1'b0), .vdd(1.8), .temp(70.0),
    .drain1(0.9), .drain2(0.9), .drain3(0.9), .drain4(0.9), .iout1(open_na), .iout2(), .iout3(), .iout4());
  initial begin
    #100 $display("flat_na = %.9g", iout);
    $display("open_na = %.9g", open_na);
    ptat = 1'b1;
    #100 $display("ptat_na = %.9g", iout);
    ptat = 1'bx;
    #100 $display("unknown_na = %.9g", iout);
    ptat = 1'bz;
    #100 $display("floating_na = %.9g", iout);
    $finish;
  end
endmodule
"""


def test_ptat_pin_selects_the_unit_current(tmp_path):
    (tmp_path / "mode_tb.sv").write_text(MODE_TB)
    image = tmp_path / "mode_tb.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image), str(tmp_path / "mode_tb.sv"), str(model.MODEL)],
                           capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr
    # The unconnected instance must draw Icarus's dangling-port warning and nothing else.
    warnings = [line for line in (build.stdout + build.stderr).splitlines() if "warning" in line.lower()]
    assert len(warnings) == 1 and "dangling input port" in warnings[0] and "(ptat)" in warnings[0], warnings
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    values = model.read_measures(run.stdout, ["flat_na", "open_na", "ptat_na", "unknown_na", "floating_na"])

    assert values["flat_na"] == pytest.approx(2.0 * (1 + 1e-4 * 43) * 52, rel=1e-7)
    assert values["ptat_na"] == pytest.approx(2.1 * (1 + 3.3e-3 * 43) * 52, rel=1e-7)
    # The pin has no pull, so an unconnected, unknown or floating one gives no current.
    assert values["open_na"] == 0
    assert values["unknown_na"] == 0
    assert values["floating_na"] == 0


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
