import re
import subprocess
from pathlib import Path

import pytest

DECK = Path(__file__).resolve().parent.parent / "benches" / "mode.sp"
DECK_PARAMS = {"ramp": "10u", "switch_rise": "410u", "window": "400u", "hold": "100u"}

# Behavioural sources stand in for the macro, so every answer is known. Each
# output blends a PTAT-mode waveform and a flat-mode waveform by the level of
# the ptat pin, so a pin driven the wrong way or at the wrong time moves the
# figures. Times are in us after the edge, currents in nA.
STUB_HEAD = """\
.param vdd=1.8
.subckt snorra vdd vss iout1 iout2 iout3 iout4 t0 t1 t2 t3 t4 th cmp_en cmp_rst cmp_out pd ptat
rload vdd vss 1meg
rcmp cmp_out vss 1meg
"""

STUB_OUTPUT = """\
vhigh{k} high{k} vss pwl(0 {before}n {{switch_rise}} {before}n {{switch_rise + {up_at}u}} {up_peak}n \
{{switch_rise + {up_end}u}} {high}n)
vflat{k} flat{k} vss pwl(0 {before}n {{switch_fall - 1u}} {before}n {{switch_fall}} {high}n \
{{switch_fall + {down_at}u}} {down_peak}n {{switch_fall + {down_end}u}} {flat}n)
bout{k} iout{k} vss i = v(high{k}) * v(ptat) / {{vdd}} + v(flat{k}) * (1 - v(ptat) / {{vdd}})
"""

# A ramp from 100 to 105 nA over 40 us after ptat rises, and back to 100 nA
# over 50 us after it falls, with no overshoot either way.
TYPICAL = {"before": 100, "high": 105, "flat": 100, "up_at": 40, "up_peak": 105, "up_end": 41,
           "down_at": 50, "down_peak": 100, "down_end": 51}


def stub(outputs):
    text = STUB_HEAD
    for k, values in enumerate(outputs, 1):
        text += STUB_OUTPUT.format(k=k, **{**TYPICAL, **values})
    return text + ".ends snorra\n"


def run_deck(tmp_path, outputs):
    text = DECK.read_text()
    declared = dict(re.findall(r"^\.param (\w+) = (\S+)$", text, re.M))
    assert {name: declared.get(name) for name in DECK_PARAMS} == DECK_PARAMS
    assert ".include spice/snorra.spice" in text
    deck = tmp_path / "mode.sp"
    deck.write_text(text.replace(".include spice/snorra.spice", stub(outputs)))
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    figures = dict(re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout))
    return done.returncode, {name: float(value) for name, value in figures.items()}


def ramp_entry(start, end, length, band=0.01):
    """Time along a linear ramp from start to end over length until it is within band of end."""
    return length * (abs(end - start) - band * end) / abs(end - start)


# KNOWN ANSWERS
def test_typical_outputs(tmp_path):
    code, figures = run_deck(tmp_path, [{}] * 4)
    assert code == 0
    # the fall reaches 101 nA 40 us after ptat falls, the rise 103.95 nA after 31.6 us
    assert figures["switch_time_us"] == pytest.approx(ramp_entry(105, 100, 50), rel=2e-3)
    assert figures["switch_time_us"] == pytest.approx(40, rel=2e-3)
    assert figures["switch_peak"] == pytest.approx(1.0, rel=1e-3)


def test_slow_rise_is_timed_in_ptat_mode(tmp_path):
    slow = {"up_at": 120, "up_end": 121}
    code, figures = run_deck(tmp_path, [slow] * 4)
    assert code == 0
    assert figures["switch_time_us"] == pytest.approx(ramp_entry(100, 105, 120), rel=2e-3)


def test_overshoot_on_the_rise(tmp_path):
    # a peak of 130 nA at 10 us, decaying to 105 nA at 110 us, leaves the
    # band at 106.05 nA after 105.8 us
    overshoot = {"up_at": 10, "up_peak": 130, "up_end": 110}
    code, figures = run_deck(tmp_path, [overshoot] * 4)
    assert code == 0
    assert figures["switch_time_us"] == pytest.approx(10 + 100 * (130 - 106.05) / 25, rel=2e-3)
    assert figures["switch_peak"] == pytest.approx(130 / 105, rel=1e-3)


def test_peak_is_taken_over_the_larger_settled_value(tmp_path):
    # PTAT to flat at ff_hot: the old level is the peak, with no overshoot
    hot = {"before": 111.4, "high": 132, "flat": 111.4, "up_peak": 132, "down_peak": 111.4}
    code, figures = run_deck(tmp_path, [hot] * 4)
    assert code == 0
    assert figures["switch_peak"] == pytest.approx(1.0, rel=1e-3)


def test_overshoot_on_the_fall_over_the_larger_value(tmp_path):
    # back in flat mode the output overshoots to 140 nA, against the larger
    # settled value of 105 nA
    overshoot = {"down_at": 10, "down_peak": 140, "down_end": 60}
    code, figures = run_deck(tmp_path, [overshoot] * 4)
    assert code == 0
    assert figures["switch_peak"] == pytest.approx(140 / 105, rel=1e-3)
    assert figures["switch_time_us"] == pytest.approx(10 + 50 * (140 - 101) / 40, rel=2e-3)


# WORST OF UNEQUAL OUTPUTS, BOTH ORDERS
@pytest.mark.parametrize("order", [0, 3])
def test_worst_time_in_either_order(tmp_path, order):
    outputs = [{}] * 4
    outputs[order] = {"down_at": 150, "down_end": 151}
    outputs[3 - order] = {"down_at": 20, "down_end": 21}
    code, figures = run_deck(tmp_path, outputs)
    assert code == 0
    assert figures["switch_time_us"] == pytest.approx(ramp_entry(105, 100, 150), rel=2e-3)


@pytest.mark.parametrize("order", [0, 3])
def test_worst_peak_in_either_order(tmp_path, order):
    outputs = [{}] * 4
    outputs[order] = {"up_at": 10, "up_peak": 150, "up_end": 60}
    outputs[3 - order] = {"up_at": 10, "up_peak": 120, "up_end": 60}
    code, figures = run_deck(tmp_path, outputs)
    assert code == 0
    assert figures["switch_peak"] == pytest.approx(150 / 105, rel=1e-3)


# UNSETTLED AND DEAD OUTPUTS
def test_slow_settling_is_printed_as_it_is(tmp_path):
    # 221 us fails the row but is still clear of the last 100 us of the window
    code, figures = run_deck(tmp_path, [{}, {"up_at": 280, "up_end": 281}, {}, {}])
    assert code == 0
    assert figures["switch_time_us"] == pytest.approx(ramp_entry(100, 105, 280), rel=2e-3)


def test_output_still_moving_at_the_end_prints_no_figure(tmp_path):
    # a ramp across the whole PTAT window never settles
    code, figures = run_deck(tmp_path, [{}, {}, {"up_at": 399, "up_end": 400}, {}])
    assert code != 0
    assert "switch_time_us" not in figures
    assert "switch_peak" not in figures


def test_output_still_moving_after_the_fall_prints_no_figure(tmp_path):
    code, figures = run_deck(tmp_path, [{"down_at": 395, "down_end": 396}, {}, {}, {}])
    assert code != 0
    assert "switch_time_us" not in figures


def test_dead_output_in_ptat_mode_fails(tmp_path):
    code, figures = run_deck(tmp_path, [{}, {"high": 0, "up_peak": 0}, {}, {}])
    assert code != 0
    assert "switch_time_us" not in figures
    assert "switch_peak" not in figures


def test_dead_output_after_the_fall_fails(tmp_path):
    code, figures = run_deck(tmp_path, [{}, {}, {}, {"flat": 0, "down_peak": 0}])
    assert code != 0
    assert "switch_time_us" not in figures


def test_reversed_output_fails(tmp_path):
    reversed_output = {"before": -100, "high": -105, "flat": -100, "up_peak": -105, "down_peak": -100}
    code, figures = run_deck(tmp_path, [reversed_output, {}, {}, {}])
    assert code != 0
    assert "switch_peak" not in figures
