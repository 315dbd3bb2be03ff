import pytest

from snorra.placement import PlacementError, centroid_offsets, dac_step_error, group_currents, ratio_error, read_table

SCRIPT = """\
# PLACEMENT
set placement {
    D D D
    a b a
    D D D
}
set ragged {
    a b
    a
}
"""


def write(tmp_path, text=SCRIPT):
    path = tmp_path / "block.tcl"
    path.write_text(text)
    return path


def test_table_reads_rows_top_first(tmp_path):
    assert read_table(write(tmp_path), "placement") == [["D", "D", "D"], ["a", "b", "a"], ["D", "D", "D"]]


def test_missing_table_fails(tmp_path):
    with pytest.raises(PlacementError):
        read_table(write(tmp_path), "bottoms")


def test_ragged_table_fails(tmp_path):
    with pytest.raises(PlacementError):
        read_table(write(tmp_path), "ragged")


def test_centroids_of_known_tables():
    assert centroid_offsets([["a", "b", "a"]]) == {"a": (0.0, 0.0), "b": (0.0, 0.0)}
    # a in the top row, b in the bottom one: y is upward
    offsets = centroid_offsets([["a", "a"], ["b", "D"]])
    assert offsets["a"] == (0.0, 0.5)
    assert offsets["b"] == (-0.5, -0.5)


def test_gradient_currents():
    currents = group_currents([["a", "b", "D"]], (0.1, 0.0), weights={"b": 0.5})
    assert currents["a"] == pytest.approx(0.9)
    assert currents["b"] == pytest.approx(0.5)


def test_ideal_dac_has_no_step_error():
    currents = {"0": 1.0, "1": 2.0, "2": 4.0}
    assert dac_step_error(currents, ["0", "1", "2"]) == pytest.approx(0.0)


def test_step_error_of_a_heavy_msb():
    # An MSB of 4.7 units against 1 and 2 gives levels 0, 1, 2, 3, 4.7, ..., 7.7,
    # a mean step of 1.1 and a worst step of 1.7 / 1.1 - 1.
    currents = {"0": 1.0, "1": 2.0, "2": 4.7}
    assert dac_step_error(currents, ["0", "1", "2"]) == pytest.approx(1.7 / 1.1 - 1)


def test_worst_step_either_way():
    light = {"0": 1.0, "1": 2.0, "2": 3.3}
    heavy = {"0": 1.0, "1": 2.0, "2": 4.7}
    # a light MSB gives a short middle step (0.3 against a mean of 0.9)
    assert dac_step_error(light, ["0", "1", "2"]) == pytest.approx(1 - 0.3 / 0.9)
    assert dac_step_error(heavy, ["0", "1", "2"]) == pytest.approx(1.7 / 1.1 - 1)


def test_missing_bit_group_fails():
    with pytest.raises(PlacementError):
        dac_step_error({"0": 1.0, "1": 2.0}, ["0", "1", "2"])


def test_ratio_error_of_a_tilted_pair():
    # a sits one pitch left of the centre and b on it, so a 10 % gradient
    # takes a to 0.9 and leaves b at 1
    assert ratio_error([["a", "b", "D"]], (0.1, 0.0), "a", "b") == pytest.approx(-0.1)
    assert ratio_error([["a", "b", "a"]], (0.1, 0.0), "a", "b") == pytest.approx(0.0)


def test_ratio_error_needs_both_groups():
    with pytest.raises(PlacementError):
        ratio_error([["a", "D"]], (0.1, 0.0), "a", "b")
