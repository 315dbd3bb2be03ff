"""Trim bench: the search as a transient, then every code through the fuse pins, in one ngspice run."""

import re
import shutil
import subprocess
import sys
from pathlib import Path

from .measure import (CODES, MeasureError, code_from_levels, code_staircase, command_bench, finite_number, ptat_level,
                      read_measures, trim_figures)

ROOT = Path.cwd()
VVP = Path("build/rtl/trim_cosim.vvp")

# TIMELINE (seconds)
CLOCK_PERIOD = 100e-6
CLOCK_DELAY = 50e-6
RESET_RELEASE = 20e-6
START_RISE = 200e-6
SAMPLE_CODE = 1.35e-3
START_FALL = 1.4e-3
SWEEP_START = 1.5e-3
CODE_STEP = 40e-6
SETTLE = 30e-6
STOP = SWEEP_START + CODES * CODE_STEP

PINS = ["t0", "t1", "t2", "t3", "t4", "th", "cmp_en", "cmp_rst"]


def pd_source(vdd, pulse):
    """The tester's pd: held low, or high between the two times of pulse (seconds)."""
    if pulse is None:
        return "vpd pd_tester 0 0"
    rise, fall = pulse
    return f"vpd pd_tester 0 pwl 0 0 {rise:.7g} 0 {rise + 1e-6:.7g} {vdd} {fall:.7g} {vdd} {fall + 1e-6:.7g} 0"


def pd_pulse(environment):
    """The pd pulse asked for with --at pd_rise_us=... --at pd_fall_us=..., or None."""
    names = ("SIGNOFF_PD_RISE_US", "SIGNOFF_PD_FALL_US")
    given = [name for name in names if name in environment]
    if not given:
        return None
    if len(given) != 2:
        raise MeasureError("a pd pulse needs both pd_rise_us and pd_fall_us")
    rise, fall = (finite_number(name, environment[name]) * 1e-6 for name in names)
    if not 0 < rise < fall < SAMPLE_CODE:
        raise MeasureError(f"the pd pulse must rise after 0 and fall after it rises and before {SAMPLE_CODE * 1e6:g} us")
    return rise, fall


def top_include(netlist):
    """The top's schematic, unless the netlist holds the drawn macro."""
    if re.search(r"^\.subckt\s+snorra\s", Path(netlist).read_text(), re.M | re.I):
        return "* the drawn macro comes with the netlist"
    return f'.include "{ROOT / "spice/snorra.spice"}"'


def deck(header, netlist, vdd, tester_na, pulse=None, ptat=0):
    lines = [
        "* snorra trim search and code sweep",
        f'.include "{header}"',
        f'.include "{netlist}"',
        top_include(netlist),
        "",
        "* SUPPLY AND DUT",
        f"vsupply vdd 0 {vdd}",
        "xdut vdd 0 iout1 iout2 iout3 iout4 t0 t1 t2 t3 t4 th cmp_en cmp_rst cmp_out pd ptat snorra",
        "* The procedure holds ptat at the level that the product ties it to, through trim.",
        f"vptat ptat_level 0 {ptat * vdd:g}",
        "rptat ptat_level ptat 1k",
        "vout2 iout2 0 0.9",
        "vout3 iout3 0 0.9",
        "vout4 iout4 0 0.9",
        "",
        "* TESTER",
        "* It forces its current into the pad until start falls, then holds the pad at 0.9 V and measures.",
        "* Its pd reaches the macro and the logic through one kit buffer. The procedure holds it low through trim.",
        pd_source(vdd, pulse),
        "xbuffer_pd pd_tester 0 0 vdd vdd pd sky130_fd_sc_hd__buf_2",
        "cpad iout1 0 2p",
        f"vforce_on force_on 0 pwl 0 {vdd} {START_FALL:.7g} {vdd} {START_FALL + 1e-6:.7g} 0",
        f"vmeasure_on measure_on 0 pwl 0 0 {START_FALL:.7g} 0 {START_FALL + 1e-6:.7g} {vdd}",
        f"btester 0 iout1 i = {tester_na * 1e-9:.6g} * v(force_on) / {vdd} * tanh((1.6 - v(iout1)) / 0.05)",
        "vmeasure pad_force 0 0.9",
        "smeasure iout1 pad_force measure_on 0 tester_switch",
        f".model tester_switch sw vt={0.5 * vdd:.4g} vh=0.1 ron=10 roff=1e13",
        "",
        "* CONTROL INPUTS",
        f"vclock clock 0 pulse 0 {vdd} {CLOCK_DELAY:.7g} 1u 1u {CLOCK_PERIOD / 2 - 1e-6:.7g} {CLOCK_PERIOD:.7g}",
        f"vreset reset_n 0 pwl 0 0 {RESET_RELEASE:.7g} 0 {RESET_RELEASE + 1e-6:.7g} {vdd}",
        f"vstart start 0 pwl 0 0 {START_RISE:.7g} 0 {START_RISE + 1e-6:.7g} {vdd} {START_FALL:.7g} {vdd} {START_FALL + 1e-6:.7g} 0",
        *[f"vfuse{bit} fuse{bit} 0 pwl {code_staircase(bit, vdd, SWEEP_START, CODE_STEP)}" for bit in range(5)],
        "",
        "* TRIM LOGIC",
        "* The RTL runs in Icarus and reaches the macro through kit buffers in both directions.",
        "xbuffer_cmp cmp_out 0 0 vdd vdd cmp_logic sky130_fd_sc_hd__buf_2",
        "aadc [clock reset_n start cmp_logic pd fuse0 fuse1 fuse2 fuse3 fuse4] "
        "[d_clock d_reset_n d_start d_cmp d_pd d_fuse0 d_fuse1 d_fuse2 d_fuse3 d_fuse4] to_logic",
        "* d_cosim lists a vector's bits from the top down, so din[9] comes first and dout[9] first.",
        "* One threshold, because a band between two lets Icarus see a slow clock edge rise twice.",
        f".model to_logic adc_bridge in_low={0.5 * vdd:.4g} in_high={0.5 * vdd:.4g} rise_delay=10n fall_delay=10n",
        "alogic [d_fuse4 d_fuse3 d_fuse2 d_fuse1 d_fuse0 d_pd d_cmp d_start d_reset_n d_clock] "
        "[d_fail d_done d_cmp_rst d_cmp_en d_th d_t4 d_t3 d_t2 d_t1 d_t0] trim_logic",
        '.model trim_logic d_cosim simulation="ivlng" sim_args=["trim_cosim.vvp"]',
        "adac [d_t0 d_t1 d_t2 d_t3 d_t4 d_th d_cmp_en d_cmp_rst d_done d_fail] "
        "[l_t0 l_t1 l_t2 l_t3 l_t4 l_th l_cmp_en l_cmp_rst done fail] from_logic",
        f".model from_logic dac_bridge out_low=0 out_high={vdd} t_rise=2n t_fall=2n",
        *[f"xbuffer_{pin} l_{pin} 0 0 vdd vdd {pin} sky130_fd_sc_hd__buf_2" for pin in PINS],
        "rdone done 0 1meg",
        "rfail fail 0 1meg",
        "",
        "* SOLVER",
        "* KLU runs this transient about a quarter faster than Sparse, with the same measures to 1e-6.",
        ".options klu",
        "",
        "* MEASURES",
        ".control",
        f"tran 1u {STOP:.7g}",
        *[f"meas tran code_t{bit} find v(t{bit}) at={SAMPLE_CODE:.7g}" for bit in range(5)],
        f"meas tran level_done find v(done) at={SAMPLE_CODE:.7g}",
        f"meas tran level_fail find v(fail) at={SAMPLE_CODE:.7g}",
    ]
    for code in range(CODES):
        start = SWEEP_START + code * CODE_STEP
        window = f"from={start + SETTLE:.7g} to={start + CODE_STEP - 1e-6:.7g}"
        lines.append(f"meas tran sweep_{code}_1 avg i(vmeasure) {window}")
        lines += [f"meas tran sweep_{code}_{out} avg i(vout{out}) {window}" for out in (2, 3, 4)]
        lines += [f"meas tran pin_{code}_{bit} find v(t{bit}) at={start + SETTLE:.7g}" for bit in range(5)]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def run(folder, header, netlist, vdd, tester_na, pulse=None, ptat=0):
    """Run the bench in folder and return its figures."""
    if not VVP.exists():
        raise MeasureError(f"{VVP} is missing: run make first")
    shutil.copy(VVP, folder / "trim_cosim.vvp")
    (folder / "trim.sp").write_text(deck(header, netlist, vdd, tester_na, pulse, ptat))
    done = subprocess.run(["ngspice", "-b", "trim.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "trim.log").write_text(log)
    if done.returncode != 0:
        raise MeasureError(f"ngspice exited with {done.returncode}; see {folder / 'trim.log'}")
    names = [f"code_t{bit}" for bit in range(5)] + ["level_done", "level_fail"]
    names += [f"sweep_{code}_{out}" for code in range(CODES) for out in range(1, 5)]
    names += [f"pin_{code}_{bit}" for code in range(CODES) for bit in range(5)]
    values = read_measures(log, names)
    if values["level_done"] < 0.7 * vdd:
        raise MeasureError("done never rose before start fell")
    searched = code_from_levels([values[f"code_t{bit}"] for bit in range(5)], vdd)
    # i() of a source is negative for the current that it delivers, and each output sinks from its source.
    sweep = [[-values[f"sweep_{code}_{out}"] * 1e9 for out in range(1, 5)] for code in range(CODES)]
    figures = trim_figures(sweep, searched)
    # The sweep must measure the fuse code on the pins, not a code still held by the search.
    pins = [code_from_levels([values[f"pin_{code}_{bit}"] for bit in range(5)], vdd) for code in range(CODES)]
    figures["fuse_errors"] = sum(pin != code for code, pin in enumerate(pins))
    figures |= {"code": searched, "fail": int(values["level_fail"] > 0.5 * vdd)}
    figures |= {f"iout{out + 1}_na": sweep[searched][out] for out in range(4)}
    return figures


def measure(environment):
    folder = Path(environment["SIGNOFF_DIR"])
    header, netlist = environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"]
    vdd = float(environment["SIGNOFF_VDD"])
    tester_na = float(environment.get("SIGNOFF_ITEST_NA", "100"))
    return run(folder, header, netlist, vdd, tester_na, pd_pulse(environment), ptat_level(environment))


def main():
    return command_bench("trim", measure)


if __name__ == "__main__":
    sys.exit(main())
