#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# wire_loads.py  Estimated wire loads of the ring's schematic, from its extraction
# ----------------------------------------------------------------------------
"""Usage: wire_loads.py [EXTRACTED]

Reads the drawn ring's capacitance-only extraction (build/extracted/ring.spice
from make layout and signoff extract) and prints the wire-load lines of
spice/ring_cell.sp and spice/ring.sp. A node's wire load is its wiring
capacitance to the rails and to nodes outside its own stage; coupling inside a
stage is left out, because the stage's own nodes swing with it. A cell node's
load is the median over the nine stages. The printed lines are copied into the
two schematics by hand.
"""
import collections
import pathlib
import re
import statistics
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
RAILS = ("vss", "vdd")
CELL_ROLES = ["out", "mid", "top", "foot", "bank0", "bank1", "bank2", "bank3", "bank4", "tap"]
RING_NETS = ["nbias", "pbias", "fine", "c0", "c1", "c2", "c3", "c4", "run", "inj"]


def stage(net):
    """The stage a net belongs to, or None for a net shared by every stage."""
    match = re.match(r"x(\d)_", net) or re.match(r"(?:p|tap|dummy)(\d)$", net)
    return int(match.group(1)) if match else None


def role(net):
    match = re.match(r"x\d_(.*)", net)
    if match:
        return match.group(1)
    match = re.match(r"(p|tap|dummy)\d$", net)
    if match:
        return {"p": "out", "tap": "tap", "dummy": "dummy"}[match.group(1)]
    return net


def loads(path):
    """Each net's total wiring capacitance and its part to rails and other stages (F)."""
    total = collections.defaultdict(float)
    outside = collections.defaultdict(float)
    for line in path.read_text().splitlines():
        if not line.startswith("Cw"):
            continue
        _, a, b, value = line.split()[:4]
        for net, other in ((a, b), (b, a)):
            total[net] += float(value)
            if other in RAILS or stage(net) is None or stage(other) is None or stage(net) != stage(other):
                outside[net] += float(value)
    if not total:
        raise SystemExit(f"{path}: no wiring capacitance found")
    return total, outside


def main():
    path = pathlib.Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/extracted/ring.spice"
    if not path.exists():
        raise SystemExit(f"{path} is missing; run make layout and signoff extract signoff/ring.toml ring first")
    total, outside = loads(path)

    by_role = collections.defaultdict(list)
    for net, value in outside.items():
        if net not in RAILS:
            by_role[role(net)].append(value)

    print("* ring_cell.sp")
    for name in CELL_ROLES:
        if name not in by_role:
            raise SystemExit(f"{path}: no net of role {name}")
        print(f"xw_{name:<6} {name:<5} vss cparasitic c={statistics.median(by_role[name]) * 1e15:.1f}f")

    # The taps and dummy inverters outside the two loaded taps carry their
    # whole wiring, since the tap's coupling to its dummy is inside no cell
    print("* ring.sp")
    for net in RING_NETS:
        print(f"xw_{net:<5} {net:<6} vss cparasitic c={total[net] * 1e15:.1f}f")
    for k in (1, 3, 4, 5, 6, 7, 8):
        print(f"xw_tap{k}  tap{k}   vss cparasitic c={(total[f'tap{k}'] - outside[f'tap{k}']) * 1e15:.1f}f")
    for k in (1, 3, 4, 5, 6, 7, 8):
        print(f"xw_dum{k}  dummy{k} vss cparasitic c={total[f'dummy{k}'] * 1e15:.1f}f")


if __name__ == "__main__":
    main()
