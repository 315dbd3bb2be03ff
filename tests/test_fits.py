import numpy as np
import pytest

from snorra.fits import (admittance, feedthrough, fit_admittance, fit_feedthrough, fit_unit, unit_current,
                         worst_relative_pct)
from snorra.measure import MeasureError

# 1 Hz to 1 MHz, as the model bench's .ac runs
BAND = np.logspace(0, 6, 61)


def rc_admittance(frequency, resistance, capacitance, series):
    """R parallel C, in series with a small resistance: Y = (1 + sRC) / (R + Rs + s R Rs C)."""
    s = 2j * np.pi * frequency
    return (1 + s * resistance * capacitance) / (resistance + series + s * resistance * series * capacitance)


# KNOWN RC ADMITTANCE
# 0.45 nS and 25 fF put the zero near 2.9 kHz, so |Y| rises about 350 times
# up to 1 MHz. The series resistance puts the pole at about 20 MHz.
RESISTANCE = 1 / 0.45e-9
CAPACITANCE = 25e-15
SERIES = 1 / (2 * np.pi * 20e6 * CAPACITANCE)


def test_known_rc_admittance():
    values = rc_admittance(BAND, RESISTANCE, CAPACITANCE, SERIES)
    assert 300 < abs(values[-1]) / abs(values[0]) < 400

    fit = fit_admittance(BAND, values)

    assert fit["g"] == pytest.approx(1 / (RESISTANCE + SERIES), rel=1e-3)
    assert fit["zero_hz"] == pytest.approx(1 / (2 * np.pi * RESISTANCE * CAPACITANCE), rel=1e-3)
    assert fit["error_pct"] < 0.1
    fitted = admittance(BAND, fit["g"], fit["zero_hz"], fit["pole_hz"])
    assert np.max(np.abs(np.angle(fitted) - np.angle(values))) < 1e-3


def test_admittance_zero_stays_in_left_half_plane():
    fit = fit_admittance(BAND, rc_admittance(BAND, RESISTANCE, CAPACITANCE, SERIES))
    assert fit["zero_hz"] > 0
    assert fit["pole_hz"] > fit["zero_hz"]


def test_admittance_fit_keeps_g_against_a_large_top():
    # A 1 % error in g changes |Y| by under 0.01 % at 1 MHz, so only the weighting holds it.
    values = rc_admittance(BAND, RESISTANCE, CAPACITANCE, SERIES)
    shifted = rc_admittance(BAND, RESISTANCE / 1.01, CAPACITANCE, SERIES)
    assert fit_admittance(BAND, shifted)["g"] == pytest.approx(1.01 * fit_admittance(BAND, values)["g"], rel=1e-3)


def test_admittance_of_the_wrong_sign_shows_in_the_error():
    fit = fit_admittance(BAND, -rc_admittance(BAND, RESISTANCE, CAPACITANCE, SERIES))
    assert fit["error_pct"] > 50


# FEEDTHROUGH
@pytest.mark.parametrize("zero_hz", [3e4, -3e4])
def test_feedthrough_zero_of_either_sign(zero_hz):
    values = feedthrough(BAND, 3.75e-9, zero_hz, 2e5)

    fit = fit_feedthrough(BAND, values)

    assert fit["f"] == pytest.approx(3.75e-9, rel=1e-4)
    assert fit["zero_hz"] == pytest.approx(zero_hz, rel=1e-3)
    assert fit["pole_hz"] == pytest.approx(2e5, rel=1e-3)
    assert fit["error_pct"] < 0.01


def test_feedthrough_right_half_plane_zero_turns_the_phase_the_other_way():
    right = feedthrough(BAND, 1.0, 3e4, 2e5)
    left = feedthrough(BAND, 1.0, -3e4, 2e5)
    assert abs(np.angle(right[-1])) > 2.5
    assert abs(np.angle(left[-1])) < 0.5


def test_feedthrough_of_negative_sign():
    fit = fit_feedthrough(BAND, feedthrough(BAND, -2e-9, 5e4, 3e5))
    assert fit["f"] == pytest.approx(-2e-9, rel=1e-4)
    assert fit["zero_hz"] == pytest.approx(5e4, rel=1e-3)


# UNIT CURRENT
def test_unit_fit_recovers_its_coefficients():
    vdd, temp = np.meshgrid([1.6, 1.7, 1.8, 1.9, 2.0], [0, 17.5, 35, 52.5, 70])
    known = {"unit_na": 1.9, "per_v": 0.004, "per_c": 2e-4, "per_c2": -3e-6}
    values = unit_current(known, vdd.ravel(), temp.ravel())

    fit = fit_unit(vdd.ravel(), temp.ravel(), values)

    for name, value in known.items():
        assert fit[name] == pytest.approx(value, rel=1e-6)
    assert fit["error_pct"] < 1e-6


def test_unit_fit_needs_a_grid():
    with pytest.raises(MeasureError):
        fit_unit([1.8] * 5, [0, 10, 20, 30, 40], [1.9] * 5)


# WORST ERROR
def test_worst_error_in_both_orders():
    assert worst_relative_pct([101, 100], [100, 102]) == pytest.approx(1.9607843, rel=1e-6)
    assert worst_relative_pct([100, 101], [102, 100]) == pytest.approx(1.9607843, rel=1e-6)


# GARBLED INPUT
@pytest.mark.parametrize("fit", [fit_admittance, fit_feedthrough])
def test_fits_refuse_bad_input(fit):
    values = rc_admittance(BAND, RESISTANCE, CAPACITANCE, SERIES)
    with pytest.raises(MeasureError):
        fit(BAND[:4], values[:4])
    with pytest.raises(MeasureError):
        fit(BAND, np.where(BAND > 1e3, np.nan, values))
    with pytest.raises(MeasureError):
        fit(BAND[::-1], values)
    with pytest.raises(MeasureError):
        fit(BAND, values[:-1])
