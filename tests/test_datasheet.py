import pytest

from snorra import datasheet
from snorra.measure import MeasureError

HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"


def write_tables(build, skip=None, worst="1.23456"):
    for name in datasheet.CONFIGS:
        rows = datasheet.read_rows(f"signoff/{name}.toml")
        lines = [f"| {row['about']} | at most 4 | {worst} | % | tt | 0.5 | {worst} | met |"
                 for row in rows if row["name"] != skip]
        folder = build / name / "spec"
        folder.mkdir(parents=True)
        (folder / "table.md").write_text(HEADER + "\n".join(lines) + "\n")


def test_every_row_gets_a_line(tmp_path):
    write_tables(tmp_path)
    lines = datasheet.results(tmp_path)
    names = [row["name"] for config in datasheet.CONFIGS for row in datasheet.read_rows(f"signoff/{config}.toml")]
    assert len(lines) == 2 + len(names)
    model = next(line for line in lines if line.startswith("| model |"))
    assert "| 1.235 % |" in model and "model against the macro" in model
    main = next(line for line in lines if line.startswith("| main_tt |"))
    assert "every block extracted" in main


def test_missing_row_fails(tmp_path):
    write_tables(tmp_path, skip="model")
    with pytest.raises(MeasureError, match="model"):
        datasheet.results(tmp_path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        datasheet.results(tmp_path)


def test_garbled_table_fails(tmp_path):
    write_tables(tmp_path)
    table = tmp_path / "snorra" / "spec" / "table.md"
    table.write_text(table.read_text().replace("| Worst | Unit |", "| Unit |", 1))
    with pytest.raises(MeasureError):
        datasheet.results(tmp_path)


def test_figure_that_is_no_number_fails(tmp_path):
    write_tables(tmp_path, worst="n/a")
    with pytest.raises(MeasureError, match="not a number"):
        datasheet.results(tmp_path)


def test_rewrite_keeps_the_text_around_the_table(tmp_path):
    sheet = tmp_path / "sheet.md"
    sheet.write_text(f"before\n{datasheet.BEGIN}\nold\n{datasheet.END}\nafter\n")
    datasheet.rewrite(sheet, ["| a |"], "run of 2026-12-25")
    text = sheet.read_text()
    assert text.startswith("before\n") and text.endswith("after\n")
    assert "old" not in text and "| a |" in text and "run of 2026-12-25" in text


def test_model_parameters_at_each_corner(tmp_path):
    for number, corner in enumerate(datasheet.CORNERS):
        folder = tmp_path / "snorra" / "spec" / "model" / corner
        folder.mkdir(parents=True)
        (folder / "command.log").write_text("".join(f"{name} = {number + 0.5}\n" for name, _, _ in datasheet.PARAMETERS))
    lines = datasheet.model_parameters(tmp_path)
    assert len(lines) == 2 + len(datasheet.PARAMETERS)
    assert lines[2].startswith("| I_unit at the corner | 0.5 | 1.5 | 2.5 |")


def test_model_parameters_missing_corner_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        datasheet.model_parameters(tmp_path)


def test_numbers_keep_four_digits_and_large_ones_whole():
    assert datasheet.number("0.547570") == "0.5476"
    assert datasheet.number("29997.4599") == "29997"
    assert datasheet.number("4.95318e-07") == "4.953e-07"
