#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# logic_spice.py  Synthesised band search as a SPICE subcircuit
# ----------------------------------------------------------------------------
"""Usage: logic_spice.py NETLIST.json OUT.sp"""
import json
import os
import pathlib
import re
import sys

KIT_SPICE = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / \
    "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# core and register sit side by side, so a net between them is a short run
CROSSING_WIRE = "2f"

# The routed block drives each clock through the tree that the flow builds,
# and the synthesised netlist has none. The gated core clock leaves one
# and2_1 for 60 clock pins, and with it the cells' supply deck stopped with
# 'timestep too small' at a 1 ns step limit as the clock started, so one
# buf_8 stands in for its tree here. lclk comes from the glue's inv_2.
CLOCK_BUFFERS = {"band_register": ("core_clk", "sg13g2_buf_8")}

# output pins of the kit's cells
OUTPUT_PINS = {"X", "Y", "Q", "Q_N", "GCLK"}


def kit_pin_orders():
    orders = {}
    for line in KIT_SPICE.read_text().splitlines():
        match = re.match(r"\.subckt\s+(\S+)\s+(.*)", line, re.IGNORECASE)
        if match:
            orders[match.group(1)] = match.group(2).split()
    return orders


def net_names(module):
    names = {}
    for name, net in sorted(module["netnames"].items(), key=lambda item: item[1].get("hide_name", 0)):
        for index, bit in enumerate(net["bits"]):
            if isinstance(bit, int) and bit not in names:
                width = len(net["bits"])
                label = re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\$"))
                names[bit] = f"{label}{index}" if width > 1 else label
    return names


def port_nets(module, net):
    ports = []
    for info in module["ports"].values():
        bits = info["bits"]
        ports += [net(bit) for bit in reversed(bits)] if len(bits) > 1 else [net(bits[0])]
    return ports


def leaf_subckt(name, module, orders):
    names = net_names(module)

    def net(bit):
        if bit in ("0", "1"):
            raise SystemExit("constant on a cell pin; run hilomap before writing the netlist")
        return names[bit]

    lines = [f".subckt {name}_cells " + " ".join(port_nets(module, net)) + " vdd vss"]
    clock, buffer = CLOCK_BUFFERS.get(name, (None, None))
    buffered = False
    for index, (_, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in orders:
            raise SystemExit(f"cell {kind} is not in the kit's SPICE netlist")
        pins = []
        for pin in orders[kind]:
            if pin == "VDD":
                pins.append("vdd")
            elif pin == "VSS":
                pins.append("vss")
            elif pin in cell["connections"]:
                label = net(cell["connections"][pin][0])
                if label == clock and pin in OUTPUT_PINS:
                    label = f"{clock}_gate"
                    buffered = True
                pins.append(label)
            else:
                pins.append(f"open_{index}_{pin.lower()}")
        lines.append(f"x{index} " + " ".join(pins) + f" {kind}")
    if clock:
        if not buffered:
            raise SystemExit(f"no cell drives {clock} in {name}")
        pins = {"A": f"{clock}_gate", "X": clock, "VDD": "vdd", "VSS": "vss"}
        lines.append(f"xbuf_{clock} " + " ".join(pins[pin] for pin in orders[buffer]) + f" {buffer}")
    lines.append(f".ends {name}_cells")
    return lines


def main(source, target):
    design = json.loads(pathlib.Path(source).read_text())
    orders = kit_pin_orders()

    # slang names an elaborated module after its instance path too
    modules = {}
    for full, module in design["modules"].items():
        modules[full.split("$")[0]] = module
    for name in ("band_core", "band_register", "band_search"):
        if name not in modules:
            raise SystemExit(f"module {name} is missing from {source}")

    lines = ["* ----------------------------------------------------------------------------",
             "* band_search_cells.sp  Band search as kit cells (generated)",
             "* ----------------------------------------------------------------------------",
             f"* Written by scripts/logic_spice.py from {pathlib.Path(source).name}; do not edit.",
             "* The search core sits on vdd_core, which is switched off in power-down, and",
             "* the band register with its isolation gates on the always-on vdd.",
             ""]
    lines += leaf_subckt("band_core", modules["band_core"], orders) + [""]
    lines += leaf_subckt("band_register", modules["band_register"], orders) + [""]

    top = modules["band_search"]
    names = net_names(top)
    child_ports = {name: list(modules[name]["ports"]) for name in ("band_core", "band_register")}
    top_ports = port_nets(top, names.__getitem__)
    crossing = []
    lines.append(".subckt band_search_cells " + " ".join(top_ports) + " vdd vss vdd_core")
    for instance, cell in sorted(top["cells"].items()):
        kind = cell["type"].split("$")[0]
        if kind not in child_ports:
            raise SystemExit(f"unexpected cell {kind} at the top of the band search")
        pins = []
        for port in child_ports[kind]:
            bits = cell["connections"][port]
            pins += [names[bit] for bit in reversed(bits)] if len(bits) > 1 else [names[bits[0]]]
        supply = "vdd_core" if kind == "band_core" else "vdd"
        label = re.sub(r"[^A-Za-z0-9_]", "_", instance.lstrip("\\$"))
        lines.append(f"x{label} " + " ".join(pins) + f" {supply} vss {kind}_cells")
        crossing += [pin for pin in pins if pin not in top_ports and pin not in crossing]

    lines.append("* wire loads between core and register")
    width = max(len(net) for net in crossing)
    lines += [f"xw_{net:<{width}} {net:<{width}} vss cparasitic c={CROSSING_WIRE}" for net in crossing]
    lines.append(".ends band_search_cells")
    pathlib.Path(target).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    main(sys.argv[1], sys.argv[2])
