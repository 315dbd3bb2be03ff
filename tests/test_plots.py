import json
import math

import numpy as np
import pytest

from snorra import plots
from snorra.measure import CODES, MeasureError
from snorra.plots_data import (
    CODE_SETTLE,
    CODE_STEP,
    OUTPUTS,
    code_means,
    code_source,
    codes_deck,
    density_at,
    fixed_code_lines,
    gm_ratio,
    modes_deck,
    netlist_views,
    read_table,
    trimmed_code,
    value_at,
    worst_gm_pct,
    worst_span_pct,
)
from snorra.plots_data import write_table as bench_write_table


def write_table(path, scale_name, scale, columns):
    names = list(columns)
    lines = [" ".join([scale_name] + names)]
    for index, point in enumerate(scale):
        lines.append(" ".join(f"{value:.10e}" for value in [point] + [columns[name][index] for name in names]))
    path.write_text("\n".join(lines) + "\n")


def ideal_codes(unit_na):
    """Four equal outputs of a DAC whose code c gives (37 + c) units, in amperes as ngspice writes them."""
    current = (37 + np.arange(CODES)) * unit_na * 1e-9
    return {"scale": np.arange(CODES, dtype=float)} | {name: current.copy() for name in OUTPUTS}


# DATA FILES
def test_table_is_read_by_column_name(tmp_path):
    path = tmp_path / "supply.dat"
    write_table(path, "v-sweep", [1.6, 1.8, 2.0], {"out2": [2e-7, 2.1e-7, 2.2e-7], "out1": [1e-7, 1.1e-7, 1.2e-7]})
    table = read_table(path, ["out1", "out2"])
    assert table["scale"] == pytest.approx([1.6, 1.8, 2.0])
    assert table["out1"] == pytest.approx([1e-7, 1.1e-7, 1.2e-7])
    assert table["out2"] == pytest.approx([2e-7, 2.1e-7, 2.2e-7])


def test_code_means_written_by_the_bench_read_back(tmp_path):
    codes = ideal_codes(100 / 52)
    bench_write_table(tmp_path / "codes.dat", "code", codes, OUTPUTS)
    table = read_table(tmp_path / "codes.dat", OUTPUTS)
    assert table["scale"] == pytest.approx(codes["scale"])
    assert table["out4"] == pytest.approx(codes["out4"], rel=1e-9)


def test_missing_table_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        read_table(tmp_path / "codes.dat", ["out1"])


def test_missing_column_fails(tmp_path):
    path = tmp_path / "codes.dat"
    write_table(path, "v-sweep", [0, 1], {"out1": [1e-7, 1e-7]})
    with pytest.raises(MeasureError, match="no column out2"):
        read_table(path, ["out1", "out2"])


@pytest.mark.parametrize(
    "body",
    [
        "0 1e-7\n1 1e-7 5\n",
        "0 1e-7\n1 nonsense\n",
        "0 1e-7\n1 nan\n",
        "0 1e-7\n",
        "1 1e-7\n0 1e-7\n",
    ],
    ids=["short row", "text", "nan", "one point", "falling scale"],
)
def test_garbled_table_fails(tmp_path, body):
    path = tmp_path / "codes.dat"
    path.write_text("v-sweep out1\n" + body)
    with pytest.raises(MeasureError):
        read_table(path, ["out1"])


def test_views_come_from_the_netlist_comments():
    text = "* The cells of bench plots\n* trim_dac, extracted by Magic\n.subckt trim_dac\n.ends\n* bias_core\n.subckt bias_core\n.ends\n"
    assert netlist_views(text, ["trim_dac", "bias_core"]) == {"trim_dac": "extracted", "bias_core": "schematic"}


def test_cell_missing_from_the_netlist_fails():
    with pytest.raises(MeasureError, match="startup"):
        netlist_views("* bias_core\n", ["bias_core", "startup"])


# TRIMMED CODE
def test_typical_unit_trims_to_code_15():
    assert trimmed_code(ideal_codes(100 / 52)) == 15


def test_high_unit_trims_to_a_low_code():
    # 2.2 nA a unit gives 99.0 nA at code 8 and 101.2 nA at code 9. Amperes read as nA would pick code 31.
    assert trimmed_code(ideal_codes(2.2)) == 8


@pytest.mark.parametrize("pair, expected", [((99.0, 101.5), 10), ((101.5, 99.0), 11)])
def test_nearer_code_wins_in_either_order(pair, expected):
    codes = ideal_codes(100 / 52)
    codes["out1"] = np.where(np.arange(CODES) < 10, 50e-9, 200e-9)
    codes["out1"][10], codes["out1"][11] = pair[0] * 1e-9, pair[1] * 1e-9
    assert trimmed_code(codes) == expected


def test_code_sweep_must_cover_every_code():
    codes = ideal_codes(100 / 52)
    codes["scale"] = codes["scale"][::-1].copy()
    with pytest.raises(MeasureError, match="codes 0 to 31"):
        trimmed_code(codes)


# SPANS
def flat_table(scale, reference_na=100.0):
    return {"scale": np.asarray(scale, dtype=float)} | {name: np.full(len(scale), reference_na * 1e-9) for name in OUTPUTS}


def test_span_is_in_percent_of_the_reference_point():
    table = flat_table([0, 27, 70])
    table["out3"] = np.array([99.0, 100.0, 101.0]) * 1e-9
    assert worst_span_pct(table, 27) == pytest.approx(2.0)


@pytest.mark.parametrize("first, last", [([98.0, 100.0, 100.5], [99.5, 100.0, 100.5]), ([99.5, 100.0, 100.5], [98.0, 100.0, 100.5])])
def test_worst_output_is_picked_in_either_order(first, last):
    table = flat_table([0, 27, 70])
    table["out1"] = np.array(first) * 1e-9
    table["out4"] = np.array(last) * 1e-9
    assert worst_span_pct(table, 27) == pytest.approx(2.5)


def test_reference_between_points_is_interpolated():
    table = flat_table([0, 25, 30, 70])
    table["out2"] = np.array([99.0, 100.0, 102.0, 101.0]) * 1e-9
    assert worst_span_pct(table, 27) == pytest.approx(100 * 3.0 / 100.8)


def test_reference_outside_the_sweep_fails():
    with pytest.raises(MeasureError, match="outside"):
        worst_span_pct(flat_table([0, 35, 70]), 80)


def test_span_of_a_dead_output_fails():
    table = flat_table([0, 27, 70])
    table["out2"] = np.zeros(3)
    with pytest.raises(MeasureError, match="out2"):
        worst_span_pct(table, 27)


# WEAK-INVERSION GM
def temperature_table(currents_na):
    scale = np.arange(0, 71.0, 5)
    return {"scale": scale} | {name: np.asarray(currents_na(scale), dtype=float) * 1e-9 for name in OUTPUTS}


def test_current_proportional_to_absolute_temperature_holds_gm():
    table = temperature_table(lambda celsius: 100 * (celsius + 273.15) / 300.15)
    assert gm_ratio(table, "out1") == pytest.approx(np.ones(15), rel=1e-12)
    assert worst_gm_pct(table) == pytest.approx(0, abs=1e-9)


def test_flat_current_lets_gm_fall_with_temperature():
    table = temperature_table(lambda celsius: np.full(celsius.shape, 100.0))
    assert worst_gm_pct(table) == pytest.approx(100 * (300.15 / 343.15 - 1))
    assert gm_ratio(table, "out2")[0] == pytest.approx(300.15 / 273.15)


def test_worst_gm_move_keeps_its_output_and_sign():
    table = temperature_table(lambda celsius: 100 * (celsius + 273.15) / 300.15)
    table["out3"] = table["out3"] * np.where(table["scale"] == 70, 1.05, 1.0)
    assert worst_gm_pct(table) == pytest.approx(5)


def test_value_between_points_is_interpolated():
    table = temperature_table(lambda celsius: 90 + celsius)
    assert value_at(table, 27) == pytest.approx(117e-9)
    with pytest.raises(MeasureError, match="outside"):
        value_at(table, 80)


# NOISE DENSITY
def test_density_follows_a_power_law_between_points():
    frequency = np.logspace(0, 6, 7)
    table = {"scale": frequency, "onoise_spectrum": 1e-12 / np.sqrt(frequency)}
    assert density_at(table, 1e3) == pytest.approx(1e-12 / math.sqrt(1e3), rel=1e-9)
    assert density_at(table, 3e4) == pytest.approx(1e-12 / math.sqrt(3e4), rel=1e-9)


def test_density_outside_the_run_fails():
    table = {"scale": np.logspace(0, 6, 7), "onoise_spectrum": np.full(7, 1e-13)}
    with pytest.raises(MeasureError, match="outside"):
        density_at(table, 2e6)


def test_zero_density_fails():
    table = {"scale": np.logspace(0, 6, 7), "onoise_spectrum": np.zeros(7)}
    with pytest.raises(MeasureError):
        density_at(table, 1e3)


# DECKS
def test_fixed_code_ties_each_bit_lsb_first():
    lines = fixed_code_lines(0b10011)
    assert "rt0 vdd t0 1k" in lines and "rt1 vdd t1 1k" in lines and "rt4 vdd t4 1k" in lines
    assert "rt2 0 t2 1k" in lines and "rt3 0 t3 1k" in lines


def pwl_level(text, time):
    values = [float(field) for field in text.split()]
    return float(np.interp(time, values[0::2], values[1::2]))


def test_code_sweep_steps_each_bit_lsb_first():
    for code in range(CODES):
        settled = code * CODE_STEP + CODE_SETTLE
        levels = [pwl_level(code_source(bit, 1.8), settled) for bit in range(5)]
        assert levels == pytest.approx([1.8 * ((code >> bit) & 1) for bit in range(5)]), code


def test_code_sweep_deck_drives_every_pin_and_runs_every_code():
    deck = codes_deck("header.spice", "cells.spice", 1.8)
    for bit in range(5):
        assert f"rt{bit} level{bit} t{bit} 1k" in deck
    assert f"tran 1u {CODES * CODE_STEP:.7g}" in deck


@pytest.mark.parametrize("ptat, strap, table", [(0, "rptat ptat 0 1k", "codes_tran.dat"), (1, "rptat ptat vdd 1k", "codes_ptat_tran.dat")])
def test_code_sweep_deck_straps_ptat_for_its_mode(ptat, strap, table):
    lines = codes_deck("header.spice", "cells.spice", 1.8, ptat).splitlines()
    assert strap in lines
    assert any(line.startswith(f"wrdata {table} ") for line in lines)


def test_modes_deck_sets_each_code_before_its_sweep():
    lines = modes_deck("header.spice", "cells.spice", 1.8, {"temperature_ptat": 0b01101, "temperature_ptat_flat_code": 15}).splitlines()
    assert "rptat ptat vdd 1k" in lines
    sweeps = [index for index, line in enumerate(lines) if line.startswith("dc temp 0 70")]
    writes = [index for index, line in enumerate(lines) if line.startswith("wrdata ")]
    assert len(sweeps) == len(writes) == 2
    assert lines[writes[0]].startswith("wrdata temperature_ptat.dat") and lines[writes[1]].startswith("wrdata temperature_ptat_flat_code.dat")
    first = [line for line in lines[:sweeps[0]] if line.startswith("alter ")]
    second = [line for line in lines[sweeps[0]:sweeps[1]] if line.startswith("alter ")]
    assert first == [f"alter @vcode{bit}[dc] = {1.8 * ((0b01101 >> bit) & 1):g}" for bit in range(5)]
    assert second == [f"alter @vcode{bit}[dc] = 1.8" for bit in range(4)] + ["alter @vcode4[dc] = 0"]


# CODE MEANS
def staircase(levels_na, glitch_na=0.0, step=CODE_STEP):
    """Outputs that hold levels_na[c] through code c, with a glitch in the first 10 us after each step."""
    time = np.arange(0, CODES * step + 0.5e-6, 0.5e-6)
    code = np.minimum((time / step).astype(int), CODES - 1)
    current = np.asarray(levels_na, dtype=float)[code] * 1e-9
    current = current + np.where(time - code * step < 10e-6, glitch_na * 1e-9, 0.0)
    return {"scale": time} | {name: current.copy() for name in OUTPUTS}


def test_code_means_hold_each_code_level():
    levels = 70 + 2 * np.arange(CODES)
    means = code_means(staircase(levels, glitch_na=50))
    assert means["scale"] == pytest.approx(np.arange(CODES))
    assert means["out3"] * 1e9 == pytest.approx(levels, rel=1e-9)


def test_code_means_leave_out_the_step_transient():
    # A window taken from the start of each step would average in the 50 nA glitch.
    flat = np.full(CODES, 100.0)
    means = code_means(staircase(flat, glitch_na=50))
    assert means["out1"] * 1e9 == pytest.approx(flat, rel=1e-9)


def test_short_transient_fails():
    transient = staircase(np.full(CODES, 100.0))
    cut = transient["scale"] < 20 * CODE_STEP
    with pytest.raises(MeasureError, match="before the last code"):
        code_means({name: values[cut] for name, values in transient.items()})


# PLOTTING
def fake_run(base, corner, code=15, views=None):
    folder = base / corner / "spec" / "plots" / corner
    folder.mkdir(parents=True)
    views = views or {"bias_core": "schematic", "trim_dac": "extracted", "out_mirrors": "extracted"}
    seconds = {"codes": 1.0, "trimmed": 2.0, "startup": 3.0, "codes_ptat": 1.0, "modes": 2.0}
    source = {"corner": corner, "vdd": 1.8, "code": code, "ptat_code": code - 2, "views": views, "seconds": seconds}
    (folder / "source.json").write_text(json.dumps(source))
    codes = ideal_codes(100 / 52)
    write_table(folder / "codes.dat", "v-sweep", codes["scale"], {name: codes[name] for name in OUTPUTS})
    for name, scale in [("temperature", np.arange(0, 71.0)), ("supply", np.linspace(1.6, 2.0, 17)), ("drain", np.linspace(0, 1.8, 73))]:
        write_table(folder / f"{name}.dat", "sweep", scale, {output: 100e-9 + 1e-11 * scale for output in OUTPUTS})
    scale = np.arange(0, 71.0, 5)
    write_table(folder / "temperature_ptat.dat", "temp-sweep", scale, {output: 100e-9 * (scale + 273.15) / 300.15 for output in OUTPUTS})
    if corner == "tt":
        frequency = np.logspace(0, 6, 121)
        write_table(folder / "noise.dat", "frequency", frequency, {"onoise_spectrum": 1e-12 / np.sqrt(frequency) + 1e-13})
        time = np.linspace(0, 410e-6, 400)
        columns = {"supply": np.minimum(time / 10e-6, 1) * 1.8} | {output: 100e-9 * (1 - np.exp(-time / 50e-6)) for output in OUTPUTS}
        write_table(folder / "startup.dat", "time", time, columns)
    return folder


def test_every_plot_is_written_small(tmp_path):
    base, doc = tmp_path / "plots", tmp_path / "doc"
    doc.mkdir()
    for corner in plots.CORNERS:
        fake_run(base, corner)
    assert plots.main([str(base), str(doc)]) == 0
    for name, _, _, _ in plots.PLOTS:
        size = (doc / name).stat().st_size
        assert 0 < size < plots.MAX_BYTES


def test_named_plot_needs_only_its_corners(tmp_path):
    base, doc = tmp_path / "plots", tmp_path / "doc"
    doc.mkdir()
    fake_run(base, "tt")
    assert plots.main([str(base), str(doc), "plot_modes.png"]) == 0
    assert [path.name for path in doc.iterdir()] == ["plot_modes.png"]
    assert plots.main([str(base), str(doc), "plot_nothing.png"]) == 1


def test_modes_plot_needs_a_ptat_run(tmp_path):
    folder = fake_run(tmp_path, "tt")
    source = json.loads((folder / "source.json").read_text())
    del source["ptat_code"]
    (folder / "source.json").write_text(json.dumps(source))
    with pytest.raises(MeasureError, match="PTAT"):
        plots.plot_modes({"tt": plots.Run(tmp_path, "tt")}, tmp_path / "plot_modes.png")


def test_footer_names_the_end_of_the_run(tmp_path):
    folder = fake_run(tmp_path, "tt")
    source = json.loads((folder / "source.json").read_text())
    (folder / "source.json").write_text(json.dumps(source | {"finished": "2026-12-26 10:00 UTC"}))
    assert "ended 2026-12-26 10:00 UTC" in plots.provenance({"tt": plots.Run(tmp_path, "tt")})


def test_missing_corner_fails(tmp_path):
    base = tmp_path / "plots"
    fake_run(base, "tt")
    fake_run(base, "ss_cold")
    assert plots.main([str(base), str(tmp_path)]) == 1


def test_run_of_another_corner_fails(tmp_path):
    base = tmp_path / "plots"
    folder = fake_run(base, "tt")
    source = json.loads((folder / "source.json").read_text())
    (folder / "source.json").write_text(json.dumps(source | {"corner": "ff_hot"}))
    with pytest.raises(MeasureError, match="ff_hot"):
        plots.Run(base, "tt")


def test_footer_names_the_extracted_blocks(tmp_path):
    fake_run(tmp_path, "tt")
    text = plots.provenance({"tt": plots.Run(tmp_path, "tt")})
    assert "out_mirrors and trim_dac extracted" in text
    assert "bias_core schematic" in text
    assert "at tt" in text
    assert "no mismatch" in text


def test_footer_names_a_mismatch_seed(tmp_path):
    folder = fake_run(tmp_path, "tt")
    source = json.loads((folder / "source.json").read_text())
    (folder / "source.json").write_text(json.dumps(source | {"seed": "7"}))
    text = plots.provenance({"tt": plots.Run(tmp_path, "tt")})
    assert "mismatch seed 7" in text and "no mismatch" not in text


def test_corners_from_different_views_fail(tmp_path):
    fake_run(tmp_path, "tt")
    fake_run(tmp_path, "ss_cold", views={"bias_core": "schematic", "trim_dac": "schematic", "out_mirrors": "extracted"})
    with pytest.raises(MeasureError, match="different views"):
        plots.load_runs(tmp_path, ["tt", "ss_cold"])

