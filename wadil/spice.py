# ----------------------------------------------------------------------------
# spice.py  ngspice deck assembly and batch runs
# ----------------------------------------------------------------------------
import os
import pathlib
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent
PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/models"
OSDI = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/osdi"
KIT_CELLS = PDK_ROOT / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# Corners, as the locked limits file states them
CORNERS = {
    "tt":   dict(process="tt", vdd=1.2,  temp=27,  res="typ", cap="typ", hbt="typ"),
    "slow": dict(process="ss", vdd=1.08, temp=-20, res="wcs", cap="wcs", hbt="wcs"),
    "fast": dict(process="ff", vdd=1.32, temp=85,  res="bcs", cap="bcs", hbt="bcs"),
}

# Crossings of the specification's ranges, run once outside the sign-off
CROSSINGS = {
    "ss_cold_high": dict(process="ss", vdd=1.32, temp=-20, res="wcs", cap="wcs", hbt="wcs"),
    "ff_hot_low":   dict(process="ff", vdd=1.08, temp=85,  res="bcs", cap="bcs", hbt="bcs"),
    "ff_wcs":       dict(process="ff", vdd=1.32, temp=85,  res="wcs", cap="wcs", hbt="wcs"),
    "ss_bcs":       dict(process="ss", vdd=1.08, temp=-20, res="bcs", cap="bcs", hbt="bcs"),
    "ff_cold_high": dict(process="ff", vdd=1.32, temp=-20, res="bcs", cap="bcs", hbt="bcs"),
    "ss_hot_low":   dict(process="ss", vdd=1.08, temp=85,  res="wcs", cap="wcs", hbt="wcs"),
}

LEAF_BLOCKS = ["ring_cell", "ring_bias", "pulse_generator", "divider", "loop_filter", "combiner", "glue"]


class SimulationError(RuntimeError):
    pass


def corner():
    """Corner name, supply and temperature of this run (signoff's or tt)."""
    name = os.environ.get("SIGNOFF_CORNER", "tt")
    known = {**CORNERS, **CROSSINGS}
    if name not in known:
        raise SimulationError(f"unknown corner {name!r}; known: {', '.join(known)}")
    values = dict(known[name])
    if "SIGNOFF_VDD" in os.environ:
        values["vdd"] = float(os.environ["SIGNOFF_VDD"])
    if "SIGNOFF_TEMP" in os.environ:
        values["temp"] = float(os.environ["SIGNOFF_TEMP"])
    values["name"] = name
    return values


def header_text():
    """Model header: signoff's when it runs the bench, else one written for the corner."""
    path = os.environ.get("SIGNOFF_HEADER")
    if path:
        return pathlib.Path(path).read_text()
    c = corner()
    process = c["process"]
    seed = os.environ.get("SIGNOFF_SEED")

    # Passives take their draws too, as in signoff's header, so that a seed
    # gives every device the same sample in a run outside signoff.
    mismatch = "_mismatch" if seed else ""
    devices = f"mos_{process}{mismatch}"
    lines = [
        f"* {c['name']}",
        f".lib {MODELS}/cornerMOSlv.lib {devices}",
        f".lib {MODELS}/cornerMOShv.lib {devices}",
        f".lib {MODELS}/cornerRES.lib res_{c['res']}{mismatch}",
        f".lib {MODELS}/cornerCAP.lib cap_{c['cap']}{mismatch}",
        f".lib {MODELS}/cornerHBT.lib hbt_{c['hbt']}{mismatch}",
        f".lib {MODELS}/cornerDIO.lib dio_{'tt' if process == 'tt' else process}",
        f".include {MODELS}/sg13g2_bondpad.lib",
        f".option seed={seed or 1}",
        f".temp {c['temp']}",
        f".param vdd={c['vdd']}",
    ]
    return "\n".join(lines) + "\n"


def defined_subcircuits(text):
    return {line.split()[1].lower() for line in text.splitlines()
            if line.lower().startswith(".subckt") and len(line.split()) > 1}


def netlist_text(blocks=LEAF_BLOCKS):
    """Leaf blocks: signoff's netlist when it runs the bench, else the schematics.

    A configuration that holds one drawn block hands over only that block's
    netlist, so the blocks it lacks come from their schematics.
    """
    path = os.environ.get("SIGNOFF_NETLIST")
    given = pathlib.Path(path).read_text() if path else ""
    defined = defined_subcircuits(given)
    missing = [b for b in blocks if b.lower() not in defined]
    return "\n".join([given] + [(ROOT / "spice" / f"{b}.sp").read_text() for b in missing])


def device_sizes(block):
    """Width and length (um) of each single-finger MOS in a block's schematic."""
    sizes = {}
    for line in (ROOT / "spice" / f"{block}.sp").read_text().splitlines():
        fields = dict(token.split("=", 1) for token in line.split() if "=" in token)
        if line.lower().startswith("x") and "w" in fields and "l" in fields:
            sizes[line.split()[0]] = (float(fields["w"].rstrip("u")), float(fields["l"].rstrip("u")))
    return sizes


def osdi_lines():
    return [f"pre_osdi {OSDI / name}" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")]


def deck(title, body, control, blocks=LEAF_BLOCKS, includes=(), kit_cells=False):
    """A whole deck: title, models, blocks, upper levels, bench body and control."""
    parts = [f"* {title}", header_text()]
    if kit_cells:
        parts.append(f".include {KIT_CELLS}")
    netlist = netlist_text(blocks)
    parts.append(netlist)

    # an upper level that the netlist already holds (a drawn block) is left out
    defined = defined_subcircuits(netlist)
    for include in includes:
        if not defined_subcircuits((ROOT / include).read_text()) & defined:
            parts.append(f".include {ROOT / include}")
    parts.append(body)
    parts.append(".control")
    parts += osdi_lines()
    parts.append("set num_threads=1")
    parts.append(control)
    parts.append(".endc")
    parts.append(".end")
    return "\n".join(parts) + "\n"


def workdir(name):
    path = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "runs" / name)).resolve()
    path.mkdir(parents=True, exist_ok=True)
    return path


def run(text, folder, name="bench", timeout_s=None):
    """Run a deck in batch mode; raise on any ngspice error."""
    folder = pathlib.Path(folder).resolve()
    deck_path = folder / f"{name}.sp"
    log_path = folder / f"{name}.log"
    deck_path.write_text(text)
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", str(deck_path)], cwd=folder,
                                stdout=log, stderr=subprocess.STDOUT, timeout=timeout_s)
    log_text = log_path.read_text(errors="replace")
    bad = [line for line in log_text.splitlines()
           if line.lower().startswith(("error", "fatal")) or "timestep too small" in line
           or "simulation interrupted" in line.lower()]
    if result.returncode != 0 or bad:
        tail = "\n".join(bad[:5] or log_text.splitlines()[-10:])
        raise SimulationError(f"ngspice failed on {deck_path} (exit {result.returncode}):\n{tail}")
    return log_text
