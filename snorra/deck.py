"""Runs a plain bench deck as a command bench, with its device probes found in the extracted blocks."""

import re
import subprocess
import sys
from pathlib import Path

from .measure import MeasureError, command_bench

ROOT = Path.cwd()
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.I)
PARAM = re.compile(r"^\.param\s+(\w+)\s*=", re.I)
PROBE = re.compile(r"@m\.((?:\w+\.)+)(\w+)\.(m\w+)\[(\w+)\]")
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")
FAILED = re.compile(r"^\s*(error\b|meas\b.*\bfailed)", re.I)


# NETLIST READING
def subcircuits(text):
    """Each subcircuit's ports and element lines, by lower-case name, after joining continuations."""
    joined = re.sub(r"\n\+", " ", text)
    cells, name = {}, None
    for line in joined.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            name = words[1].lower()
            cells[name] = {"ports": [w.lower() for w in words[2:] if "=" not in w], "elements": []}
        elif keyword == ".ends":
            name = None
        elif name is not None:
            cells[name]["elements"].append(words)
    return cells


def mosfet(words):
    """Nets, subcircuit and sizes of a device line that calls a kit MOSFET."""
    nets = [w.lower() for w in words[1:] if "=" not in w]
    sizes = dict(w.lower().split("=", 1) for w in words[1:] if "=" in w)
    return {"d": nets[0], "g": nets[1], "s": nets[2], "b": nets[3], "model": nets[4],
            "w": float(sizes["w"]), "l": float(sizes["l"])}


def instance_cell(cells, parent, instance):
    for words in cells[parent]["elements"]:
        if words[0].lower() == instance:
            return [w for w in words[1:] if "=" not in w][-1].lower()
    raise MeasureError(f"{parent} has no instance {instance}")


# PROBE MAPPING
def find_device(schematic, drawn, device):
    """The drawn devices that make up a schematic device, each with the sign of its drain current.

    One drawn device of the same model, size, gate, bulk and pair of channel
    nets is the device. Failing that, devices of its length on those nets
    whose widths add up to its width are its fingers. The sign is -1 where
    the extraction swapped drain and source.
    """
    want = None
    for words in schematic["elements"]:
        if words[0].lower() == device:
            want = mosfet(words)
    if want is None:
        raise MeasureError(f"the schematic has no device {device}")
    candidates = []
    for words in drawn["elements"]:
        if not words[0].lower().startswith("x") or len(words) < 6:
            continue
        try:
            have = mosfet(words)
        except (KeyError, ValueError, IndexError):
            continue
        if (have["model"] == want["model"] and have["g"] == want["g"] and have["b"] == want["b"]
                and {have["d"], have["s"]} == {want["d"], want["s"]} and abs(have["l"] - want["l"]) < 1e-6):
            sign = 1 if have["d"] == want["d"] else -1
            candidates.append((words[0].lower(), sign, have["w"]))
    whole = [(name, sign) for name, sign, width in candidates if abs(width - want["w"]) < 1e-6]
    if len(whole) == 1:
        return whole
    if not whole and candidates and abs(sum(width for _, _, width in candidates) - want["w"]) < 1e-6:
        return [(name, sign) for name, sign, _ in candidates]
    raise MeasureError(f"the drawn devices on the nets of {device} ({want}) are {candidates}, "
                       "neither one device nor fingers of its width")


def map_probes(text, cells, top_cell, root=ROOT):
    """Replace each @m.PATH.DEVICE.MODEL[PARAMETER] whose device the drawn block renamed.

    A device drawn as fingers becomes the signed sum of their currents, which
    only an expression can hold, so such a probe in a save or a measure fails.
    """
    schematics = {}

    def drawn_devices(match):
        path = match.group(1).rstrip(".").split(".")
        device = match.group(2).lower()
        cell = top_cell
        for instance in path[1:]:
            cell = instance_cell(cells, cell, instance.lower())
        if any(words[0].lower() == device for words in cells[cell]["elements"]):
            return [(device, 1)]
        if cell not in schematics:
            schematics[cell] = subcircuits((root / "spice" / f"{cell}.spice").read_text())[cell]
        return find_device(schematics[cell], cells[cell], device)

    lines = []
    for line in text.splitlines():
        command = line.split()[0].lower() if line.split() else ""

        def replace(match):
            devices = drawn_devices(match)
            probes = [f"@m.{match.group(1)}{name}.{match.group(3)}[{match.group(4)}]" for name, _ in devices]
            if len(devices) == 1:
                return probes[0]
            if command in (".save", "save"):
                return " ".join(probes)
            if command == "meas" or match.group(4).lower() != "id":
                raise MeasureError(f"{match.group(2)} is drawn as fingers, so only a let can sum its id: {line.strip()}")
            terms = [f"{'+' if sign > 0 else '-'} {probe}" for (_, sign), probe in zip(devices, probes)]
            return "(" + " ".join(terms).lstrip("+ ") + ")"

        lines.append(PROBE.sub(replace, line))
    return "\n".join(lines)


# DECK
def build(deck_path, header, netlist, root=ROOT):
    lines = Path(deck_path).read_text().splitlines()
    header_text, netlist_text = Path(header).read_text(), Path(netlist).read_text()
    given = {m.group(1).lower() for m in map(PARAM.match, header_text.splitlines()) if m}
    drawn = subcircuits(netlist_text)

    body, sources = [], [netlist_text]
    for line in lines[1:]:
        include, param = INCLUDE.match(line), PARAM.match(line)
        if include:
            path = root / include.group(1)
            if path.parent.name == "spice" and path.stem.lower() in drawn:
                continue
            sources.append(path.read_text())
            body.append(f'.include "{path}"')
        elif param and param.group(1).lower() in given:
            continue
        else:
            body.append(line)

    cells = {}
    for text in sources:
        cells |= subcircuits(text)
    top = next((words for words in map(str.split, body) if words and words[0].lower() == "xdut"), None)
    if top is None:
        raise MeasureError(f"{deck_path} has no xdut instance")
    text = "\n".join(body)
    text = map_probes(text, cells, top[-1].lower(), root)
    return "\n".join([lines[0], f'.include "{header}"', f'.include "{netlist}"', text, ""])


def run(deck_path, folder, header, netlist, may_fail=()):
    (folder / "run.sp").write_text(build(deck_path, header, netlist))
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    if done.returncode != 0:
        raise MeasureError(f"ngspice exited with {done.returncode}; see {folder / 'run.log'}")
    failures = [line for line in log.splitlines()
                if FAILED.match(line) and not any(re.search(rf"\b{name}\b", line) for name in may_fail)]
    if failures:
        raise MeasureError(f"ngspice reported: {failures[0].strip()}; see {folder / 'run.log'}")
    figures = {}
    for line in done.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    if not figures:
        raise MeasureError(f"{deck_path} printed no figures; see {folder / 'run.log'}")
    return figures


def main():
    arguments = sys.argv[1:]
    if not arguments:
        print("usage: python3 -m snorra.deck DECK [MAY_FAIL ...]", file=sys.stderr)
        return 2
    deck_path, may_fail = arguments[0], arguments[1:]

    def measure(environment):
        folder = Path(environment["SIGNOFF_DIR"])
        return run(deck_path, folder, environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"], may_fail)

    return command_bench(Path(deck_path).stem, measure)


if __name__ == "__main__":
    sys.exit(main())
