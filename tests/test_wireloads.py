from pathlib import Path

import pytest

from snorra.wireloads import farads, loads

CASES = Path(__file__).resolve().parent / "cases" / "wireloads"


def test_values_with_and_without_suffix():
    assert farads("10f") == pytest.approx(10e-15)
    assert farads("1.42e-18") == pytest.approx(1.42e-18)
    with pytest.raises(ValueError):
        farads("3 fF")


def test_strap_is_the_macro_less_its_blocks():
    found = loads(CASES / "macro.spice", CASES / "extracted", CASES / "spice")
    # vbp: 32 fF in the macro, 12 in the core, 1.5 in the start-up and 0.5 in the comparator
    assert found["vbp"] == pytest.approx(18e-15)
    # the comparator's port is in, which the top wires to iout1
    assert found["iout1"] == pytest.approx(2e-15)
    assert found["vbs"] == pytest.approx(15e-15)
    assert found["imaster"] == pytest.approx(5e-15)
    # ptat: 4 fF to pd and 2.5 fF to vss in the macro, 1.5 fF in the core
    assert found["ptat"] == pytest.approx(5e-15)


def test_unlabelled_net_fails(tmp_path):
    macro = tmp_path / "macro.spice"
    macro.write_text((CASES / "macro.spice").read_text().replace("vbn", "a_12_34#"))
    with pytest.raises(ValueError, match="vbn"):
        loads(macro, CASES / "extracted", CASES / "spice")
