import re
import shutil
import subprocess
from pathlib import Path

import pytest

from snorra import trim
from snorra.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent


def bracket(line, index):
    return re.findall(r"\[([^\]]*)\]", line)[index].split()


def deck_line(text, start):
    lines = [line for line in text.splitlines() if line.startswith(start)]
    assert len(lines) == 1, start
    return lines[0]


@pytest.fixture
def blocks(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt bias_core vdd vss vbp vbn vbs pd\n.ends bias_core\n")
    return path


# TOP NETLIST
def test_schematic_top_is_included(blocks):
    assert str(ROOT / "spice" / "snorra.spice") in trim.deck("header.lib", blocks, 1.8, 100.0)


def test_drawn_macro_brings_its_own_top(tmp_path):
    macro = tmp_path / "macro.spice"
    macro.write_text("* snorra, extracted\n.subckt snorra vdd vss iout1\n.ends snorra\n")
    assert "snorra.spice" not in trim.deck("header.lib", macro, 1.8, 100.0)


# PD IN THE DECK
def test_pd_held_low_through_one_buffer(blocks):
    text = trim.deck("header.lib", blocks, 1.8, 100.0)
    assert deck_line(text, "vpd ") == "vpd pd_tester 0 0"
    assert deck_line(text, "xbuffer_pd ").split()[1] == "pd_tester"
    assert deck_line(text, "xbuffer_pd ").split()[6] == "pd"
    assert not any(line.startswith("rpd ") for line in text.splitlines())
    assert " pd " in f" {deck_line(text, 'xdut ')} "


def test_pd_is_bit_4_of_the_logic_input(blocks):
    text = trim.deck("header.lib", blocks, 1.8, 100.0)
    analog, digital = bracket(deck_line(text, "aadc "), 0), bracket(deck_line(text, "aadc "), 1)
    assert digital[analog.index("pd")] == "d_pd"
    # The vector is listed from din[9] down.
    inputs = bracket(deck_line(text, "alogic "), 0)
    assert len(inputs) == 10
    assert inputs[9 - 4] == "d_pd"
    assert inputs[9 - 0] == "d_clock"


def test_pd_pulse_in_the_deck(blocks):
    text = trim.deck("header.lib", blocks, 1.8, 100.0, (655e-6, 945e-6))
    levels = deck_line(text, "vpd ").split()[4:]
    times, volts = [float(value) for value in levels[0::2]], [float(value) for value in levels[1::2]]
    assert times == sorted(times)
    assert volts == [0, 0, 1.8, 1.8, 0]
    assert times[1] == pytest.approx(655e-6)
    assert times[3] == pytest.approx(945e-6)


# PULSE OPTION
def test_no_pulse_by_default():
    assert trim.pd_pulse({"SIGNOFF_VDD": "1.8"}) is None


def test_pulse_read_in_microseconds():
    rise, fall = trim.pd_pulse({"SIGNOFF_PD_RISE_US": "655", "SIGNOFF_PD_FALL_US": "945.0"})
    assert rise == pytest.approx(655e-6)
    assert fall == pytest.approx(945e-6)


@pytest.mark.parametrize("environment", [
    {"SIGNOFF_PD_RISE_US": "655"},
    {"SIGNOFF_PD_FALL_US": "945"},
    {"SIGNOFF_PD_RISE_US": "945", "SIGNOFF_PD_FALL_US": "655"},
    {"SIGNOFF_PD_RISE_US": "655", "SIGNOFF_PD_FALL_US": "655"},
    {"SIGNOFF_PD_RISE_US": "x", "SIGNOFF_PD_FALL_US": "945"},
    {"SIGNOFF_PD_RISE_US": "655", "SIGNOFF_PD_FALL_US": "nan"},
    {"SIGNOFF_PD_RISE_US": "-5", "SIGNOFF_PD_FALL_US": "945"},
    {"SIGNOFF_PD_RISE_US": "655", "SIGNOFF_PD_FALL_US": "5000"},
])
def test_bad_pulse_fails(environment):
    with pytest.raises(MeasureError):
        trim.pd_pulse(environment)


# CO-SIMULATION WRAPPER
TESTBENCH = """
`timescale 1ns / 1ps
module cosim_tb;
  logic [9:0] din = 10'b00000000x0;
  logic [9:0] dout;
  trim_cosim dut (.din, .dout);
  task automatic edge_clock();
    #500 din[0] = 1'b1;
    #500 din[0] = 1'b0;
  endtask
  initial begin
    din[9:5] = 5'b10110;
    #50 din[1] = 1'b0;
    #100 din[1] = 1'b1;
    #100 $display("idle_code = %0d", dout[4:0]);
    din[4] = PD;
    din[2] = 1'b1;
    repeat (2) edge_clock();
    #10 $display("done = %0d", dout[8]);
    $display("fail = %0d", dout[9]);
    $finish;
  end
endmodule
"""


@pytest.mark.parametrize("pd, done", [(1, 1), (0, 0)])
def test_cosim_pd_on_bit_4(tmp_path, pd, done):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    source = tmp_path / "cosim_tb.sv"
    source.write_text(TESTBENCH.replace("PD;", f"1'b{pd};"))
    image = tmp_path / "cosim_tb.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(source),
                            str(ROOT / "rtl/trim_cosim.sv"), str(ROOT / "rtl/trim_search.sv")],
                           capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    values = trim.read_measures(run.stdout, ["idle_code", "done", "fail"])
    assert values["idle_code"] == 0b10110
    # pd high as start is seen ends the search after the reset-only step, two edges in.
    assert values["done"] == done
    assert values["fail"] == done
