# ----------------------------------------------------------------------------
# raw_cases.py  Small ngspice raw files for the reader tests
# ----------------------------------------------------------------------------
import pathlib
import shutil
import subprocess

import numpy as np

DECK = pathlib.Path(__file__).resolve().parent / "tiny_rc.sp"


def header(names, points, flags="real", title="* raw case"):
    lines = [
        f"Title: {title}",
        "Date: none",
        "Plotname: Transient Analysis",
        f"Flags: {flags}",
        f"No. Variables: {len(names)}",
        f"No. Points: {points}",
        "Variables:",
    ]
    for index, name in enumerate(names):
        kind = "time" if name == "time" else ("current" if name.startswith("i(") else "voltage")
        lines.append(f"\t{index}\t{name}\t{kind}")
    return "\n".join(lines) + "\n"


def ramp_case(points=50):
    time = np.linspace(0, 1e-9, points)
    return {"time": time, "v(out)": 2 * time / 1e-9, "i(vsup)": np.full(points, -1e-4)}


def write_binary(path, vectors, points=None):
    names = list(vectors)
    values = np.column_stack([vectors[name] for name in names]).astype("<f8")
    count = values.shape[0] if points is None else points
    path.write_bytes(header(names, count).encode() + b"Binary:\n" + values.tobytes())
    return path


def write_ascii(path, vectors):
    names = list(vectors)
    values = np.column_stack([vectors[name] for name in names])
    lines = [header(names, values.shape[0]) + "Values:"]
    for point, row in enumerate(values):
        lines.append(f" {point}\t{row[0]:.15e}")
        lines += [f"\t{value:.15e}" for value in row[1:]]
        lines.append("")
    path.write_text("\n".join(lines) + "\n")
    return path


# ----------------------------------------------------------------------------
# Broken files
# ----------------------------------------------------------------------------

def write_truncated(path):
    write_binary(path, ramp_case())
    data = path.read_bytes()
    path.write_bytes(data[:len(data) - 8 * 3 * 10 - 5])
    return path


def write_garbled(path):
    text = header(list(ramp_case()), 50).replace("No. Points: 50", "No. Points: fifty")
    path.write_bytes(text.encode() + b"Binary:\n" + bytes(8 * 3 * 50))
    return path


def write_unknown(path):
    path.write_text("time,v(out)\n0,0\n1e-9,2\n")
    return path


def write_complex(path):
    text = header(["frequency", "v(out)"], 2, flags="complex")
    path.write_bytes(text.encode() + b"Binary:\n" + bytes(8 * 4 * 2))
    return path


# ----------------------------------------------------------------------------
# ngspice's own format
# ----------------------------------------------------------------------------

def write_ngspice(folder):
    """Run the tiny RC deck in folder and return its binary and ascii raw files."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise RuntimeError("ngspice is not on the path")
    deck = folder / DECK.name
    shutil.copy(DECK, deck)
    result = subprocess.run([ngspice, "-b", deck.name], cwd=folder,
                            capture_output=True, text=True, timeout=60)
    binary, ascii = folder / "tiny_rc.raw", folder / "tiny_rc_ascii.raw"
    if result.returncode != 0 or not binary.exists() or not ascii.exists():
        raise RuntimeError(f"ngspice failed on {deck}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return binary, ascii
