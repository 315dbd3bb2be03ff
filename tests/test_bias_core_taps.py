import subprocess
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build" / "extracted" / "bias_core.spice"
SEGMENT = "sky130_fd_pr__res_high_po_0p35"

# Segments from each chain's entry to each net of bias_core's own level on it,
# as spice/bias_core.spice builds the chains. LVS merges series resistors, so
# it cannot see a tap label in the wrong place.
R_P = {"r1": 4, "r2": 8, "r3": 12, "r4": 16, "r5": 20, "r6": 24, "r7": 28, "r8": 29, "r9": 30, "vss": 31}
R_C = {f"c{k}": 40 * k for k in range(1, 11)} | {f"c{10 + k}": 400 + 4 * k for k in range(1, 5)} | {"vss": 420}


def neighbours():
    linked = defaultdict(list)
    for line in EXTRACTED.read_text().splitlines():
        fields = line.split()
        if len(fields) > 4 and fields[0].startswith("X") and fields[4] == SEGMENT:
            linked[fields[1]].append(fields[2])
            linked[fields[2]].append(fields[1])
    return linked


def walk(linked, start):
    """Named nets along a chain with the count of segments before each."""
    previous, net, count, named = None, start, 0, {}
    while net != "vss":
        onward = [other for other in linked[net] if other != previous]
        assert len(onward) == 1, f"the chain from {start} branches at {net}: {onward}"
        previous, net, count = net, onward[0], count + 1
        if not net.startswith(("net_", "a_")):
            named[net] = count
    return named


def test_tap_nets_sit_where_the_schematic_has_them():
    done = subprocess.run(["signoff", "extract", "signoff/bias_core.toml"], cwd=ROOT, capture_output=True,
                          text=True, timeout=600)
    assert done.returncode == 0, done.stdout + done.stderr
    linked = neighbours()
    for start, expected in (("s2", R_P), ("x", R_C)):
        found = walk(linked, start)
        print(f"{start}: {found}")
        assert found == expected, start
