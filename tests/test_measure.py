import numpy as np
import pytest

from snorra import measure
from snorra.measure import CODES, MeasureError, best_code, code_from_levels, read_measures, trim_figures, worst_error_pct


def ideal_sweep(unit_na, offsets=(0, 0, 0, 0)):
    """Four outputs of a DAC whose code c gives (37 + c) units, each output offset by a few %."""
    codes = np.arange(CODES)[:, None]
    return (37 + codes) * unit_na * (1 + np.asarray(offsets)[None, :] / 100)


# KNOWN ANSWERS
def test_typical_unit_lands_on_code_15():
    assert best_code(ideal_sweep(100 / 52)[:, 0]) == 15


def test_low_reference_needs_a_higher_code():
    # 100 nA at 1.6 nA a unit is 62.5 units, so code 25 or 26; 26 is 0.8 % off and 25 is 0.8 % the other way.
    sweep = ideal_sweep(1.6)[:, 0]
    assert best_code(sweep) == int(np.argmin(np.abs(sweep - 100)))
    assert best_code(sweep) in (25, 26)


def test_figures_at_the_searched_code():
    sweep = ideal_sweep(100 / 52, offsets=(0, 1.0, -2.0, 0.5))
    figures = trim_figures(sweep, 15)
    assert figures["code_error_lsb"] == 0
    assert figures["out_err_pct"] == pytest.approx(2.0, abs=1e-9)


def test_code_error_counts_lsb_both_ways():
    sweep = ideal_sweep(100 / 52)
    assert trim_figures(sweep, 17)["code_error_lsb"] == 2
    assert trim_figures(sweep, 13)["code_error_lsb"] == 2


def test_error_is_in_percent_not_a_fraction():
    assert worst_error_pct([102.0, 100.0]) == pytest.approx(2.0)
    assert worst_error_pct([96.0, 100.0]) == pytest.approx(-4.0)


# WORST OF UNEQUAL VALUES, BOTH ORDERS
@pytest.mark.parametrize("currents", [[97.0, 101.0, 100.0, 100.0], [100.0, 100.0, 101.0, 97.0]])
def test_worst_output_is_picked_in_either_order(currents):
    assert worst_error_pct(currents) == pytest.approx(-3.0)


@pytest.mark.parametrize("currents", [[98.0, 103.0], [103.0, 98.0]])
def test_larger_error_wins_over_sign(currents):
    assert worst_error_pct(currents) == pytest.approx(3.0)


# CODE PINS
def test_code_pins_are_read_lsb_first():
    assert code_from_levels([1.8, 0, 0, 0, 1.8], 1.8) == 17
    assert code_from_levels([0, 0, 0, 0, 1.8], 1.8) == 16


def test_code_pin_between_rails_fails():
    with pytest.raises(MeasureError):
        code_from_levels([1.8, 0.9, 0, 0, 0], 1.8)


# MISSING OR GARBLED INPUT
def test_log_values_are_read():
    text = "code_t0             =  1.799e+00\nsweep_0_1 = -7.1e-08 from= 1e-3 to= 2e-3\n"
    assert read_measures(text, ["code_t0", "sweep_0_1"]) == {"code_t0": 1.799, "sweep_0_1": -7.1e-08}


def test_missing_measure_fails():
    with pytest.raises(MeasureError, match="missing"):
        read_measures("code_t0 = 1.8\n", ["code_t0", "code_t1"])


@pytest.mark.parametrize("text", ["code_t0 = failed\n", "code_t0 = nan\n", "code_t0 = 1.8\ncode_t0 = 0\n"])
def test_garbled_measure_fails(text):
    with pytest.raises(MeasureError):
        read_measures(text, ["code_t0"])


def test_short_sweep_fails():
    with pytest.raises(MeasureError):
        trim_figures(ideal_sweep(2.0)[:31], 15)


def test_sweep_with_nan_fails():
    sweep = ideal_sweep(2.0)
    sweep[3, 0] = np.nan
    with pytest.raises(MeasureError):
        trim_figures(sweep, 15)


def test_code_outside_range_fails():
    with pytest.raises(MeasureError):
        trim_figures(ideal_sweep(2.0), 32)


def test_command_bench_prints_figures(capsys):
    assert measure.command_bench("demo", lambda environment: {"b_na": 2.5, "a": 1}) == 0
    assert capsys.readouterr().out == "b_na = 2.5\na = 1\n"


@pytest.mark.parametrize("error", [KeyError("SIGNOFF_DIR"), ValueError("1.8x"), MeasureError("no log")])
def test_command_bench_fails_on_error(capsys, error):
    def broken(environment):
        raise error

    assert measure.command_bench("demo", broken) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and "demo bench failed" in captured.err


def test_code_staircase_steps_through_every_code():
    points = [float(value) for value in measure.code_staircase(4, 1.8, 1e-3, 40e-6).split()]
    times, levels = points[0::2], points[1::2]
    assert times[:3] == [0, 1e-3, 1.001e-3] and levels[:3] == [0, 0, 0]
    # Bit 4 rises with code 16 and stays high to code 31.
    assert times[34] == pytest.approx(1e-3 + 16 * 40e-6 + 1e-6) and levels[34] == 1.8
    assert levels[33] == 0 and levels[-1] == 1.8
    assert all(later >= earlier for earlier, later in zip(times, times[1:]))
