"""Figures of the trim search, computed from ngspice measures."""

import math
import os
import re
import sys

import numpy as np

TARGET_NA = 100.0
CODES = 32

_VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)", re.M)


class MeasureError(Exception):
    pass


def finite_number(name, value):
    """value as a float; text that is no number, or an infinity or NaN, is an error."""
    try:
        number = float(value)
    except ValueError:
        raise MeasureError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise MeasureError(f"{name} is {value}")
    return number


def ptat_level(environment):
    """The ptat pin's level asked for with --at ptat=0 or 1 (0, flat mode, when not asked)."""
    text = environment.get("SIGNOFF_PTAT", "0")
    level = finite_number("SIGNOFF_PTAT", text)
    if level not in (0, 1):
        raise MeasureError(f"ptat must be 0 or 1, not {text}")
    return int(level)


def read_measures(text, names):
    """Values of the named measures from an ngspice log, which must hold each exactly once as a number."""
    found = {}
    for name, value in _VALUE.findall(text):
        key = name.lower()
        if key not in names:
            continue
        if key in found:
            raise MeasureError(f"measure {key} is printed twice")
        found[key] = finite_number(f"measure {key}", value)
    if missing := [name for name in names if name not in found]:
        raise MeasureError(f"measures missing from the log: {', '.join(missing[:5])}")
    return found


def code_from_levels(levels, vdd):
    """The code whose bit k is pin t<k>, from the pins' voltages; a level between the rails is an error."""
    code = 0
    for bit, level in enumerate(levels):
        if 0.3 * vdd < level < 0.7 * vdd:
            raise MeasureError(f"code pin t{bit} sits at {level:.3f} V, between the rails")
        code |= (level >= 0.7 * vdd) << bit
    return code


def code_staircase(bit, vdd, start, step):
    """PWL points of code pin t<bit>: low until start, then code c from start + c * step on, with 1 us edges."""
    points = [(0, 0)]
    for code in range(CODES):
        begin = start + code * step
        points += [(begin, points[-1][1]), (begin + 1e-6, vdd * ((code >> bit) & 1))]
    return " ".join(f"{time:.7g} {level:.4g}" for time, level in points)


def best_code(sweep_na, target_na=TARGET_NA):
    """The code whose output 1 lies nearest the target; sweep_na[code] is output 1's current."""
    sweep = np.asarray(sweep_na, dtype=float)
    if sweep.shape != (CODES,) or not np.all(np.isfinite(sweep)):
        raise MeasureError(f"the sweep needs {CODES} finite currents, got {sweep.shape}")
    return int(np.argmin(np.abs(sweep - target_na)))


def worst_error_pct(currents_na, target_na=TARGET_NA):
    """The largest error of the outputs from the target, in %, with its sign."""
    currents = np.asarray(currents_na, dtype=float)
    if currents.size == 0 or not np.all(np.isfinite(currents)):
        raise MeasureError("no finite output currents")
    errors = (currents - target_na) / target_na * 100
    return float(errors[np.argmax(np.abs(errors))])


def trim_figures(sweep_na, searched, target_na=TARGET_NA):
    """out_err_pct and code_error_lsb of one trim, from the four outputs' sweep over every code."""
    sweep = np.asarray(sweep_na, dtype=float)
    if sweep.shape != (CODES, 4):
        raise MeasureError(f"the sweep must be {CODES} codes by 4 outputs, got {sweep.shape}")
    if not 0 <= searched < CODES:
        raise MeasureError(f"code {searched} is outside 0 to {CODES - 1}")
    best = best_code(sweep[:, 0], target_na)
    return {"out_err_pct": abs(worst_error_pct(sweep[searched], target_na)), "code_error_lsb": abs(searched - best), "best_code": best}


def command_bench(name, measure):
    """Exit status of a command bench whose figures measure(os.environ) returns, printed as name = value."""
    try:
        figures = measure(os.environ)
    except (KeyError, ValueError, OSError, MeasureError) as error:
        print(f"{name} bench failed: {error}", file=sys.stderr)
        return 1
    for figure, value in figures.items():
        print(f"{figure} = {value:.6g}")
    return 0
