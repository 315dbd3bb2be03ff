import json
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402

from .measure import MeasureError  # noqa: E402
from .plots_data import OUTPUTS, TABLES, gm_ratio, read_table  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
MODE_COLOURS = {"flat": "tab:blue", "PTAT": "tab:orange"}
SLOPE_FACTOR = 1.3   # n of the weak-inversion load, taken constant
STYLES = ["-", "--", "-.", ":"]
SIZE_INCHES = (6.4, 4.2)
DPI = 100
MAX_BYTES = 100_000
ELECTRON_CHARGE = 1.602176634e-19
SHOT_NOISE = math.sqrt(2 * ELECTRON_CHARGE * 100e-9)


# RUNS
class Run:
    """One corner's run folder of the plots bench."""

    def __init__(self, base, corner):
        self.corner = corner
        self.folder = Path(base) / corner / "spec" / "plots" / corner
        source = self.folder / "source.json"
        if not source.is_file():
            raise MeasureError(f"{source} is missing: run signoff sim ... plots --corner {corner} first")
        try:
            self.source = json.loads(source.read_text())
            self.code = int(self.source["code"])
            self.views = dict(self.source["views"])
        except (ValueError, KeyError, TypeError) as error:
            raise MeasureError(f"{source} is unreadable: {error}") from None
        if self.source.get("corner") != corner:
            raise MeasureError(f"{source} belongs to corner {self.source.get('corner')}, not {corner}")

    @property
    def ptat_code(self):
        try:
            return int(self.source["ptat_code"])
        except (KeyError, TypeError, ValueError):
            raise MeasureError(f"{self.folder / 'source.json'} gives no PTAT code: the run predates PTAT mode") from None

    def seconds(self, deck):
        try:
            return float(self.source["seconds"][deck])
        except (KeyError, TypeError, ValueError):
            raise MeasureError(f"{self.folder / 'source.json'} gives no run time of {deck}") from None

    def table(self, name):
        return read_table(self.folder / f"{name}.dat", TABLES[name])


def load_runs(base, corners=CORNERS):
    runs = {corner: Run(base, corner) for corner in corners}
    views = {json.dumps(run.views, sort_keys=True) for run in runs.values()}
    if len(views) != 1:
        raise MeasureError("the corners were simulated from different views of the blocks")
    return runs


def provenance(runs):
    """Footer of a plot: the run that made it and which blocks were extracted."""
    views = next(iter(runs.values())).views
    extracted = sorted(cell for cell, view in views.items() if view == "extracted")
    schematic = sorted(cell for cell, view in views.items() if view == "schematic")
    blocks = f"{' and '.join(extracted)} extracted (C only)" if extracted else "all blocks schematic"
    if extracted and schematic:
        blocks += f", {', '.join(schematic)} schematic"
    seeds = sorted({str(run.source.get("seed") or "") for run in runs.values()})
    mismatch = "no mismatch" if seeds == [""] else f"mismatch seed {', '.join(seeds)}"
    finished = sorted({run.source["finished"] for run in runs.values() if run.source.get("finished")})
    when = f" (ended {', '.join(finished)})" if finished else ""
    return f"signoff sim plots at {', '.join(runs)}{when}, {mismatch}; {blocks}. Made by snorra/plots.py"


# FIGURE FRAME
def new_figure(title):
    figure, axes = plt.subplots(figsize=SIZE_INCHES, dpi=DPI)
    axes.set_title(title, fontsize=10)
    axes.grid(True, linewidth=0.4, alpha=0.6)
    axes.tick_params(labelsize=8)
    return figure, axes


def finish(figure, path, footer):
    figure.text(0.01, 0.01, footer, fontsize=6, color="0.35", ha="left", va="bottom", wrap=True)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(path, dpi=DPI, metadata={"Software": None}, pil_kwargs={"optimize": True})
    plt.close(figure)
    size = Path(path).stat().st_size
    if size > MAX_BYTES:
        raise MeasureError(f"{path} is {size} bytes, over {MAX_BYTES}")
    return size


def corner_legend(axes, runs, with_code=True):
    handles = [
        Line2D([], [], color=COLOURS[corner], label=f"{corner}, code {run.code}" if with_code else corner)
        for corner, run in runs.items()
    ]
    handles += [
        Line2D([], [], color="0.3", linestyle=style, label=f"output {index}")
        for index, style in enumerate(STYLES, start=1)
    ]
    axes.legend(handles=handles, fontsize=7, ncol=2, loc="best")


def four_outputs(axes, scale, table, corner, marker=None):
    for name, style in zip(OUTPUTS, STYLES):
        axes.plot(scale, table[name] * 1e9, color=COLOURS[corner], linestyle=style, linewidth=1.0, marker=marker, markersize=2.5)


# PLOTS
def plot_codes(runs, path):
    figure, axes = new_figure("Output current against trim code (DC, drains at 0.9 V, th low)")
    for corner, run in runs.items():
        table = run.table("codes")
        four_outputs(axes, table["scale"], table, corner, marker="o")
        axes.plot(run.code, table["out1"][run.code] * 1e9, "s", color=COLOURS[corner], markersize=7, fillstyle="none")
    axes.axhline(100, color="0.2", linewidth=0.6)
    axes.set_xlabel("trim code", fontsize=9)
    axes.set_ylabel("output current (nA)", fontsize=9)
    axes.set_xlim(0, 31)
    corner_legend(axes, runs)
    return finish(figure, path, provenance(runs) + ". Squares: code nearest 100 nA on output 1.")


def plot_sweep(runs, name, title, label, mark=None):
    figure, axes = new_figure(title)
    for corner, run in runs.items():
        table = run.table(name)
        four_outputs(axes, table["scale"], table, corner)
    if mark is not None:
        axes.axvline(mark, color="0.2", linewidth=0.6)
    axes.set_xlabel(label, fontsize=9)
    axes.set_ylabel("output current (nA)", fontsize=9)
    corner_legend(axes, runs)
    return figure, axes


def plot_temperature(runs, path):
    figure, axes = plot_sweep(runs, "temperature", "Trimmed output current against temperature (corner supply)", "temperature (C)", mark=27)
    axes.set_xlim(0, 70)
    return finish(figure, path, provenance(runs) + ". Each corner at its own trimmed code and supply.")


def plot_supply(runs, path):
    figure, axes = plot_sweep(runs, "supply", "Trimmed output current against supply (corner temperature)", "vdd (V)")
    axes.set_xlim(1.6, 2.0)
    return finish(figure, path, provenance(runs) + ". Each corner at its own trimmed code and temperature.")


def plot_drain(runs, path):
    figure, axes = plot_sweep(runs, "drain", "Trimmed output current against drain voltage", "drain voltage (V)")
    axes.axvspan(0.4, 1.5, color="0.93", zorder=0)
    axes.set_xlim(0, 1.8)
    return finish(figure, path, provenance(runs) + ". Shaded: 0.4 to 1.5 V, the compliance range.")


def plot_startup(runs, path):
    run = runs["tt"]
    table = run.table("startup")
    figure, axes = new_figure(f"Start-up from a 10 us supply ramp at tt, code {run.code}")
    time_us = table["scale"] * 1e6
    for name, style in zip(OUTPUTS, STYLES):
        axes.plot(time_us, table[name] * 1e9, color=COLOURS["tt"], linestyle=style, linewidth=1.0, label=f"output {name[-1]}")
    axes.set_xlabel("time (us)", fontsize=9)
    axes.set_ylabel("output current (nA)", fontsize=9)
    axes.set_xlim(0, time_us[-1])
    supply = axes.twinx()
    supply.plot(time_us, table["supply"], color="0.3", linewidth=1.0, label="vdd")
    supply.set_ylabel("vdd (V)", fontsize=9)
    supply.set_ylim(0, 2.2)
    supply.tick_params(labelsize=8)
    lines = axes.get_lines() + supply.get_lines()
    axes.legend(lines, [line.get_label() for line in lines], fontsize=7, loc="lower right")
    return finish(figure, path, provenance({"tt": run}) + ". Drains ramp to 0.9 V with the supply.")


def plot_noise(runs, path):
    run = runs["tt"]
    table = run.table("noise")
    figure, axes = new_figure(f"Output 1 noise current density at tt, code {run.code}, drain at 0.9 V")
    axes.loglog(table["scale"], table["onoise_spectrum"] * 1e12, color=COLOURS["tt"], linewidth=1.2, label="output 1, .noise")
    axes.axhline(SHOT_NOISE * 1e12, color="0.2", linestyle="--", linewidth=0.8, label=f"shot noise of 100 nA ({SHOT_NOISE * 1e12:.2f} pA/sqrt(Hz))")
    axes.set_xlabel("frequency (Hz)", fontsize=9)
    axes.set_ylabel("noise current (pA/sqrt(Hz))", fontsize=9)
    axes.set_xlim(table["scale"][0], table["scale"][-1])
    axes.legend(fontsize=7, loc="best")
    note = ". ngspice has no periodic noise analysis: this is .noise at the DC operating point."
    return finish(figure, path, provenance({"tt": run}) + note)


def plot_modes(runs, path):
    run = runs["tt"]
    modes = {"flat": (run.table("temperature"), run.code), "PTAT": (run.table("temperature_ptat"), run.ptat_code)}
    figure, (current, gm) = plt.subplots(1, 2, figsize=SIZE_INCHES, dpi=DPI)
    for axes, title in [(current, "Trimmed output current"), (gm, "gm of a weak-inversion load")]:
        axes.set_title(title, fontsize=10)
        axes.grid(True, linewidth=0.4, alpha=0.6)
        axes.tick_params(labelsize=8)
        axes.axvline(27, color="0.2", linewidth=0.6)
        axes.set_xlabel("temperature (C)", fontsize=9)
        axes.set_xlim(0, 70)

    for mode, (table, code) in modes.items():
        for name, style in zip(OUTPUTS, STYLES):
            colour = MODE_COLOURS[mode]
            current.plot(table["scale"], table[name] * 1e9, color=colour, linestyle=style, linewidth=1.0)
            gm.plot(table["scale"], gm_ratio(table, name), color=colour, linestyle=style, linewidth=1.0)
    current.set_ylabel("output current (nA)", fontsize=9)
    gm.set_ylabel("gm over gm at 27 C", fontsize=9)

    handles = [Line2D([], [], color=MODE_COLOURS[mode], label=f"{mode}, code {code}") for mode, (_, code) in modes.items()]
    handles += [Line2D([], [], color="0.3", linestyle=style, label=f"output {index}") for index, style in enumerate(STYLES, start=1)]
    current.legend(handles=handles, fontsize=7, loc="upper left")
    note = (f". Each mode trimmed at 27 C at tt. gm = I / (n U_T) with n = {SLOPE_FACTOR} taken constant,"
            " so n cancels in the ratio.")
    return finish(figure, path, provenance({"tt": run}) + note)


# PLOT TABLE
# File name, the corners whose runs it reads, the deck of those runs that
# made its curves, and its function. The admittance and feedthrough fits are
# plotted by snorra.fit_plots from the model bench's own .ac runs.
PLOTS = [
    ("plot_trim_codes.png", CORNERS, "codes", plot_codes),
    ("plot_temperature.png", CORNERS, "trimmed", plot_temperature),
    ("plot_supply.png", CORNERS, "trimmed", plot_supply),
    ("plot_drain.png", CORNERS, "trimmed", plot_drain),
    ("plot_startup.png", ["tt"], "startup", plot_startup),
    ("plot_noise.png", ["tt"], "trimmed", plot_noise),
    ("plot_modes.png", ["tt"], "modes", plot_modes),
]


def main(arguments):
    """Every plot, or those named after the two folders, from the corners that they read."""
    base = Path(arguments[0]) if arguments else Path("build/plots")
    doc = Path(arguments[1]) if len(arguments) > 1 else Path("doc")
    chosen = [plot for plot in PLOTS if len(arguments) < 3 or plot[0] in arguments[2:]]
    if unknown := sorted(set(arguments[2:]) - {name for name, _, _, _ in PLOTS}):
        print(f"plots failed: no plot named {', '.join(unknown)}", file=sys.stderr)
        return 1
    try:
        runs = load_runs(base, [corner for corner in CORNERS if any(corner in plot[1] for plot in chosen)])
        for name, corners, deck, function in chosen:
            size = function({corner: runs[corner] for corner in corners}, doc / name)
            decks = ", ".join(f"{runs[corner].folder / deck}.sp ({runs[corner].seconds(deck):.0f} s)" for corner in corners)
            print(f"{doc / name}: {size} bytes, from {decks}")
    except (OSError, MeasureError) as error:
        print(f"plots failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
