"""Placement tables of the drawn arrays: group centroids and gradient errors."""

import re
from pathlib import Path

DUMMY = "D"


class PlacementError(Exception):
    pass


def read_table(path, name):
    """Rows of the Tcl table `set NAME { ... }` in a layout script, top row first."""
    text = Path(path).read_text()
    match = re.search(rf"^\s*set\s+{re.escape(name)}\s+\{{\s*$(.*?)^\s*\}}\s*$", text, re.M | re.S)
    if not match:
        raise PlacementError(f"{path}: no table '{name}'")
    rows = [line.split() for line in match.group(1).splitlines()]
    rows = [row for row in rows if row and not row[0].startswith("#")]
    if not rows:
        raise PlacementError(f"{path}: table '{name}' is empty")
    if any(len(row) != len(rows[0]) for row in rows):
        raise PlacementError(f"{path}: table '{name}' has rows of unequal length")
    return rows


def positions(table):
    """Each group's cells as (x, y) in cell pitches about the centre of the table, y upward."""
    rows, columns = len(table), len(table[0])
    cells = {}
    for row, names in enumerate(table):
        for column, group in enumerate(names):
            if group != DUMMY:
                cells.setdefault(group, []).append((column - (columns - 1) / 2, (rows - 1) / 2 - row))
    return cells


def centroid_offsets(table):
    """Offset of each group's centroid from the centre of the table, in cell pitches."""
    return {
        group: (sum(x for x, _ in cells) / len(cells), sum(y for _, y in cells) / len(cells))
        for group, cells in positions(table).items()
    }


def group_currents(table, gradient, weights=None):
    """Sum over each group's cells of weight * (1 + gx x + gy y) under a linear gradient."""
    gx, gy = gradient
    weights = weights or {}
    return {
        group: sum(weights.get(group, 1.0) * (1 + gx * x + gy * y) for x, y in cells)
        for group, cells in positions(table).items()
    }


def dac_step_error(currents, bits):
    """Worst step of a binary DAC from its mean step, in LSB, over every code.

    currents maps group names to their summed current and bits lists the
    groups of bit 0 upward. The fixed part of the output is the same at
    every code, so it drops out of the steps.
    """
    missing = [group for group in bits if group not in currents]
    if missing:
        raise PlacementError(f"no cells for bit groups {missing}")
    codes = range(1 << len(bits))
    levels = [sum(currents[group] for bit, group in enumerate(bits) if code >> bit & 1) for code in codes]
    lsb = (levels[-1] - levels[0]) / (len(levels) - 1)
    if lsb <= 0:
        raise PlacementError("the DAC does not rise with its code")
    return max(abs((high - low) / lsb - 1) for low, high in zip(levels, levels[1:]))


def ratio_error(table, gradient, numerator, denominator):
    """Relative change of the ratio of two groups' sums under a linear gradient.

    Each cell counts as one equal element, such as a resistor segment, so
    the sums without a gradient are the groups' sizes.
    """
    flat = group_currents(table, (0.0, 0.0))
    tilted = group_currents(table, gradient)
    missing = [group for group in (numerator, denominator) if group not in flat]
    if missing:
        raise PlacementError(f"no cells for groups {missing}")
    return (tilted[numerator] / tilted[denominator]) / (flat[numerator] / flat[denominator]) - 1
