#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# lvs_netlist.py  Drawn block's schematic without its estimated wire loads
# ----------------------------------------------------------------------------
import pathlib
import sys


def strip(text, source):
    """The schematic with every cparasitic wire load left out."""
    kept = [line for line in text.splitlines()
            if not (line.lower().startswith("x") and "cparasitic" in line.split())]
    header = [f"* Written by scripts/lvs_netlist.py from {source}: the same devices, without the",
              "* estimated wire loads, which the drawn layout's extraction replaces."]
    return "\n".join(header + kept) + "\n"


def main():
    out = pathlib.Path(sys.argv[1])
    out.mkdir(parents=True, exist_ok=True)
    for source in sys.argv[2:]:
        path = pathlib.Path(source)
        (out / path.name).write_text(strip(path.read_text(), source))


if __name__ == "__main__":
    main()
