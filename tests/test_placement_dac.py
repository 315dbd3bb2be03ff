import math
from pathlib import Path

import pytest

from snorra.placement import centroid_offsets, dac_step_error, group_currents, read_table

ROOT = Path(__file__).resolve().parent.parent
DRAWN = ROOT / "layout" / "trim_dac.tcl"
CLUSTERED = ROOT / "tests" / "cases" / "trim_dac_clustered.tcl"

BITS = ["0", "1", "2", "3", "4"]
SLOPE = 0.001  # 0.1 % per cell pitch
ANGLES = [0, 30, 45, 90, 135, 180, 225, 270, 315]


def worst_step_error(table):
    worst = 0.0
    for angle in ANGLES:
        gradient = (SLOPE * math.cos(math.radians(angle)), SLOPE * math.sin(math.radians(angle)))
        error = dac_step_error(group_currents(table, gradient), BITS)
        print(f"  gradient at {angle:3d} deg: worst step {error:.2e} LSB")
        worst = max(worst, error)
    return worst


def report(name, table):
    print(f"{name}:")
    for group, (x, y) in sorted(centroid_offsets(table).items()):
        print(f"  group {group}: centroid offset ({x:+.3f}, {y:+.3f}) pitches")
    return worst_step_error(table)


def test_group_counts():
    table = read_table(DRAWN, "placement")
    assert len(table) == 13 and all(len(row) == 13 for row in table)
    counts = {}
    for row in table:
        for group in row:
            counts[group] = counts.get(group, 0) + 1
    assert counts == {"s": 52, "b": 36, "h": 1, "t": 1, "0": 1, "1": 2, "2": 4, "3": 8, "4": 16, "D": 48}


def test_dummy_ring():
    table = read_table(DRAWN, "placement")
    ring = table[0] + table[-1] + [row[0] for row in table] + [row[-1] for row in table]
    assert set(ring) == {"D"}


def test_bit0_at_centre_and_halves_beside_it():
    table = read_table(DRAWN, "placement")
    assert table[6][6] == "0"
    assert {table[6][5], table[6][7]} == {"h", "t"}


def test_drawn_placement_holds_a_gradient():
    # Every bit and the base are point-symmetric about the centre, so a linear
    # gradient leaves each group's sum unchanged and only rounding is left.
    # 1e-6 LSB is far below any step that matters and far above double rounding.
    offsets = centroid_offsets(read_table(DRAWN, "placement"))
    for group in BITS + ["b", "s"]:
        assert offsets[group] == pytest.approx((0.0, 0.0), abs=1e-12)
    assert report("drawn", read_table(DRAWN, "placement")) < 1e-6


def test_clustered_placement_is_caught():
    # Bit 4 sits 3.5 pitches above the centre and bits 0 to 3 close to it, so a
    # vertical gradient shortens the 15 to 16 step by about 0.039 LSB.
    clustered = report("clustered", read_table(CLUSTERED, "placement"))
    assert clustered == pytest.approx(0.039, abs=0.002)
