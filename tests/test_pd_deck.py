import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "pd.sp"

# Behavioural sources stand in for the macro, so every answer is known. Each
# output follows its own waveform while pd is low and carries its own off
# current while pd is high, and the supply does the same, so a pd driven the
# wrong way or at the wrong time reads as a run current. The ptat pin adds 1 nA
# to the supply's off current for each volt on it.
STUB_HEAD = """\
.param vdd=1.8
.subckt snorra vdd vss iout1 iout2 iout3 iout4 t0 t1 t2 t3 t4 th cmp_en cmp_rst cmp_out pd ptat
bsupply vdd vss i = 400n * (1 - v(pd) / {vdd}) + ({idd_off}n + 1n * v(ptat)) * v(pd) / {vdd}
"""

STUB_OUTPUT = """\
vwave{k} wave{k} vss pwl(0 0 {{ramp}} 0 {{ramp + 50u}} {before}n {{pd_fall}} {before}n \
{{pd_fall + 20n}} 0 {{pd_fall + {rise}u}} {peak}n {{pd_fall + {settle}u}} {final}n)
bout{k} iout{k} vss i = v(wave{k}) * (1 - v(pd) / {{vdd}}) + {off}n * v(pd) / {{vdd}}
"""

# before and final in nA, rise and settle in us after pd falls, peak in nA
TYPICAL = {"before": 100, "off": 0.01, "rise": 50, "peak": 130, "settle": 150, "final": 100}


def stub(outputs, idd_off=2.5):
    text = STUB_HEAD.replace("{idd_off}", f"{idd_off:g}")
    for k, values in enumerate(outputs, 1):
        text += STUB_OUTPUT.format(k=k, **{**TYPICAL, **values})
    return text + ".ends snorra\n"


def run_deck(tmp_path, outputs, idd_off=2.5, params=""):
    """Figures printed by the deck around the stub. params go last, where
    signoff puts the values of --at."""
    text = DECK.read_text()
    assert ".include spice/snorra.spice" in text
    text = text.replace(".include spice/snorra.spice", stub(outputs, idd_off))
    deck = tmp_path / "pd.sp"
    deck.write_text(re.sub(r"^\.end\s*$", params + "\n.end\n", text, flags=re.M))
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    figures = dict(re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout))
    return done.returncode, {name: float(value) for name, value in figures.items()}


def overshoot_exit(values):
    """Time after pd falls when a linear decay from the peak passes 105 % of before."""
    merged = {**TYPICAL, **values}
    band = 1.05 * merged["before"]
    share = (merged["peak"] - band) / (merged["peak"] - merged["final"])
    return merged["rise"] + share * (merged["settle"] - merged["rise"])


# KNOWN ANSWERS
def test_typical_outputs(tmp_path):
    code, figures = run_deck(tmp_path, [{}, {}, {}, {}])
    assert code == 0
    assert figures["pd_idd_na"] == pytest.approx(2.5, rel=1e-3)
    assert figures["pd_iout_na"] == pytest.approx(0.01, rel=1e-3)
    # a decay from 130 to 100 nA over 100 us leaves the band 83.3 us after the peak
    assert figures["wake_time_us"] == pytest.approx(overshoot_exit({}), rel=1e-3)
    assert figures["wake_time_us"] == pytest.approx(133.33, rel=1e-3)
    assert figures["wake_peak"] == pytest.approx(1.3, rel=1e-3)
    assert figures["wake_repeat_pct"] == pytest.approx(0, abs=1e-3)


def test_rise_without_overshoot_is_timed_at_95_percent(tmp_path):
    # a ramp from 0 to 100 nA over 80 us crosses 95 nA at 76 us
    plain = {"rise": 80, "peak": 100, "settle": 150, "final": 100}
    code, figures = run_deck(tmp_path, [plain] * 4)
    assert code == 0
    assert figures["wake_time_us"] == pytest.approx(76, rel=1e-3)
    assert figures["wake_peak"] == pytest.approx(1.0, rel=1e-3)


def test_repeat_is_in_percent_of_the_value_before(tmp_path):
    code, figures = run_deck(tmp_path, [{}, {"final": 102}, {}, {}])
    assert code == 0
    assert figures["wake_repeat_pct"] == pytest.approx(2.0, rel=1e-3)
    # the peak is taken over the final value of the same output
    assert figures["wake_peak"] == pytest.approx(1.3, rel=1e-3)


# WORST OF UNEQUAL OUTPUTS, BOTH ORDERS
@pytest.mark.parametrize("order", [0, 3])
def test_worst_wake_time_in_either_order(tmp_path, order):
    outputs = [{}, {}, {}, {}]
    outputs[order] = {"settle": 250}
    outputs[3 - order] = {"settle": 100}
    assert run_deck(tmp_path, outputs)[1]["wake_time_us"] == pytest.approx(overshoot_exit({"settle": 250}), rel=1e-3)


@pytest.mark.parametrize("order", [0, 3])
def test_worst_peak_in_either_order(tmp_path, order):
    outputs = [{}, {}, {}, {}]
    outputs[order] = {"peak": 170}
    outputs[3 - order] = {"peak": 110}
    assert run_deck(tmp_path, outputs)[1]["wake_peak"] == pytest.approx(1.7, rel=1e-3)


@pytest.mark.parametrize("order", [0, 3])
def test_worst_repeat_in_either_order(tmp_path, order):
    outputs = [{}, {}, {}, {}]
    outputs[order] = {"final": 98}
    outputs[3 - order] = {"final": 101}
    assert run_deck(tmp_path, outputs)[1]["wake_repeat_pct"] == pytest.approx(2.0, rel=1e-3)


@pytest.mark.parametrize("order", [0, 3])
def test_worst_off_current_in_either_order(tmp_path, order):
    outputs = [{}, {}, {}, {}]
    outputs[order] = {"off": 0.07}
    outputs[3 - order] = {"off": 0.03}
    assert run_deck(tmp_path, outputs)[1]["pd_iout_na"] == pytest.approx(0.07, rel=1e-3)


# OUTPUT MODE
def test_ptat_at_one_holds_the_pin_at_the_supply(tmp_path):
    code, figures = run_deck(tmp_path, [{}, {}, {}, {}], params=".param ptat=1")
    assert code == 0
    assert figures["pd_idd_na"] == pytest.approx(2.5 + 1.8, rel=1e-3)
    assert figures["wake_time_us"] == pytest.approx(133.33, rel=1e-3)


# FAILED WAKE-UP AND DEAD OUTPUTS
def test_output_that_stays_low_counts_the_whole_window(tmp_path):
    # 80 nA is outside the band, so the output never settles and the figure
    # is the whole 400 us after pd falls
    code, figures = run_deck(tmp_path, [{}, {"peak": 80, "final": 80}, {}, {}])
    assert code == 0
    assert figures["wake_time_us"] == pytest.approx(400, rel=1e-3)


def test_dead_output_before_pd_fails(tmp_path):
    code, figures = run_deck(tmp_path, [{}, {}, {"before": 0}, {}])
    assert code != 0
    assert "wake_time_us" not in figures


def test_output_dead_after_wake_up_fails(tmp_path):
    code, figures = run_deck(tmp_path, [{"peak": 0, "final": 0}, {}, {}, {}])
    assert code != 0
    assert "wake_repeat_pct" not in figures
