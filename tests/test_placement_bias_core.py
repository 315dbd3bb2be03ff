from pathlib import Path

import pytest

from snorra.placement import DUMMY, centroid_offsets, positions, ratio_error, read_table

ROOT = Path(__file__).resolve().parent.parent
DRAWN = ROOT / "layout" / "bias_core.tcl"
CLUSTERED = ROOT / "tests" / "cases" / "bias_core_clustered.tcl"

SIZES = {
    "units": {"1": 2, "2": 16, "5": 1, "6": 1},
    "pairs": {"A": 2, "B": 2},
    "resistors": {"p": 31, "c": 420},
}
MATCHED = {"units": ("1", "2"), "pairs": ("A", "B"), "resistors": ("p", "c")}
NAMES = {"1": "MN1", "2": "MN2", "5": "MN5", "6": "MN6", "A": "MP1", "B": "MP2", "p": "R_P", "c": "R_C"}
SEGMENT_UM = 0.83
SLOPE = 0.01 / 1000 * SEGMENT_UM  # 1 % per mm along the resistor row, per segment


def offsets(path, table):
    found = centroid_offsets(read_table(path, table))
    for group in SIZES[table]:
        if group not in found:
            continue
        x, y = found[group]
        print(f"{path.name} {table} {NAMES[group]}: offset {x:+.3f}, {y:+.3f} pitches")
    first, second = MATCHED[table]
    apart = found[first][0] - found[second][0]
    print(f"{path.name} {table} {NAMES[first]} against {NAMES[second]}: {apart:+.3f} pitches")
    return found, apart


def rc_over_rp(path):
    error = ratio_error(read_table(path, "resistors"), (SLOPE, 0.0), "c", "p")
    print(f"{path.name}: R_C/R_P moves by {error:+.3e} under 1 %/mm along the row")
    return error


# DRAWN TABLES
@pytest.mark.parametrize("table", SIZES)
def test_drawn_group_counts(table):
    rows = read_table(DRAWN, table)
    assert len(rows) == 1
    row = rows[0]
    for group, size in SIZES[table].items():
        assert row.count(group) == size, NAMES[group]
    assert row[0] == DUMMY and row[-1] == DUMMY
    assert row.count(DUMMY) == 2
    assert len(row) == sum(SIZES[table].values()) + 2


@pytest.mark.parametrize("table", SIZES)
def test_drawn_groups_are_centred(table):
    found, apart = offsets(DRAWN, table)
    for group in SIZES[table]:
        if group in ("5", "6"):
            continue
        assert found[group] == pytest.approx((0.0, 0.0), abs=1e-9), NAMES[group]
    assert apart == pytest.approx(0.0, abs=1e-9)


# In PTAT mode I_S is MN5 and MN6 together, so the pair is what must sit on
# MN1's centroid. MN5 alone, the flat mode's share, sits half a pitch off.
def test_ptat_share_on_mn1():
    cells = positions(read_table(DRAWN, "units"))
    share = cells["5"] + cells["6"]
    share_x = sum(x for x, _ in share) / len(share)
    mn1_x = sum(x for x, _ in cells["1"]) / len(cells["1"])
    mn5_x = cells["5"][0][0]
    print(f"MN5 + MN6 against MN1: {share_x - mn1_x:+.3f} pitches")
    print(f"MN5 alone against MN1: {mn5_x - mn1_x:+.3f} pitches")
    assert share_x - mn1_x == pytest.approx(0.0, abs=1e-9)
    assert abs(mn5_x - mn1_x) == pytest.approx(0.5, abs=1e-9)


def test_mn1_at_the_centre_of_the_units():
    row = read_table(DRAWN, "units")[0]
    middle = len(row) // 2
    assert row[middle - 2:middle + 2] == ["1", "5", "6", "1"]


def test_rp_spread_through_rc():
    row = read_table(DRAWN, "resistors")[0]
    places = [index for index, group in enumerate(row) if group == "p"]
    gaps = [second - first for first, second in zip(places, places[1:])]
    print(f"R_P segments {places[0]} to {places[-1]} of {len(row)}, gaps {min(gaps)} to {max(gaps)}")
    assert set(gaps) <= {14, 15}
    assert places[0] <= 15 and len(row) - 1 - places[-1] <= 15


def test_drawn_ratio_holds_a_gradient():
    # Both groups are mirror-symmetric about the middle segment, so only
    # rounding is left.
    assert abs(rc_over_rp(DRAWN)) < 1e-12


# CLUSTERED CASE
@pytest.mark.parametrize("table", SIZES)
def test_clustered_offsets_are_larger(table):
    _, drawn = offsets(DRAWN, table)
    _, clustered = offsets(CLUSTERED, table)
    # the clusters sit 10 (units), 2 (pairs) and 225.5 (resistors) pitches apart
    assert abs(clustered) >= abs(drawn) + 2


def test_clustered_ratio_moves():
    # R_P all at the left end: its centroid sits 225.5 segments from R_C's, so
    # the ratio moves by about that many pitches of the gradient.
    assert rc_over_rp(CLUSTERED) == pytest.approx(225.5 * SLOPE, rel=0.02)
