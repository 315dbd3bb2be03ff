from pathlib import Path

import pytest

from snorra.deck import build, subcircuits
from snorra.measure import MeasureError

CASES = Path(__file__).resolve().parent / "cases" / "deck"


def built(netlist):
    return build(CASES / "bench.sp", CASES / "header.spice", CASES / netlist, root=CASES)


# PROBES
def test_probes_follow_the_drawn_devices():
    text = built("drawn.spice")
    assert "@m.xdut.xcore.x0.msky130_fd_pr__pfet_01v8[id]" in text
    # drain and source swapped by the extraction
    assert "@m.xdut.xcore.x1.msky130_fd_pr__pfet_01v8[id]" in text
    assert "xmp1" not in text and "xmp2" not in text


def test_schematic_devices_keep_their_names():
    text = built("spice/core.spice")
    assert "@m.xdut.xcore.xmp2.msky130_fd_pr__pfet_01v8[id]" in text


def test_twin_devices_fail():
    with pytest.raises(MeasureError, match="neither one device nor fingers"):
        built("twins.spice")


def test_fingers_sum_with_their_signs():
    text = built("fingers.spice")
    assert ("let mirror = abs((@m.xdut.xcore.x0.msky130_fd_pr__pfet_01v8[id] "
            "- @m.xdut.xcore.x2.msky130_fd_pr__pfet_01v8[id]))") in text


def test_fingers_in_a_measure_fail():
    with pytest.raises(MeasureError, match="fingers"):
        build(CASES / "measure.sp", CASES / "header.spice", CASES / "fingers.spice", root=CASES)


def test_fingers_in_a_save_are_listed():
    text = build(CASES / "save.sp", CASES / "header.spice", CASES / "fingers.spice", root=CASES)
    assert ".save @m.xdut.xcore.x0.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.x2.msky130_fd_pr__pfet_01v8[id]" in text


# INCLUDES AND PARAMETERS
def test_drawn_block_replaces_its_schematic():
    text = built("drawn.spice")
    assert "core.spice" not in text
    assert str(CASES / "spice" / "top.spice") in text


def test_header_parameters_win():
    lines = built("drawn.spice").splitlines()
    assert ".param load = 1" not in lines
    assert ".param step = 2" in lines
    assert lines[0] == "* probe test deck"


def test_continuation_lines_are_joined():
    cell = subcircuits((CASES / "drawn.spice").read_text())["core"]
    assert cell["ports"] == ["vdd", "vss", "bias"]
    assert [words[0] for words in cell["elements"]] == ["X0", "X1", "X2", "X3"]
    assert "w=2" in cell["elements"][1]
