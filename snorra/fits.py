"""Fits of the real-number model's parameters to ngspice runs."""

import numpy as np
from scipy.optimize import least_squares

from .measure import MeasureError


def _checked(frequency_hz, response):
    frequency = np.asarray(frequency_hz, dtype=float)
    values = np.asarray(response, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != values.shape or frequency.size < 6:
        raise MeasureError(f"a fit needs at least 6 points of frequency and response, got {frequency.shape} and {values.shape}")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(values))):
        raise MeasureError("the response holds a value that is not finite")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequencies must be positive and rising")
    if np.any(values == 0):
        raise MeasureError("the response is zero at some frequency")
    return frequency, values


def _relative_residual(model, frequency, values):
    """Real and imaginary parts of (model - data) / |data|, so every point counts alike."""
    error = (model - values) / np.abs(values)
    return np.concatenate([error.real, error.imag])


# ADMITTANCE
def admittance(frequency_hz, g, zero_hz, pole_hz):
    """Y = g (1 + s/z) / (1 + s/p), with z and p given as positive frequencies in Hz."""
    s = 2j * np.pi * np.asarray(frequency_hz, dtype=float)
    return g * (1 + s / (2 * np.pi * zero_hz)) / (1 + s / (2 * np.pi * pole_hz))


def fit_admittance(frequency_hz, response):
    """g, z and p of an output admittance, with z kept in the left half plane.

    The fit takes real and imaginary parts together, weighted by 1/|Y|,
    because |Y| spans some hundreds to one over the band and an unweighted
    fit gives up g to match the capacitive top.
    """
    frequency, values = _checked(frequency_hz, response)
    g_start = abs(values[0].real)
    if g_start == 0:
        raise MeasureError("the admittance has no real part at the lowest frequency")
    # The zero sits where the imaginary part reaches the real part.
    crossing = np.nonzero(np.abs(values.imag) >= np.abs(values.real))[0]
    zero_start = frequency[crossing[0]] if crossing.size else frequency[-1]
    start = np.log([g_start, zero_start, 10 * frequency[-1]])

    def residual(parameters):
        g, zero_hz, pole_hz = np.exp(parameters)
        return _relative_residual(admittance(frequency, g, zero_hz, pole_hz), frequency, values)

    solution = least_squares(residual, start, method="lm", xtol=1e-12, ftol=1e-12, max_nfev=2000)
    g, zero_hz, pole_hz = np.exp(solution.x)
    fitted = admittance(frequency, g, zero_hz, pole_hz)
    return {"g": g, "zero_hz": zero_hz, "pole_hz": pole_hz, "error_pct": worst_relative_pct(fitted, values)}


# SUPPLY FEEDTHROUGH
def feedthrough(frequency_hz, f, zero_hz, pole_hz):
    """F = f (1 - s/z) / (1 + s/p); a positive zero_hz is a right-half-plane zero, a negative one a left."""
    s = 2j * np.pi * np.asarray(frequency_hz, dtype=float)
    return f * (1 - s / (2 * np.pi * zero_hz)) / (1 + s / (2 * np.pi * pole_hz))


def fit_feedthrough(frequency_hz, response):
    """f, z_f and p_f of a supply feedthrough, where z_f may take either sign.

    The zero is fitted as its time constant, which passes through zero
    smoothly, so the fit can find either half plane. Real and imaginary parts
    are weighted by 1/|F|, as for the admittance.
    """
    frequency, values = _checked(frequency_hz, response)
    s = 2j * np.pi * frequency
    scale = 1 / (2 * np.pi * frequency[len(frequency) // 2])

    # GRID START
    # A coarse search over zero and pole, with f from the lowest frequency,
    # because a linear start is pulled off by any phase that one pole lacks.
    f_start = values[0].real
    if f_start == 0:
        raise MeasureError("the feedthrough has no static part")
    corners = np.logspace(np.log10(frequency[0]), np.log10(frequency[-1]) + 1, 43)
    best = None
    for zero_hz in np.concatenate([corners, -corners]):
        for pole_hz in corners:
            trial = feedthrough(frequency, f_start, zero_hz, pole_hz)
            cost = np.sum(_relative_residual(trial, frequency, values) ** 2)
            if best is None or cost < best[0]:
                best = (cost, zero_hz, pole_hz)
    _, zero_start, pole_start = best
    tau_zero_start = 1 / (2 * np.pi * zero_start * scale)
    tau_pole_start = 1 / (2 * np.pi * pole_start * scale)

    def model(parameters):
        f, tau_zero, log_tau_pole = parameters
        return f * (1 - s * scale * tau_zero) / (1 + s * scale * np.exp(log_tau_pole))

    def residual(parameters):
        return _relative_residual(model(parameters), frequency, values)

    solution = least_squares(residual, [f_start, tau_zero_start, np.log(tau_pole_start)], method="lm",
                             xtol=1e-12, ftol=1e-12, max_nfev=4000)
    f, tau_zero, log_tau_pole = solution.x
    if tau_zero == 0:
        raise MeasureError("the fitted feedthrough has no zero")
    zero_hz = 1 / (2 * np.pi * tau_zero * scale)
    pole_hz = 1 / (2 * np.pi * np.exp(log_tau_pole) * scale)
    return {"f": f, "zero_hz": zero_hz, "pole_hz": pole_hz, "error_pct": worst_relative_pct(model(solution.x), values)}


# UNIT CURRENT
def fit_unit(vdd, temp, unit_na, vdd_ref=1.8, temp_ref=27.0):
    """I_unit = u0 (1 + a_v (vdd - vdd_ref) + a_1 dT + a_2 dT^2), by linear least squares."""
    supply = np.asarray(vdd, dtype=float)
    celsius = np.asarray(temp, dtype=float)
    unit = np.asarray(unit_na, dtype=float)
    if not (supply.shape == celsius.shape == unit.shape) or unit.size < 4:
        raise MeasureError("the unit fit needs at least 4 points of supply, temperature and current")
    if not np.all(np.isfinite(unit)) or np.any(unit <= 0):
        raise MeasureError("the unit current must be positive and finite at every point")
    if np.ptp(supply) == 0 or np.unique(celsius).size < 3:
        raise MeasureError("the unit fit needs two supplies and three temperatures")
    dv = supply - vdd_ref
    dt = celsius - temp_ref
    basis = np.stack([np.ones_like(dv), dv, dt, dt * dt], axis=1)
    coefficients, *_ = np.linalg.lstsq(basis / unit[:, None], np.ones_like(unit), rcond=None)
    u0 = coefficients[0]
    fitted = basis @ coefficients
    return {
        "unit_na": u0,
        "per_v": coefficients[1] / u0,
        "per_c": coefficients[2] / u0,
        "per_c2": coefficients[3] / u0,
        "error_pct": worst_relative_pct(fitted, unit),
    }


def unit_current(fit, vdd, temp, vdd_ref=1.8, temp_ref=27.0):
    dt = np.asarray(temp, dtype=float) - temp_ref
    dv = np.asarray(vdd, dtype=float) - vdd_ref
    return fit["unit_na"] * (1 + fit["per_v"] * dv + fit["per_c"] * dt + fit["per_c2"] * dt * dt)


# WORST ERROR
def worst_relative_pct(model, reference):
    """The largest |model - reference| / |reference| in %, over every point."""
    fitted = np.asarray(model)
    values = np.asarray(reference)
    if fitted.shape != values.shape or values.size == 0:
        raise MeasureError(f"model and reference differ in shape: {fitted.shape} and {values.shape}")
    if not (np.all(np.isfinite(fitted)) and np.all(np.isfinite(values))) or np.any(values == 0):
        raise MeasureError("a value to compare is zero or not finite")
    return float(np.max(np.abs(fitted - values) / np.abs(values)) * 100)
