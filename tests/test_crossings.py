import tomllib

import pytest

from snorra import crossings
from snorra.measure import MeasureError


def write_log(folder, bench, run, text):
    log = folder / "spec" / bench / run / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text(text)


# CONFIGURATIONS AND COMMANDS
def test_wrapper_adds_every_crossing():
    data = tomllib.loads(crossings.crossing_config("snorra"))
    assert data["include"] == "signoff/snorra.toml"
    assert [corner["name"] for corner in data["corner"]] == list(crossings.CROSSINGS)
    assert data["corner"][0]["res"] == data["corner"][0]["cap"] == "low"


def test_ptat_runs_pass_each_level_and_the_view():
    line = crossings.command("snorra", "trim", "ss_res_low", crossings.OUT / "run", crossings.PTAT_AT, schematic=True)
    assert line[:4] == ["signoff", "sim", str(crossings.OUT / "snorra.toml"), "trim"]
    assert line[line.index("--corner") + 1] == "ss_res_low"
    assert [line[index + 1] for index, word in enumerate(line) if word == "--at"] == ["ptat=1", "temp=27"]
    assert line[-1] == "--schematic"
    assert "--schematic" not in crossings.command("snorra", "trim", "tt", crossings.OUT / "run")


def test_ptat_target_holds_the_range_edges():
    assert crossings.PTAT_CROSSINGS == ["ss_res_low", "ff_res_high"]
    assert crossings.CROSSINGS["ss_res_low"]["res"] == "low"
    assert crossings.CROSSINGS["ff_res_high"]["res"] == "high"


def test_unknown_target_is_refused():
    with pytest.raises(SystemExit):
        crossings.main(["warm"])


# FIGURES
def test_figures_come_from_the_one_run(tmp_path):
    write_log(tmp_path, "trim", "ss_res_low_ptat_1.0_temp_27.0", "code = 4\nfail = 0\nout_err_pct = 0.61\n")
    assert crossings.read_figures(tmp_path, "trim", ["code", "fail"]) == {"code": 4, "fail": 0}


def test_missing_figure_fails(tmp_path):
    write_log(tmp_path, "mismatch", "ss_res_low", "dev1_pct = 0.1\n")
    with pytest.raises(MeasureError, match="is_na"):
        crossings.read_figures(tmp_path, "mismatch", ["is_na"])


@pytest.mark.parametrize("runs", [[], ["a", "b"]])
def test_other_than_one_run_fails(tmp_path, runs):
    for run in runs:
        write_log(tmp_path, "trim", run, "code = 4\n")
    with pytest.raises(MeasureError, match="not one"):
        crossings.read_figures(tmp_path, "trim", ["code"])


def test_garbled_figure_fails(tmp_path):
    write_log(tmp_path, "mismatch", "ss_res_low", "is_na = nan\n")
    with pytest.raises(MeasureError):
        crossings.read_figures(tmp_path, "mismatch", ["is_na"])


# CODE-0 MARGIN
def test_code_zero_limit_is_where_code_0_with_th_reaches_the_target():
    assert crossings.CODE_ZERO_LIMIT_NA * 36.5 / 52 == pytest.approx(crossings.TARGET_NA)
    assert crossings.CODE_ZERO_LIMIT_NA == pytest.approx(142.47, abs=0.01)


def test_table_gives_the_margin_under_the_limit():
    values = {"code": 4, "best_code": 4, "fail": 0, "iout1_na": 100.3, "out_err_pct": 0.7, "is_na": 127.4}
    lines = crossings.ptat_table({"ss_res_low": values})
    assert len(lines) == 3
    cells = [cell.strip() for cell in lines[2].strip("|").split("|")]
    assert cells[0] == "ss_res_low"
    assert cells[6] == "127.4 nA"
    assert cells[7] == "15.1 nA (I_S may rise 11.8 %)"
