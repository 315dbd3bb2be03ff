import pytest

from snorra.ramps import RampError, parse_figures, table

# Output of signoff sim in the form it prints, with made-up figures
KNOWN = """startup ss_cold ramp=1m: final1=9.14e-08, t95_us=61.5, final_na=91.4, leak_na=7.5e-11, peak_ratio=1.24, release_ratio=18.8
startup ss_cold temp=70 ramp=1m: final1=9.1e-08, t95_us=55.0, final_na=91.0, leak_na=2.9e-08, peak_ratio=1.3, release_ratio=19.9
row startup_time, met on the schematic: 61.5 us (at most 200) at ss_cold
"""


def test_known_output_gives_known_figures():
    figures = parse_figures(KNOWN, "ss_cold", "1m")
    assert figures == {"t95_us": 61.5, "final_na": 91.4, "peak_ratio": 1.24, "release_ratio": 18.8}


def test_other_temperature_is_not_taken():
    assert parse_figures(KNOWN, "ss_cold", "1m")["final_na"] != 91.0


def test_other_ramp_is_not_taken():
    with pytest.raises(RampError):
        parse_figures(KNOWN, "ss_cold", "1u")


def test_missing_figure_fails():
    text = "startup tt ramp=1u: t95_us=40.1, final_na=99.5, peak_ratio=1.3\n"
    with pytest.raises(RampError, match="release_ratio"):
        parse_figures(text, "tt", "1u")


def test_garbled_value_fails():
    text = "startup tt ramp=1u: t95_us=4o.1, final_na=99.5, peak_ratio=1.3, release_ratio=17\n"
    with pytest.raises(RampError, match="t95_us"):
        parse_figures(text, "tt", "1u")


def test_garbled_pair_fails():
    text = "startup tt ramp=1u: t95_us=40.1, final_na 99.5, peak_ratio=1.3, release_ratio=17\n"
    with pytest.raises(RampError):
        parse_figures(text, "tt", "1u")


def test_nan_fails():
    text = "startup tt ramp=1u: t95_us=nan, final_na=99.5, peak_ratio=1.3, release_ratio=17\n"
    with pytest.raises(RampError):
        parse_figures(text, "tt", "1u")


def test_repeated_line_fails():
    line = "startup tt ramp=1u: t95_us=40.1, final_na=99.5, peak_ratio=1.3, release_ratio=17\n"
    with pytest.raises(RampError):
        parse_figures(line + line, "tt", "1u")


def test_failed_run_stays_in_the_table():
    rows = [
        {"corner": "tt", "ramp": "1u", "status": "ran", "t95_us": 40.1, "final_na": 99.5, "peak_ratio": 1.3, "release_ratio": 17.0},
        {"corner": "tt", "ramp": "10m", "status": "failed: 0 result lines"},
    ]
    text = table(rows)
    assert "| tt | 1us | 40.1 | 99.5 | 1.3 | 17 | ran |" in text
    assert "| tt | 10ms |  |  |  |  | failed: 0 result lines |" in text
