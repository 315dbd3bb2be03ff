from pathlib import Path

import pytest

from snorra.placement import DUMMY, centroid_offsets, read_table

ROOT = Path(__file__).resolve().parent.parent
DRAWN = ROOT / "layout" / "out_mirrors.tcl"
CLUSTERED = ROOT / "tests" / "cases" / "out_mirrors_clustered.tcl"
BRANCHES = ["m", "1", "2", "3", "4"]
SIZES = {"bottoms": 3, "tops": 4}


def offsets(path, table):
    found = centroid_offsets(read_table(path, table))
    for branch in BRANCHES:
        print(f"{path.name} {table} {branch}: offset {found[branch][0]:+.2f}, {found[branch][1]:+.2f} pitches")
    return found


# DRAWN TABLES
@pytest.mark.parametrize("table", SIZES)
def test_drawn_branches_are_centred(table):
    found = offsets(DRAWN, table)
    assert sorted(found) == sorted(BRANCHES)
    for branch in BRANCHES:
        assert found[branch] == pytest.approx((0.0, 0.0), abs=1e-9), branch


@pytest.mark.parametrize("table", SIZES)
def test_drawn_group_counts(table):
    rows = read_table(DRAWN, table)
    assert len(rows) == 1
    row = rows[0]
    for branch in BRANCHES:
        assert row.count(branch) == SIZES[table], branch
    assert row[0] == DUMMY and row[-1] == DUMMY
    assert row.count(DUMMY) == 2
    assert len(row) == len(BRANCHES) * SIZES[table] + 2


# CLUSTERED CASE
@pytest.mark.parametrize("table", SIZES)
def test_clustered_offsets_are_larger(table):
    drawn = max(abs(x) + abs(y) for x, y in offsets(DRAWN, table).values())
    clustered = offsets(CLUSTERED, table)
    assert sorted(clustered) == sorted(BRANCHES)
    # the end branches of a cluster sit six (bottoms) and eight (tops) pitches off the centre
    assert max(abs(x) for x, _ in clustered.values()) > drawn + 4
