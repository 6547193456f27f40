#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# crossings.py  Block benches at the crossings of the ranges
# ----------------------------------------------------------------------------
"""Usage: crossings.py OUT_DIR [BENCH ...]

Runs each block's shortest bench once at every crossing that wadil/spice.py
lists (slow transistors cold at high supply, fast transistors hot at low
supply, and each process with the other end's passives), with the extracted
ring from make layout and signoff extract, and prints one table. It runs
outside the sign-off, and its results are recorded in the design notes.
"""
import concurrent.futures
import os
import pathlib
import re
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from wadil import spice  # noqa: E402

BENCHES = {
    "reach":    "benches/reach.py",
    "combiner": "benches/blocks/combiner_bench.py",
    "powerup":  "benches/blocks/powerup.py",
    "filter":   "benches/filter.py",
}
EXTRACTED = spice.ROOT / "build/extracted/ring.spice"
FIGURE = re.compile(r"^\s*([a-z_][a-z_0-9]*)\s*[= ]\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")
WORKERS = int(os.environ.get("CROSSING_WORKERS", "4"))


def run(bench, crossing, out):
    folder = out / f"{bench}_{crossing}"
    folder.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, SIGNOFF_CORNER=crossing, SIGNOFF_DIR=str(folder),
               SIGNOFF_NETLIST=str(EXTRACTED))
    result = subprocess.run([sys.executable, BENCHES[bench]], cwd=spice.ROOT, env=env,
                            capture_output=True, text=True)
    (folder / "output.txt").write_text(result.stdout + result.stderr)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    status = "ran" if result.returncode == 0 else f"failed (exit {result.returncode})"
    return bench, crossing, status, figures


def main():
    if len(sys.argv) < 2:
        raise SystemExit(__doc__)
    out = pathlib.Path(sys.argv[1]).resolve()
    benches = sys.argv[2:] or list(BENCHES)
    unknown = [b for b in benches if b not in BENCHES]
    if unknown:
        raise SystemExit(f"unknown bench {', '.join(unknown)}; known: {', '.join(BENCHES)}")
    if not EXTRACTED.exists():
        raise SystemExit(f"{EXTRACTED} is missing; run make layout and signoff extract first")

    jobs = [(b, c) for b in benches for c in spice.CROSSINGS]
    failed = 0
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        for bench, crossing, status, figures in pool.map(lambda job: run(*job, out), jobs):
            print(f"== {bench} at {crossing}: {status}")
            for name, value in figures.items():
                print(f"   {name} = {value:.6g}")
            failed += status != "ran"
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
