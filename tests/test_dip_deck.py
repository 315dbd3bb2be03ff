import re
import subprocess
from pathlib import Path

import pytest

DECK = Path(__file__).resolve().parent.parent / "benches" / "dip.sp"

# TIMELINE OF THE DECK, IN US
TIMES = {"ramp": 10, "settle": 400, "fall": 10, "hold": 1000, "rise": 10, "window": 500}
DECK_PARAMS = {"ramp": "10u", "settle": "400u", "fall": "10u", "hold": "1m", "rise": "10u", "window": "500u"}
SETTLED_NA = 100

# The stub's outputs sink piecewise-linear currents, and its core diode is a
# level-1 pfet on an ideal current, so every figure has a known answer.
STUB = """\
.param vdd=1.8
.model pstub pmos level=1 vto=-0.4 kp=100u
.subckt sky130_fd_pr__pfet_01v8 d g s b
msky130_fd_pr__pfet_01v8 d g s b pstub w=10u l=1u
.ends sky130_fd_pr__pfet_01v8
.subckt stub_core vss
vrail rail vss 1.8
xmp2a diode diode rail rail sky130_fd_pr__pfet_01v8
icore diode vss pwl({core})
.ends stub_core
.subckt snorra vdd vss iout1 iout2 iout3 iout4 t0 t1 t2 t3 t4 th cmp_en cmp_rst cmp_out pd ptat
xcore vss stub_core
{outputs}
rcmp cmp_out vss 1meg
.ends snorra
"""


def dip_times(dip, hold=TIMES["hold"]):
    """Start of the fall, end of the hold and return of dip number dip, in us."""
    period = TIMES["fall"] + hold + TIMES["rise"] + TIMES["window"]
    start = TIMES["ramp"] + TIMES["settle"] + dip * period
    hold_end = start + TIMES["fall"] + hold
    return start, hold_end, hold_end + TIMES["rise"]


def output_points(recoveries, hold=TIMES["hold"]):
    """PWL points in us and nA of one output that is dead through each hold and
    comes back at the given times after each return. A recovery given as
    (delay, level, length) first steps to level times the settled current and
    drops to it after length; None never comes back."""
    points = [(0, 0), (20, SETTLED_NA)]
    for dip, recovery in enumerate(recoveries):
        start, hold_end, back = dip_times(dip, hold)
        if recovery == 0:
            continue
        points += [(start, SETTLED_NA), (start + 1, 0)]
        if recovery is None:
            points.append((back + TIMES["window"], 0))
            continue
        delay, level, length = recovery if isinstance(recovery, tuple) else (recovery, 1, 0)
        points += [(back + delay, 0), (back + delay + 1, level * SETTLED_NA)]
        if length:
            points += [(back + delay + length, level * SETTLED_NA), (back + delay + length + 1, SETTLED_NA)]
    return " ".join(f"{time}u {current}n" for time, current in points)


def core_points(hold_currents, hold=TIMES["hold"]):
    """PWL points of the core's current, given in nA at the end of each hold."""
    points = [(0, 100)]
    for dip, current in enumerate(hold_currents):
        start, hold_end, back = dip_times(dip, hold)
        points += [(start, 100), (start + 5, current), (back, current), (back + 5, 100)]
    return " ".join(f"{time}u {current}n" for time, current in points)


def run_deck(tmp_path, outputs, core, params=""):
    """Figures printed by the deck around the stub, and its error lines. params
    go last, where signoff puts the values of --at."""
    text = DECK.read_text()
    declared = dict(re.findall(r"^\.param (\w+) = (\S+)$", text, re.M))
    assert {name: declared.get(name) for name in DECK_PARAMS} == DECK_PARAMS
    sources = "\n".join(
        f"i{k} iout{k} vss pwl({points})" for k, points in enumerate(outputs, 1) if points is not None
    )
    stub = STUB.format(core=core, outputs=sources)
    deck = tmp_path / "dip.sp"
    text = text.replace(".include spice/snorra.spice", stub)
    deck.write_text(re.sub(r"^\.end\s*$", params + "\n.end\n", text, flags=re.M))
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    output = done.stdout + done.stderr
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", output)}
    errors = [line for line in output.splitlines() if "Error" in line]
    return figures, errors


def four_dips(tmp_path, per_output, core=(1, 2, 3, 4)):
    return run_deck(tmp_path, [output_points(recoveries) for recoveries in per_output], core_points(core))


# KNOWN ANSWERS
def test_known_recoveries(tmp_path):
    figures, errors = four_dips(tmp_path, [[40, 250, 120, 0]] * 4)
    assert not errors
    assert figures["recovery_0v0_us"] == pytest.approx(41, abs=1.5)
    assert figures["recovery_0v3_us"] == pytest.approx(251, abs=1.5)
    assert figures["recovery_0v6_us"] == pytest.approx(121, abs=1.5)
    assert figures["recovery_1v2_us"] == 0
    assert figures["dip_recovery_us"] == pytest.approx(251, abs=1.5)
    assert figures["dip_peak"] == pytest.approx(1, abs=0.01)


def test_core_current_at_the_end_of_each_hold(tmp_path):
    figures, errors = four_dips(tmp_path, [[40, 40, 40, 0]] * 4, core=(0.5, 7, 30, 80))
    assert not errors
    assert figures["core_0v0_na"] == pytest.approx(0.5, rel=0.01)
    assert figures["core_0v3_na"] == pytest.approx(7, rel=0.01)
    assert figures["core_0v6_na"] == pytest.approx(30, rel=0.01)
    assert figures["core_1v2_na"] == pytest.approx(80, rel=0.01)


def test_overshoot_keeps_the_output_outside_the_band(tmp_path):
    figures, errors = four_dips(tmp_path, [[(30, 1.3, 70), 30, 30, 0]] + [[30, 30, 30, 0]] * 3)
    assert not errors
    assert figures["recovery_0v0_us"] == pytest.approx(101, abs=1.5)
    assert figures["dip_peak"] == pytest.approx(1.3, rel=0.01)


def test_output_that_never_comes_back_gives_the_window(tmp_path):
    figures, errors = four_dips(tmp_path, [[40, None, 40, 0]] + [[40, 40, 40, 0]] * 3)
    assert not errors
    assert figures["recovery_0v3_us"] == pytest.approx(500, abs=1)
    assert figures["dip_recovery_us"] == pytest.approx(500, abs=1)


# WORST OF SEVERAL, IN EITHER ORDER
@pytest.mark.parametrize("slow, fast", [(0, 2), (2, 0)])
def test_slowest_output_in_either_order(tmp_path, slow, fast):
    per_output = [[40, 40, 40, 0] for _ in range(4)]
    per_output[slow] = [40, 90, 40, 0]
    per_output[fast] = [40, 20, 40, 0]
    figures, _ = four_dips(tmp_path, per_output)
    assert figures["recovery_0v3_us"] == pytest.approx(91, abs=1.5)


@pytest.mark.parametrize("order", [[250, 60], [60, 250]])
def test_slowest_dip_in_either_order(tmp_path, order):
    figures, _ = four_dips(tmp_path, [[order[0], 40, order[1], 0]] * 4)
    assert figures["dip_recovery_us"] == pytest.approx(251, abs=1.5)


@pytest.mark.parametrize("first, second", [(1.6, 1.3), (1.3, 1.6)])
def test_highest_peak_in_either_order(tmp_path, first, second):
    per_output = [[40, 40, 40, 0] for _ in range(4)]
    per_output[1] = [40, (40, first, 20), 40, 0]
    per_output[3] = [40, 40, (40, second, 20), 0]
    figures, _ = four_dips(tmp_path, per_output)
    assert figures["dip_peak"] == pytest.approx(1.6, rel=0.01)


# ONE DIP
def test_one_dip_of_set_depth_and_hold(tmp_path):
    outputs = [output_points([70], hold=100)] * 4
    params = ".param dips=1\n.param depth=0.9\n.param hold=100u"
    figures, errors = run_deck(tmp_path, outputs, core_points([12], hold=100), params)
    assert not errors
    assert figures["dip_recovery_us"] == pytest.approx(71, abs=1.5)
    assert figures["core_hold_na"] == pytest.approx(12, rel=0.01)
    assert "recovery_0v3_us" not in figures


# MISSING INPUT
def test_missing_output_prints_no_figure(tmp_path):
    outputs = [output_points([40, 40, 40, 0])] * 3 + [None]
    figures, errors = run_deck(tmp_path, outputs, core_points([1, 2, 3, 4]))
    assert "dip_recovery_us" not in figures
    assert "dip_peak" not in figures
    assert errors


def test_reversed_output_prints_no_figure(tmp_path):
    outputs = [output_points([40, 40, 40, 0])] * 4
    figures, errors = run_deck(tmp_path, outputs, core_points([1, 2, 3, 4]))
    assert "dip_recovery_us" in figures
    reversed_outputs = [points.replace(" 100n", " -100n") for points in outputs]
    figures, errors = run_deck(tmp_path, reversed_outputs, core_points([1, 2, 3, 4]))
    assert "dip_recovery_us" not in figures
    assert errors
