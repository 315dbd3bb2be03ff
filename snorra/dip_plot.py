"""Dip map: recovery time against dip depth and hold, one panel per corner."""

import csv
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from .dips import CORNERS, DEPTHS, HOLDS, TABLE, WINDOW_US, DipError, recovery_label  # noqa: E402

LIMIT_US = 200
DPI = 80
MAX_BYTES = 100_000


def read_table(path):
    """The run line and a grid of recovery times per corner; a cell without a finite figure is None."""
    path = Path(path)
    if not path.is_file():
        raise DipError(f"{path} is missing: run make dips first")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("# "):
        raise DipError(f"{path} does not begin with the line that names its run")
    run_line = lines[0][2:].strip()

    grid = {corner: np.full((len(DEPTHS), len(HOLDS)), np.nan) for corner in CORNERS}
    seen = set()
    for row in csv.DictReader(lines[1:]):
        corner, depth, hold = row.get("corner"), row.get("depth"), row.get("hold")
        if corner not in grid or depth not in DEPTHS or hold not in HOLDS:
            raise DipError(f"{path} holds a cell outside the map: {corner}, {depth}, {hold}")
        if (corner, depth, hold) in seen:
            raise DipError(f"{path} holds {corner}, {depth} V, {hold}s twice")
        seen.add((corner, depth, hold))
        if row.get("status") != "ran":
            continue
        try:
            value = float(row.get("dip_recovery_us") or "nan")
        except ValueError:
            continue
        if math.isfinite(value) and value >= 0:
            grid[corner][DEPTHS.index(depth), HOLDS.index(hold)] = value
    return run_line, grid


def plot(run_line, grid, path):
    figure, panels = plt.subplots(1, len(grid), figsize=(11, 3.4), dpi=DPI, sharey=True)
    colours = plt.get_cmap("RdYlGn_r").with_extremes(bad="0.55")
    for axes, (corner, values) in zip(np.atleast_1d(panels), grid.items()):
        image = axes.imshow(np.ma.masked_invalid(values), cmap=colours, vmin=0, vmax=WINDOW_US,
                            origin="lower", aspect="auto")
        for (row, column), value in np.ndenumerate(values):
            label = recovery_label(None if math.isnan(value) else value)
            weight = "bold" if math.isnan(value) or value > LIMIT_US else "normal"
            axes.text(column, row, label, ha="center", va="center", fontsize=7, fontweight=weight)
        axes.set_title(corner, fontsize=9)
        axes.set_xticks(range(len(HOLDS)), [f"{hold}s" for hold in HOLDS], fontsize=7)
        axes.set_yticks(range(len(DEPTHS)), [f"{depth} V" for depth in DEPTHS], fontsize=7)
        axes.set_xlabel("hold", fontsize=8)
    np.atleast_1d(panels)[0].set_ylabel("dip depth", fontsize=8)
    bar = figure.colorbar(image, cax=figure.add_axes([0.915, 0.22, 0.012, 0.68]))
    bar.set_label("recovery to 5 % (us)", fontsize=8)
    bar.ax.tick_params(labelsize=7)
    figure.text(0.01, 0.01, f"{run_line}. Bold cells exceed {LIMIT_US} us; grey cells failed to run.", fontsize=7)
    figure.subplots_adjust(left=0.06, right=0.9, bottom=0.22, top=0.9, wspace=0.08)
    figure.savefig(path, dpi=DPI, metadata={"Software": None}, pil_kwargs={"optimize": True})
    plt.close(figure)
    size = Path(path).stat().st_size
    if size > MAX_BYTES:
        raise DipError(f"{path} is {size} bytes, over {MAX_BYTES}")


def main(argv):
    table = Path(argv[1]) if len(argv) > 1 else TABLE
    out = Path(argv[2]) if len(argv) > 2 else Path("doc/plot_dips.png")
    remark = " ".join(argv[3:])
    try:
        run_line, grid = read_table(table)
        plot(f"{run_line}, {remark}" if remark else run_line, grid, out)
    except DipError as error:
        print(f"dip map failed: {error}", file=sys.stderr)
        return 1
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
