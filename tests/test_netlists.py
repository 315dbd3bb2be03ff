import re
from pathlib import Path

import pytest

SPICE = Path(__file__).resolve().parent.parent / "spice"
BLOCKS = ["bias_core", "startup", "trim_dac", "out_mirrors", "trim_cmp", "snorra"]
LONGEST_UM = 20.0


def kit_devices(path):
    """(line, model, length in um) of every kit device instance in a netlist."""
    text = re.sub(r"\n\+", " ", path.read_text())
    found = []
    for line in text.splitlines():
        line = line.split("$")[0].split(";")[0].strip()
        model = re.search(r"\s(sky130_fd_pr__\w+)", line)
        if not line or line[0] in "*." or not model:
            continue
        length = re.search(r"(?i)\bl\s*=\s*([0-9.eE+-]+)", line)
        if not length:
            raise AssertionError(f"{path.name}: no length on '{line}'")
        found.append((line, model[1], float(length[1])))
    return found


@pytest.mark.parametrize("block", BLOCKS)
def test_block_file_exists(block):
    assert (SPICE / f"{block}.spice").is_file()


@pytest.mark.parametrize("path", sorted(SPICE.glob("*.spice")), ids=lambda path: path.name)
def test_no_device_longer_than_20_um(path):
    too_long = [line for line, _, length in kit_devices(path) if length > LONGEST_UM]
    assert not too_long, f"{path.name}: {too_long[:3]}"


@pytest.mark.parametrize("path", sorted(SPICE.glob("*.spice")), ids=lambda path: path.name)
def test_no_multiplier_on_instances(path):
    text = re.sub(r"\n\+", " ", path.read_text())
    lines = [line for line in text.splitlines() if line[:1].lower() == "x" and re.search(r"(?i)\s(m|mult)\s*=", line)]
    assert not lines, f"{path.name}: {lines[:3]}"


def test_checker_sees_a_long_device(tmp_path):
    deck = tmp_path / "long.spice"
    deck.write_text(".subckt long d g s\nxm1 d g s s sky130_fd_pr__nfet_01v8 w=2\n+ l=20.5\n.ends\n")
    assert [length for _, _, length in kit_devices(deck)] == [20.5]


def test_checker_refuses_a_device_without_length(tmp_path):
    deck = tmp_path / "nolength.spice"
    deck.write_text(".subckt bad d g s\nxm1 d g s s sky130_fd_pr__nfet_01v8 w=2\n.ends\n")
    with pytest.raises(AssertionError):
        kit_devices(deck)
