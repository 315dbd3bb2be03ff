from pathlib import Path

import pytest

from snorra import flow
from snorra.flow import FlowError, check_against_flow, corner_slacks, drc_deck, drc_violations, read_report, route_violations

CASES = Path(__file__).resolve().parent / "cases"
SLACK_LINES = (CASES / "flow_corner_slack.rpt").read_text().splitlines()
KNOWN_SLACKS = {
    "setup_slack_slow_ns": 29997.4599,
    "hold_slack_slow_ns": 0.2098,
    "setup_slack_fast_ns": 29999.2353,
    "hold_slack_fast_ns": 0.1618,
}


def slack_text(lines):
    return "\n".join(lines) + "\n"


# KNOWN REPORTS
def test_route_counts_drc_and_the_last_antenna_check_by_pin():
    # 3 DRC errors and 2 pins at the last check; the earlier check's 7 pins and the net counts stay out
    assert route_violations((CASES / "flow_route.json").read_text()) == 5


def test_drc_database_counts_each_marker():
    assert drc_violations((CASES / "flow_drc.lyrdb").read_text()) == 2


def test_slacks_of_the_known_report():
    slacks = corner_slacks(slack_text(SLACK_LINES))
    assert list(slacks) == list(KNOWN_SLACKS)
    assert slacks == pytest.approx(KNOWN_SLACKS, abs=1e-9)


def test_negative_slack_keeps_its_sign():
    lines = [*SLACK_LINES, "fast min hold -0.0420 done$_DFF_PN0_/D"]
    assert corner_slacks(slack_text(lines))["hold_slack_fast_ns"] == pytest.approx(-0.042)


def test_known_report_agrees_with_the_flow():
    check_against_flow(corner_slacks(slack_text(SLACK_LINES)), (CASES / "flow_report.json").read_text())


# WORST OF UNEQUAL VALUES, BOTH ORDERS
@pytest.mark.parametrize("order", [1, -1])
def test_worst_endpoint_in_either_order(order):
    assert corner_slacks(slack_text(SLACK_LINES[::order])) == pytest.approx(KNOWN_SLACKS, abs=1e-9)


@pytest.mark.parametrize("pair", [("0.30", "0.15"), ("0.15", "0.30")])
def test_worst_of_two_hold_paths(pair):
    lines = [line for line in SLACK_LINES if not line.startswith("slow min")]
    lines += [f"slow min hold {pair[0]} a/D", f"slow min removal {pair[1]} b/RESET_B"]
    assert corner_slacks(slack_text(lines))["hold_slack_slow_ns"] == pytest.approx(0.15)


# WRONG UNIT OR LOST CORNER
def test_slack_in_picoseconds_disagrees_with_the_flow():
    slacks = {name: value * 1000 for name, value in KNOWN_SLACKS.items()}
    with pytest.raises(FlowError, match="differs"):
        check_against_flow(slacks, (CASES / "flow_report.json").read_text())


def test_fast_corner_lost_disagrees_with_the_flow():
    slacks = dict(KNOWN_SLACKS, hold_slack_fast_ns=KNOWN_SLACKS["hold_slack_slow_ns"])
    with pytest.raises(FlowError, match="hold"):
        check_against_flow(slacks, (CASES / "flow_report.json").read_text())


# MISSING OR GARBLED REPORTS
def test_missing_report_fails(tmp_path):
    with pytest.raises(FlowError, match="not read"):
        read_report(tmp_path / "6_drc.lyrdb")


@pytest.mark.parametrize("text", [
    "",
    '{"detailedroute__route__drc_errors": 0,',
    '{"detailedroute__route__drc_errors": 0}',
    '{"detailedroute__route__drc_errors": "0", "detailedroute__antenna__violating__pins": 0}',
    '{"detailedroute__route__drc_errors": -1, "detailedroute__antenna__violating__pins": 0}',
    '[0, 0]',
])
def test_garbled_route_metrics_fail(text):
    with pytest.raises(FlowError):
        route_violations(text)


def test_garbled_drc_database_fails():
    text = (CASES / "flow_drc.lyrdb").read_text()
    with pytest.raises(FlowError, match="not XML"):
        drc_violations(text[: len(text) // 2])


def test_drc_database_without_rules_or_items_fails():
    text = (CASES / "flow_drc.lyrdb").read_text()
    start, end = text.index("<categories>"), text.rindex("</categories>") + len("</categories>")
    with pytest.raises(FlowError, match="no rules"):
        drc_violations(text[:start] + text[end:])
    start, end = text.index("<items>"), text.index("</items>") + len("</items>")
    with pytest.raises(FlowError, match="no items"):
        drc_violations(text[:start] + text[end:])


@pytest.mark.parametrize("bad_line", [
    "slow min hold 0.1",
    "slow min hold nan a/D",
    "slow min hold 0.1ns a/D",
    "typical min hold 0.1 a/D",
    "slow late hold 0.1 a/D",
])
def test_garbled_slack_line_fails(bad_line):
    with pytest.raises(FlowError):
        corner_slacks(slack_text([*SLACK_LINES, bad_line]))


@pytest.mark.parametrize("dropped", ["fast max", "slow min"])
def test_corner_without_paths_fails(dropped):
    lines = [line for line in SLACK_LINES if not line.startswith(dropped)]
    with pytest.raises(FlowError, match="no paths"):
        corner_slacks(slack_text(lines))


def test_empty_slack_report_fails():
    with pytest.raises(FlowError):
        corner_slacks("")


def test_flow_metrics_without_worst_slack_fail():
    with pytest.raises(FlowError, match="hold"):
        check_against_flow(KNOWN_SLACKS, '{"finish__timing__setup__ws": 29997.5}')


# RUN
def fake_flow_home(tmp_path, makefile, deck="threads(4)\n"):
    home = tmp_path / "flow_home"
    (home / "platforms" / "sky130hd" / "drc").mkdir(parents=True)
    (home / "platforms" / "sky130hd" / "drc" / "sky130hd.lydrc").write_text(deck)
    (home / "Makefile").write_text(makefile)
    return home


def test_drc_deck_copy_runs_on_two_threads(tmp_path):
    home = fake_flow_home(tmp_path, "", deck="deep\nthreads(4)\nverbose(true)\n")
    deck = drc_deck(home, tmp_path)
    assert deck.read_text() == "deep\nthreads(2)\nverbose(true)\n"


def test_drc_deck_without_a_thread_line_fails(tmp_path):
    home = fake_flow_home(tmp_path, "", deck="deep\n")
    with pytest.raises(FlowError, match="threads"):
        drc_deck(home, tmp_path)


@pytest.mark.parametrize("makefile", ["all:\n\texit 3\ndrc:\n", "all:\ndrc:\n"])
def test_failed_flow_or_missing_reports_exit_non_zero(tmp_path, monkeypatch, capsys, makefile):
    work = tmp_path / "work"
    work.mkdir()
    monkeypatch.setenv("SIGNOFF_DIR", str(work))
    monkeypatch.setenv("FLOW_HOME", str(fake_flow_home(tmp_path, makefile)))
    assert flow.main() == 1
    assert " = " not in capsys.readouterr().out


def test_without_a_work_folder_exits_non_zero(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert flow.main() == 1
