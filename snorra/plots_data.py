import json
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from .measure import CODES, MeasureError, best_code, command_bench

ROOT = Path.cwd()
DRAIN = 0.9
RAMP = 10e-6
SETTLE = 400e-6
CODE_STEP = 80e-6
CODE_SETTLE = 60e-6
NOISE_CORNERS = ["tt"]
STARTUP_CORNERS = ["tt"]
OUTPUTS = ["out1", "out2", "out3", "out4"]
KELVIN = 273.15

# CURVES
# Each entry is a data file that ngspice writes with wrdata, and the columns
# after its scale. The plotting script reads the same table.
TABLES = {
    "codes_tran": OUTPUTS,
    "codes": OUTPUTS,
    "temperature": OUTPUTS,
    "supply": OUTPUTS,
    "drain": OUTPUTS,
    "noise": ["onoise_spectrum"],
    "startup": ["supply"] + OUTPUTS,
    "codes_ptat_tran": OUTPUTS,
    "codes_ptat": OUTPUTS,
    "temperature_ptat": OUTPUTS,
    "temperature_ptat_flat_code": OUTPUTS,
}

_VIEW = re.compile(r"^\*\s+([A-Za-z_]\w*)(, extracted by Magic)?\s*$")


# READING
def read_table(path, names):
    """Scale and named columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path} holds fewer than two points")

    header = [name.lower() for name in lines[0]]
    if missing := [name for name in names if name not in header[1:]]:
        raise MeasureError(f"{path} has no column {', '.join(missing)}")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise MeasureError(f"{path} line {number} has {len(fields)} fields, not {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path} line {number} is not numbers: {' '.join(fields)}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds an infinity or NaN")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path} has a scale that does not rise")
    return {"scale": data[:, 0]} | {name: data[:, header.index(name)] for name in names}


def netlist_views(text, cells):
    """'extracted' or 'schematic' for each cell, from the comment line that opens it in signoff's netlist."""
    views = {}
    for line in text.splitlines():
        match = _VIEW.match(line)
        if match and match.group(1) in cells:
            views[match.group(1)] = "extracted" if match.group(2) else "schematic"
    if missing := [cell for cell in cells if cell not in views]:
        raise MeasureError(f"the netlist does not name {', '.join(missing)}")
    return views


# FIGURES
def code_means(transient, step=CODE_STEP, settle=CODE_SETTLE):
    """Each output's mean over the settled part of every code's step, as a table with codes for its scale."""
    time = transient["scale"]
    if time[-1] < CODES * step - 2e-6:
        raise MeasureError(f"the transient ends at {time[-1] * 1e6:.1f} us, before the last code has settled")
    table = {"scale": np.arange(CODES, dtype=float)}
    for name in OUTPUTS:
        means = []
        for code in range(CODES):
            window = (time >= code * step + settle) & (time <= (code + 1) * step - 1e-6)
            if window.sum() < 2:
                raise MeasureError(f"code {code} has fewer than two settled points")
            means.append(transient[name][window].mean())
        table[name] = np.array(means)
    return table


def write_table(path, scale_name, table, names):
    lines = [" ".join([scale_name] + names)]
    for index, point in enumerate(table["scale"]):
        lines.append(" ".join(f"{value:.10e}" for value in [point] + [table[name][index] for name in names]))
    Path(path).write_text("\n".join(lines) + "\n")


def trimmed_code(codes):
    """The code nearest 100 nA on output 1, from the code sweep table (amperes)."""
    if not np.array_equal(codes["scale"], np.arange(CODES)):
        raise MeasureError("the code sweep does not run over codes 0 to 31 in order")
    return best_code(codes["out1"] * 1e9)


def worst_span_pct(table, reference):
    """Largest (max - min) of the four outputs over the sweep, in % of each one's value at the reference point."""
    scale = table["scale"]
    if not scale[0] <= reference <= scale[-1]:
        raise MeasureError(f"{reference} lies outside the sweep")
    spans = []
    for name in OUTPUTS:
        current = table[name]
        at_reference = float(np.interp(reference, scale, current))
        if at_reference <= 0:
            raise MeasureError(f"{name} sinks no current at {reference}")
        spans.append(100 * (current.max() - current.min()) / at_reference)
    return max(spans)


def value_at(table, point, name="out1"):
    """One output's current at a point of a sweep, interpolated."""
    scale = table["scale"]
    if not scale[0] <= point <= scale[-1]:
        raise MeasureError(f"{point} lies outside the sweep")
    value = float(np.interp(point, scale, table[name]))
    if value <= 0:
        raise MeasureError(f"{name} sinks no current at {point}")
    return value


def gm_ratio(table, name):
    """gm = I / (n U_T) of a weak-inversion load fed by one output, over its value at 27 C, with n constant."""
    kelvin = table["scale"] + KELVIN
    return (table[name] / kelvin) / (value_at(table, 27, name) / (27 + KELVIN))


def worst_gm_pct(table):
    """Largest move of gm from its 27 C value over the sweep, in %, worst output, with its sign."""
    moves = np.concatenate([100 * (gm_ratio(table, name) - 1) for name in OUTPUTS])
    return float(moves[np.argmax(np.abs(moves))])


def density_at(table, frequency, column="onoise_spectrum"):
    """Noise density at one frequency, interpolated on log axes."""
    scale, density = table["scale"], table[column]
    if not scale[0] <= frequency <= scale[-1]:
        raise MeasureError(f"{frequency:g} Hz lies outside the noise run")
    if np.any(density <= 0):
        raise MeasureError("the noise run holds a density of zero or less")
    return float(np.exp(np.interp(np.log(frequency), np.log(scale), np.log(density))))


# DECKS
def common_lines(title, header, netlist, ptat=0):
    return [
        f"* snorra {title}",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{ROOT / "spice/snorra.spice"}"',
        "",
        "* DUT",
        "xdut vdd 0 iout1 iout2 iout3 iout4 t0 t1 t2 t3 t4 th cmp_en cmp_rst cmp_out pd ptat snorra",
        "ccmp_out cmp_out 0 2f",
        "rth th 0 1k",
        "ren cmp_en 0 1k",
        "rrst cmp_rst 0 1k",
        "rpd pd 0 1k",
        f"rptat ptat {'vdd' if ptat else '0'} 1k",
    ]


def drain_lines(level):
    """All four drains on one source, each through its own ammeter."""
    return [
        "",
        "* DRAINS",
        f"vdrain drain 0 {level}",
        *[f"v{name} drain iout{index} 0" for index, name in enumerate(OUTPUTS, start=1)],
    ]


def fixed_code_lines(code):
    """Code pins through 1 kOhm to vdd or ground, so they follow a supply sweep."""
    lines = ["", f"* CODE {code}"]
    for bit in range(5):
        rail = "vdd" if (code >> bit) & 1 else "0"
        lines.append(f"rt{bit} {rail} t{bit} 1k")
    return lines


def output_lets():
    # Each ammeter runs from the drain source into its pin, so a sinking output reads positive.
    return [f"let {name} = i(v{name})" for name in OUTPUTS]


def wrdata(name, vectors):
    return f"wrdata {name}.dat {' '.join(vectors)}"


def code_source(bit, vdd):
    """PWL of code pin t<bit>: code c from c * CODE_STEP on, with 1 us edges."""
    points = [(0.0, 0.0)]
    for code in range(1, CODES):
        start = code * CODE_STEP
        points += [(start, points[-1][1]), (start + 1e-6, vdd * ((code >> bit) & 1))]
    return " ".join(f"{time:.7g} {level:.4g}" for time, level in points)


def codes_deck(header, netlist, vdd, ptat=0):
    # The code steps in a transient, as fuse drivers would step it, because a
    # DC sweep fell back to gmin stepping at every code.
    mode = " in PTAT mode" if ptat else ""
    lines = common_lines(f"output current against trim code{mode}", header, netlist, ptat)
    lines += ["", "* SUPPLY", f"vsupply vdd 0 {vdd}"]
    lines += drain_lines(DRAIN)
    lines += ["", "* CODE SWEEP THROUGH 1 KOHM DRIVERS"]
    for bit in range(5):
        lines.append(f"vcode{bit} level{bit} 0 pwl {code_source(bit, vdd)}")
        lines.append(f"rt{bit} level{bit} t{bit} 1k")
    lines += [
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 1u {CODES * CODE_STEP:.7g}",
        *output_lets(),
        "linearize out1 out2 out3 out4",
        wrdata("codes_ptat_tran" if ptat else "codes_tran", OUTPUTS),
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def trimmed_deck(header, netlist, vdd, code, noise):
    lines = common_lines(f"trimmed outputs at code {code}", header, netlist)
    lines += ["", "* SUPPLY", "* Its AC magnitude only names it as the input of the noise run.", f"vsupply vdd 0 dc {vdd} ac 1"]
    lines += drain_lines(DRAIN)
    lines += fixed_code_lines(code)
    control = ["", ".control", "set wr_singlescale", "set wr_vecnames"]
    if noise:
        lines += [
            "",
            "* NOISE SENSE",
            "* A 1 Ohm transresistance on output 1's ammeter turns its noise current into a voltage.",
            "hsense sense 0 vout1 1",
        ]
        control += [
            "noise v(sense) vsupply dec 20 1 1meg",
            "setplot noise1",
            wrdata("noise", ["onoise_spectrum"]),
        ]
    # The temperature sweep runs last, because it leaves the circuit at its
    # final temperature.
    control += [
        "dc vsupply 1.6 2.0 0.025",
        *output_lets(),
        wrdata("supply", OUTPUTS),
        "dc vdrain 0 1.8 0.05",
        *output_lets(),
        wrdata("drain", OUTPUTS),
        "dc temp 0 70 5",
        *output_lets(),
        wrdata("temperature", OUTPUTS),
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines + control)


def modes_deck(header, netlist, vdd, sweeps):
    """ptat high, and a temperature sweep at each code of sweeps (table name: code) in turn."""
    lines = common_lines("outputs in PTAT mode against temperature", header, netlist, ptat=1)
    lines += ["", "* SUPPLY", f"vsupply vdd 0 {vdd}"]
    lines += drain_lines(DRAIN)
    lines += ["", "* CODE PINS", "* Each through 1 kOhm from a source that the control block sets before each sweep."]
    for bit in range(5):
        lines += [f"vcode{bit} level{bit} 0 0", f"rt{bit} level{bit} t{bit} 1k"]
    lines += ["", ".control", "set wr_singlescale", "set wr_vecnames"]
    for name, code in sweeps.items():
        lines += [f"alter @vcode{bit}[dc] = {vdd * ((code >> bit) & 1):g}" for bit in range(5)]
        lines += ["dc temp 0 70 5", *output_lets(), wrdata(name, OUTPUTS)]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def startup_deck(header, netlist, vdd, code):
    lines = common_lines(f"start-up from a {RAMP * 1e6:g} us supply ramp at code {code}", header, netlist)
    lines += [
        "",
        "* SUPPLY RAMP",
        "* The drains ride up with the supply to 0.9 V, as a load on the same rail would.",
        f"vsupply vdd 0 pwl(0 0 {RAMP:g} {vdd})",
        f"vdrain drain 0 pwl(0 0 {RAMP:g} {DRAIN})",
        *[f"v{name} drain iout{index} 0" for index, name in enumerate(OUTPUTS, start=1)],
    ]
    lines += fixed_code_lines(code)
    stop = RAMP + SETTLE
    lines += [
        "",
        "* Gear integration, because trapezoidal rule rings on the settled output currents.",
        ".option method=gear",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {stop / 4000:g} {stop:g} uic",
        "let supply = v(vdd)",
        *output_lets(),
        "linearize supply out1 out2 out3 out4",
        wrdata("startup", ["supply"] + OUTPUTS),
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


# RUNS
def simulate(folder, name, text):
    """Run one deck in folder and return its wall time in seconds."""
    (folder / f"{name}.sp").write_text(text)
    started = time.monotonic()
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    seconds = time.monotonic() - started
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise MeasureError(f"ngspice exited with {done.returncode} on {name}.sp; see {folder / name}.log")
    if re.search(r"^\s*Error\b|doAnalyses: .*failed|simulation\(s\) aborted", log, re.M | re.I):
        raise MeasureError(f"ngspice reported an error on {name}.sp; see {folder / name}.log")
    return seconds


def run(folder, header, netlist, corner, vdd, seed=""):
    """Every deck of the corner; returns the printed figures and writes source.json beside the curves."""
    cells = ["bias_core", "startup", "trim_dac", "out_mirrors", "trim_cmp"]
    views = netlist_views(Path(netlist).read_text(), cells)
    for stale in TABLES:
        (folder / f"{stale}.dat").unlink(missing_ok=True)

    seconds = {"codes": simulate(folder, "codes", codes_deck(header, netlist, vdd))}
    codes = code_means(read_table(folder / "codes_tran.dat", TABLES["codes_tran"]))
    write_table(folder / "codes.dat", "code", codes, OUTPUTS)
    code = trimmed_code(codes)

    noise = corner in NOISE_CORNERS
    seconds["trimmed"] = simulate(folder, "trimmed", trimmed_deck(header, netlist, vdd, code, noise))
    temperature = read_table(folder / "temperature.dat", TABLES["temperature"])
    supply = read_table(folder / "supply.dat", TABLES["supply"])
    drain = read_table(folder / "drain.dat", TABLES["drain"])

    figures = {"code": code}
    figures |= {f"{name}_na": codes[name][code] * 1e9 for name in OUTPUTS}
    figures["temperature_span_pct"] = worst_span_pct(temperature, 27)
    figures["supply_span_pct"] = worst_span_pct(supply, 1.8)
    compliance = (drain["scale"] > 0.4 - 1e-9) & (drain["scale"] < 1.5 + 1e-9)
    figures["drain_span_pct"] = worst_span_pct({key: values[compliance] for key, values in drain.items()}, DRAIN)
    if noise:
        spectrum = read_table(folder / "noise.dat", TABLES["noise"])
        figures["noise_1k_pa"] = density_at(spectrum, 1e3) * 1e12
        figures["noise_100k_pa"] = density_at(spectrum, 1e5) * 1e12

    if corner in STARTUP_CORNERS:
        seconds["startup"] = simulate(folder, "startup", startup_deck(header, netlist, vdd, code))
        read_table(folder / "startup.dat", TABLES["startup"])

    # PTAT MODE
    # Trimmed in PTAT mode at the corner's temperature, then swept over
    # temperature at that code and at the flat code.
    seconds["codes_ptat"] = simulate(folder, "codes_ptat", codes_deck(header, netlist, vdd, ptat=1))
    codes_ptat = code_means(read_table(folder / "codes_ptat_tran.dat", TABLES["codes_ptat_tran"]))
    write_table(folder / "codes_ptat.dat", "code", codes_ptat, OUTPUTS)
    ptat_code = trimmed_code(codes_ptat)
    sweeps = {"temperature_ptat": ptat_code, "temperature_ptat_flat_code": code}
    seconds["modes"] = simulate(folder, "modes", modes_deck(header, netlist, vdd, sweeps))
    ptat_temperature = read_table(folder / "temperature_ptat.dat", TABLES["temperature_ptat"])
    flat_code_ptat = read_table(folder / "temperature_ptat_flat_code.dat", TABLES["temperature_ptat_flat_code"])

    figures["ptat_code"] = ptat_code
    figures["ptat_out1_na"] = codes_ptat["out1"][ptat_code] * 1e9
    figures["flat_code_in_ptat_pct"] = 100 * (value_at(flat_code_ptat, 27) / value_at(temperature, 27) - 1)
    figures["ptat_rise_pct"] = 100 * (value_at(ptat_temperature, 70) / value_at(ptat_temperature, 27) - 1)
    figures["flat_gm_pct"] = worst_gm_pct(temperature)
    figures["ptat_gm_pct"] = worst_gm_pct(ptat_temperature)

    figures |= {f"{name}_seconds": value for name, value in seconds.items()}
    finished = time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime())
    source = {"corner": corner, "vdd": vdd, "seed": seed, "code": code, "ptat_code": ptat_code, "views": views,
              "seconds": seconds, "finished": finished}
    (folder / "source.json").write_text(json.dumps(source, indent=1) + "\n")
    return figures


def measure(environment):
    folder = Path(environment["SIGNOFF_DIR"])
    header, netlist = environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"]
    corner = environment["SIGNOFF_CORNER"]
    vdd = float(environment["SIGNOFF_VDD"])
    return run(folder, header, netlist, corner, vdd, environment.get("SIGNOFF_SEED", ""))


def main():
    return command_bench("plots", measure)


if __name__ == "__main__":
    sys.exit(main())
