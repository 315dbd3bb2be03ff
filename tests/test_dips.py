import math
import re
from pathlib import Path

import pytest

from snorra import dip_plot
from snorra.dips import (
    CORNERS,
    DEPTHS,
    HOLDS,
    WINDOW_US,
    DipError,
    markdown,
    parse_figures,
    recovery_label,
    spice_number,
    write_csv,
)

ROOT = Path(__file__).resolve().parent.parent

# Output of signoff sim in the form it prints, with made-up figures
KNOWN = """dip ss_cold depth=0.3 dips=1.0 hold=1m: ref1=9.14e-08, core_pmos=1.5e-14, dip_recovery_us=352.5, dip_peak=1.43, core_hold_na=1.5e-05
dip ss_cold depth=0.6 dips=1.0 hold=1m: ref1=9.14e-08, core_pmos=5e-13, dip_recovery_us=186.0, dip_peak=1.2, core_hold_na=0.0005
row dip_recovery, missed on the schematic: 352.5 us (at most 200) at ss_cold depth=0.3 dips=1.0 hold=1m
"""


def ran(corner, depth, hold, recovery):
    return {"corner": corner, "depth": depth, "hold": hold, "status": "ran",
            "dip_recovery_us": recovery, "dip_peak": 1.2, "core_hold_na": 50.0}


# PARSING THE RUN
def test_known_output_gives_known_figures():
    figures = parse_figures(KNOWN, "ss_cold", "0.3", "1m")
    assert figures == {"dip_recovery_us": 352.5, "dip_peak": 1.43, "core_hold_na": 1.5e-05}


def test_other_depth_is_not_taken():
    assert parse_figures(KNOWN, "ss_cold", "0.6", "1m")["dip_recovery_us"] == 186.0
    with pytest.raises(DipError, match="0 result lines"):
        parse_figures(KNOWN, "ss_cold", "0.9", "1m")


def test_hold_is_compared_as_a_number():
    assert parse_figures(KNOWN, "ss_cold", "0.3", "1e-3")["dip_peak"] == 1.43
    with pytest.raises(DipError):
        parse_figures(KNOWN, "ss_cold", "0.3", "1u")


def test_other_corner_is_not_taken():
    with pytest.raises(DipError):
        parse_figures(KNOWN, "ss", "0.3", "1m")


def test_four_dip_run_is_not_taken():
    text = "dip tt: dip_recovery_us=257.8, dip_peak=1.54, recovery_0v0_us=122.3\n"
    with pytest.raises(DipError):
        parse_figures(text, "tt", "0", "1m")


def test_missing_figure_fails():
    text = "dip tt depth=0.3 dips=1.0 hold=10u: dip_peak=1.4, core_hold_na=0.01\n"
    with pytest.raises(DipError, match="dip_recovery_us"):
        parse_figures(text, "tt", "0.3", "10u")


@pytest.mark.parametrize("value", ["9o.1", "nan", "inf", ""])
def test_garbled_figure_fails(value):
    text = f"dip tt depth=0.3 dips=1.0 hold=10u: dip_recovery_us={value}, dip_peak=1.4, core_hold_na=0.01\n"
    with pytest.raises(DipError):
        parse_figures(text, "tt", "0.3", "10u")


def test_repeated_line_fails():
    line = "dip tt depth=0.3 dips=1.0 hold=10u: dip_recovery_us=90, dip_peak=1.4, core_hold_na=0.01\n"
    with pytest.raises(DipError):
        parse_figures(line + line, "tt", "0.3", "10u")


def test_spice_numbers():
    assert spice_number("10u") == pytest.approx(1e-5)
    assert spice_number("10m") == pytest.approx(1e-2)
    assert spice_number("1.5") == 1.5
    assert spice_number("2meg") == 2e6
    with pytest.raises(DipError):
        spice_number("10x")


# TABLES
def test_deck_window_matches_the_map():
    deck = (ROOT / "benches" / "dip.sp").read_text()
    assert re.search(rf"^\.param window = {WINDOW_US}u$", deck, re.M)


def test_cell_labels():
    assert recovery_label(96.4) == "96"
    assert recovery_label(0.0) == "0"
    assert recovery_label(WINDOW_US) == f"\u2265{WINDOW_US}"
    assert recovery_label(WINDOW_US + 3) == f"\u2265{WINDOW_US}"
    assert recovery_label(None) == "failed"


def test_failed_run_stays_in_the_markdown_table():
    rows = [ran("tt", "0.3", "10u", 96.9), {"corner": "tt", "depth": "0.3", "hold": "1m", "status": "failed: 0 result lines"}]
    text = markdown(rows)
    assert "| 0.3 V | 97 | failed |" in text
    assert "- 0.3 V, 1ms: failed: 0 result lines" in text


def full_rows(recovery=120.0):
    return [ran(corner, depth, hold, recovery) for corner in CORNERS for depth in DEPTHS for hold in HOLDS]


def test_table_read_back_for_the_plot(tmp_path):
    rows = full_rows()
    rows[5] = ran(rows[5]["corner"], rows[5]["depth"], rows[5]["hold"], 351.5)
    path = tmp_path / "dips.csv"
    path.write_text(write_csv(rows, "make dips, test run"))
    run_line, grid = dip_plot.read_table(path)
    assert run_line == "make dips, test run"
    corner = rows[5]["corner"]
    assert grid[corner][DEPTHS.index(rows[5]["depth"]), HOLDS.index(rows[5]["hold"])] == 351.5
    assert sum(int((values == 120.0).sum()) for values in grid.values()) == len(rows) - 1


def test_failed_garbled_and_missing_cells_show_as_failed(tmp_path):
    rows = full_rows()
    rows[0] = {"corner": "tt", "depth": "0", "hold": "10u", "status": "failed: missing from the run"}
    rows[1] = rows[1] | {"dip_recovery_us": "12o"}
    del rows[2]
    path = tmp_path / "dips.csv"
    path.write_text(write_csv(rows, "make dips, test run"))
    _, grid = dip_plot.read_table(path)
    assert all(math.isnan(grid["tt"][0, hold]) for hold in range(3))
    assert grid["tt"][0, 3] == 120.0


def test_table_without_run_line_fails(tmp_path):
    path = tmp_path / "dips.csv"
    path.write_text(write_csv(full_rows(), "x").split("\n", 1)[1])
    with pytest.raises(DipError, match="run"):
        dip_plot.read_table(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(DipError, match="missing"):
        dip_plot.read_table(tmp_path / "dips.csv")


def test_map_is_drawn_small(tmp_path):
    rows = full_rows()
    rows[0] = {"corner": "tt", "depth": "0", "hold": "10u", "status": "failed: no figure"}
    path = tmp_path / "dips.csv"
    path.write_text(write_csv(rows, "make dips, test run"))
    out = tmp_path / "plot_dips.png"
    assert dip_plot.main(["dip_plot", str(path), str(out)]) == 0
    assert 0 < out.stat().st_size <= dip_plot.MAX_BYTES
