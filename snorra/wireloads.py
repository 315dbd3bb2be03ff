"""Top-level wire loads of the macro: each net's capacitance in the macro's extraction less its blocks' own."""

import re
import sys
from pathlib import Path

NETS = ["vbp", "vbn", "vbs", "imaster", "iout1", "pd", "ptat"]
BLOCKS = {"xcore": "bias_core", "xstart": "startup", "xdac": "trim_dac", "xmir": "out_mirrors", "xcmp": "trim_cmp"}
VALUE = re.compile(r"^([0-9.eE+-]+)([a-zA-Z]*)$")
SCALE = {"": 1.0, "f": 1e-15, "a": 1e-18, "p": 1e-12, "n": 1e-9}


def farads(text):
    match = VALUE.match(text)
    if not match or match.group(2).lower() not in SCALE:
        raise ValueError(f"unread capacitance {text}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def net_capacitance(path):
    """Sum of every capacitor on each net, coupling to any other net included, in farads."""
    totals = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith("c") or len(words) < 4:
            continue
        value = farads(words[3])
        for net in {words[1].lower(), words[2].lower()}:
            totals[net] = totals.get(net, 0.0) + value
    return totals


def loads(macro, extracted, schematics):
    macro_totals = net_capacitance(macro)
    block_totals = {block: net_capacitance(Path(extracted) / f"{block}.spice") for block in BLOCKS.values()}
    block_ports = {}
    for block in BLOCKS.values():
        header = re.search(rf"^\.subckt\s+{block}\s+(.*)$", (Path(schematics) / f"{block}.spice").read_text(), re.M | re.I)
        block_ports[block] = header.group(1).lower().split()

    connections = {}
    for line in (Path(schematics) / "snorra.spice").read_text().splitlines():
        words = line.lower().split()
        if words and words[0] in BLOCKS:
            block = words[-1]
            for port, net in zip(block_ports[block], words[1:-1]):
                connections.setdefault(net, []).append((block, port))

    result = {}
    for net in NETS:
        if net not in macro_totals:
            raise ValueError(f"{macro} holds no net {net}: label it in the macro's layout")
        inside = sum(block_totals[block].get(port, 0.0) for block, port in connections.get(net, []))
        result[net] = macro_totals[net] - inside
    return result


def main():
    if len(sys.argv) != 3:
        print("usage: python3 -m snorra.wireloads MACRO_NETLIST EXTRACTED_FOLDER", file=sys.stderr)
        return 2
    for net, value in loads(sys.argv[1], sys.argv[2], "spice").items():
        print(f"cw_{net} {net} vss {value * 1e15:.1f}f")
    return 0


if __name__ == "__main__":
    sys.exit(main())
