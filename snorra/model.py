"""Model bench: fits the real-number model to block runs at the corner and compares it with the whole macro."""

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import fits
from .measure import (CODES, TARGET_NA, MeasureError, best_code, code_staircase, command_bench, finite_number, ptat_level,
                      read_measures)

ROOT = Path.cwd()
MODEL = Path("rtl/snorra_model.sv")
TESTBENCH = Path("benches/model_tb.sv")

MASTER_NA = 100.0        # the mirrors' input while e_k and Y are measured
DRAIN_V = 0.9
ADMITTANCE_BAND = (1.0, 1.0e6)     # Hz, ten points a decade
FEEDTHROUGH_BAND = (1.0, 1.0e5)
GRID_VDD = (1.6, 2.0, 0.2)
GRID_TEMP = (0.0, 70.0, 35.0)
FIT_CODE = 15                      # 52 units with th low

# CODE SWEEP (seconds)
# After 40 us of a step the output still reads up to 0.05 % low against a DC sweep.
SWEEP_START = 200e-6
CODE_STEP = 50e-6
SETTLE = 40e-6


# NGSPICE
def simulate(folder, name, text):
    """Run one deck in folder and return its log; a failed run or an ngspice error is an error."""
    (folder / f"{name}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise MeasureError(f"ngspice exited with {done.returncode} on {name}.sp")
    for line in log.splitlines():
        if line.lower().startswith("error") or "fatal error" in line.lower():
            raise MeasureError(f"{name}.sp: {line.strip()}")
    return log


def read_table(path, columns):
    """Rows of a wrdata file as floats, each with the given number of columns."""
    if not path.exists():
        raise MeasureError(f"{path.name} was not written")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != columns:
            raise MeasureError(f"{path.name} line {number} has {len(fields)} fields, not {columns}")
        rows.append([finite_number(f"{path.name} line {number}", field) for field in fields])
    if not rows:
        raise MeasureError(f"{path.name} is empty")
    return np.array(rows)


def read_response(path):
    """Frequency and complex response from a wrdata file of one complex vector."""
    table = read_table(path, 3)
    return table[:, 0], table[:, 1] + 1j * table[:, 2]


def header_lines(header, netlist, title):
    return [title, f'.include "{header}"', f'.include "{netlist}"', ""]


def code_drivers(code, th=0, supply="vdd"):
    """Code pins through 1 kohm, the high ones hung from the supply so that they follow it."""
    lines = [f"rt{bit} {supply if (code >> bit) & 1 else 0} t{bit} 1k" for bit in range(5)]
    lines.append(f"rth {supply if th else 0} th 1k")
    return lines


# BLOCK RUNS
def mirrors_deck(header, netlist):
    start, stop = ADMITTANCE_BAND
    lines = header_lines(header, netlist, "* snorra model: output mirrors alone")
    lines += [
        "xmir 0 imaster iout1 iout2 iout3 iout4 0 out_mirrors",
        f"imaster 0 imaster {MASTER_NA}n",
        *[f"vout{out} iout{out} 0 dc {DRAIN_V} ac 0" for out in range(1, 5)],
        ".control",
        "op",
        "let master_v = v(imaster)",
        'echo "master_v = $&master_v"',
        *[f'let sunk = -i(vout{out})\necho "out{out}_na = $&sunk"' for out in range(1, 5)],
    ]
    for out in range(1, 5):
        lines += [
            f"alter @vout{out}[acmag] = 1",
            f"ac dec 10 {start:g} {stop:g}",
            f"let admittance = -i(vout{out})",
            f"wrdata admittance{out}.txt admittance",
            f"alter @vout{out}[acmag] = 0",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def reference_deck(header, netlist, master_v, ptat=0):
    low, high, step = GRID_VDD
    cold, hot, temp_step = GRID_TEMP
    lines = header_lines(header, netlist, "* snorra model: reference and DAC over supply and temperature")
    lines += [
        f"xcore vdd 0 vbp vbn vbs 0 {'vdd' if ptat else '0'} bias_core",
        "xstart vdd 0 vbp vbn 0 startup",
        "xdac vdd 0 vbs t0 t1 t2 t3 t4 th imaster trim_dac",
        "vsupply vdd 0 {vdd}",
        "* The mirrors' diode voltage at 100 nA stands in for the mirrors.",
        f"vmaster imaster 0 {master_v:.6g}",
        *code_drivers(FIT_CODE),
        ".control",
        f"dc vsupply {low:g} {high:g} {step:g} temp {cold:g} {hot:g} {temp_step:g}",
        "let master = i(vmaster)",
        "wrdata reference.txt master",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


# WHOLE MACRO
def macro_lines(header, netlist, supply="{vdd}", ptat=0):
    lines = header_lines(header, netlist, "* snorra model: whole macro")
    lines += [
        f'.include "{ROOT / "spice/snorra.spice"}"',
        f"vsupply vdd 0 {supply}",
        "xdut vdd 0 iout1 iout2 iout3 iout4 t0 t1 t2 t3 t4 th cmp_en cmp_rst cmp_out pd ptat snorra",
        *[f"vout{out} iout{out} 0 {DRAIN_V}" for out in range(1, 5)],
        "ccmp_out cmp_out 0 2f",
        "ren cmp_en 0 1k",
        "rrst cmp_rst 0 1k",
        "rpd pd 0 1k",
        f"rptat ptat {'vdd' if ptat else '0'} 1k",
    ]
    return lines


def sweep_deck(header, netlist, vdd, ptat=0):
    """Every code in turn, th low, as a transient, because each DC point of the whole macro costs seconds."""
    lines = macro_lines(header, netlist, ptat=ptat)
    lines.append("* CODE SWEEP")
    for bit in range(5):
        levels = code_staircase(bit, vdd, SWEEP_START, CODE_STEP)
        lines += [f"vpin{bit} pin{bit} 0 pwl {levels}", f"rt{bit} pin{bit} t{bit} 1k"]
    lines += ["rth th 0 1k", ".control", f"tran 1u {SWEEP_START + CODES * CODE_STEP:.7g}"]
    for code in range(CODES):
        start = SWEEP_START + code * CODE_STEP
        window = f"from={start + SETTLE:.7g} to={start + CODE_STEP - 1e-6:.7g}"
        lines += [f"meas tran sweep_{code}_{out} avg i(vout{out}) {window}" for out in range(1, 5)]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def feedthrough_deck(header, netlist, code, vdd, ptat=0):
    start, stop = FEEDTHROUGH_BAND
    lines = macro_lines(header, netlist, supply="dc {vdd} ac 1", ptat=ptat)
    lines += [
        *code_drivers(code),
        ".control",
        "* LINE SLOPE",
        f"dc vsupply {vdd - 0.05:.4g} {vdd + 0.05:.4g} 0.05",
        "let sunk = -i(vout1)",
        "let slope = (sunk[2] - sunk[0]) / 0.1",
        'echo "line_slope = $&slope"',
        "* FEEDTHROUGH",
        f"ac dec 10 {start:g} {stop:g}",
        "let feedthrough = -i(vout1)",
        "wrdata feedthrough.txt feedthrough",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


# MODEL IN ICARUS
def model_parameters(unit, errors, admittances, feed, vdd, temp, ptat=0):
    """A `define file for the testbench, from the fits in the mode under test."""
    fitted = {"UNIT_NA": unit["unit_na"], "UNIT_PER_V": unit["per_v"], "UNIT_PER_C": unit["per_c"], "UNIT_PER_C2": unit["per_c2"]}
    # The other mode's unit is zero, so a model that reads the wrong mode's parameters fails the comparison.
    unfitted = dict.fromkeys(fitted, 0.0)
    flat, proportional = (unfitted, fitted) if ptat else (fitted, unfitted)
    values = flat | {f"PTAT_{name}": value for name, value in proportional.items()}
    values |= {
        "F_NA_PER_V": feed["f"] * 1e9,
        "ZF_HZ": feed["zero_hz"],
        "PF_HZ": feed["pole_hz"],
    }
    for out in range(1, 5):
        values[f"ERROR_{out}"] = errors[out - 1]
    # One admittance stands for all four outputs in the model: output 1's, the tester's pad.
    values |= {"G_NS": admittances[0]["g"] * 1e9, "Z_HZ": admittances[0]["zero_hz"], "P_HZ": admittances[0]["pole_hz"]}
    lines = [f"`define MODEL_{name} {value:.9g}" for name, value in values.items()]
    lines += [f"`define CORNER_VDD {vdd:.6g}", f"`define CORNER_TEMP {temp:.6g}", f"`define CORNER_PTAT 1'b{int(ptat)}"]
    return "\n".join(lines) + "\n"


def run_model(folder, parameters):
    """Output currents of the model at every code, th low, from Icarus."""
    (folder / "model_parameters.svh").write_text(parameters)
    image = folder / "model_tb.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-I", str(folder), "-o", str(image),
                            str(ROOT / TESTBENCH), str(ROOT / MODEL)], capture_output=True, text=True)
    if build.returncode != 0:
        raise MeasureError(f"iverilog failed: {build.stdout}{build.stderr}")
    done = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True, text=True)
    (folder / "model_tb.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise MeasureError(f"vvp exited with {done.returncode}")
    names = [f"model_{code}_{out}" for code in range(CODES) for out in range(1, 5)]
    values = read_measures(done.stdout, names)
    return np.array([[values[f"model_{code}_{out}"] for out in range(1, 5)] for code in range(CODES)])


# BENCH
def run(folder, header, netlist, vdd, temp, ptat=0):
    figures = {}

    # MIRRORS ALONE
    log = simulate(folder, "mirrors", mirrors_deck(header, netlist))
    measured = read_measures(log, ["master_v"] + [f"out{out}_na" for out in range(1, 5)])
    errors = [measured[f"out{out}_na"] * 1e9 / MASTER_NA - 1 for out in range(1, 5)]
    admittances = [fits.fit_admittance(*read_response(folder / f"admittance{out}.txt")) for out in range(1, 5)]

    # REFERENCE AND DAC
    simulate(folder, "reference", reference_deck(header, netlist, measured["master_v"], ptat))
    table = read_table(folder / "reference.txt", 2)
    supplies = np.round(np.arange(GRID_VDD[0], GRID_VDD[1] + 1e-9, GRID_VDD[2]), 6)
    temps = np.arange(GRID_TEMP[0], GRID_TEMP[1] + 1e-9, GRID_TEMP[2])
    if table.shape[0] != supplies.size * temps.size:
        raise MeasureError(f"reference.txt has {table.shape[0]} points, not {supplies.size * temps.size}")
    grid_vdd = np.tile(supplies, temps.size)
    grid_temp = np.repeat(temps, supplies.size)
    if np.max(np.abs(table[:, 0] - grid_vdd)) > 1e-6:
        raise MeasureError("reference.txt does not follow the supply sweep")
    unit = fits.fit_unit(grid_vdd, grid_temp, table[:, 1] * 1e9 / (36.5 + FIT_CODE + 0.5))

    # WHOLE MACRO OVER CODE
    log = simulate(folder, "sweep", sweep_deck(header, netlist, vdd, ptat))
    names = [f"sweep_{code}_{out}" for code in range(CODES) for out in range(1, 5)]
    sweep = read_measures(log, names)
    # i() of a source is negative for the current that it delivers, and each output sinks from its source.
    transistors = np.array([[-sweep[f"sweep_{code}_{out}"] * 1e9 for out in range(1, 5)] for code in range(CODES)])
    code = best_code(transistors[:, 0], TARGET_NA)

    # SUPPLY FEEDTHROUGH AT THE TRIMMED CODE
    log = simulate(folder, "feedthrough", feedthrough_deck(header, netlist, code, vdd, ptat))
    slope = read_measures(log, ["line_slope"])["line_slope"]
    feed = fits.fit_feedthrough(*read_response(folder / "feedthrough.txt"))

    # MODEL AGAINST TRANSISTORS
    model = run_model(folder, model_parameters(unit, errors, admittances, feed, vdd, temp, ptat))
    figures["err_pct"] = fits.worst_relative_pct(model, transistors)
    figures["err_trim_pct"] = fits.worst_relative_pct(model[code], transistors[code])
    figures["code"] = code
    figures["iout1_na"] = transistors[code, 0]
    figures["unit_na"] = float(fits.unit_current(unit, vdd, temp))
    figures["unit_fit_pct"] = unit["error_pct"]
    for out, fit in enumerate(admittances, 1):
        figures[f"g{out}_ns"] = fit["g"] * 1e9
        figures[f"z{out}_hz"] = fit["zero_hz"]
        figures[f"p{out}_hz"] = fit["pole_hz"]
        figures[f"y{out}_fit_pct"] = fit["error_pct"]
        figures[f"e{out}_pct"] = errors[out - 1] * 100
    figures["f_na_per_v"] = feed["f"] * 1e9
    figures["zf_hz"] = feed["zero_hz"]
    figures["pf_hz"] = feed["pole_hz"]
    figures["f_fit_pct"] = feed["error_pct"]
    figures["line_slope_na_per_v"] = slope * 1e9
    figures["f_over_slope"] = feed["f"] / slope
    return figures


def measure(environment):
    folder = Path(environment["SIGNOFF_DIR"])
    header, netlist = environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"]
    vdd = float(environment["SIGNOFF_VDD"])
    temp = float(environment["SIGNOFF_TEMP"])
    ptat = ptat_level(environment)
    for tool in ("ngspice", "iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise MeasureError(f"{tool} is not on PATH")
    return run(folder, header, netlist, vdd, temp, ptat)


def main():
    return command_bench("model", measure)


if __name__ == "__main__":
    sys.exit(main())
