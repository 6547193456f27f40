#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# search_logic.py  Icarus run of the band search logic bench
# ----------------------------------------------------------------------------
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT    = pathlib.Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "band_search.sv", ROOT / "benches" / "logic" / "search_logic_tb.sv"]
TOP     = "search_logic_tb"
FIGURES = ("failures", "unknown_outputs")

# every line the bench may print, figures apart
KNOWN_LINES = (
    re.compile(r"^miss: "),
    re.compile(r"^unknown: "),
    re.compile(r"^cases: "),
    re.compile(r"^wake_ups = \d+$"),
    re.compile(r"^pulses_caught = \d+ of \d+$"),
    re.compile(r"^\S+:\d+: \$finish called at \d+ \(1ps\)$"),
)
FIGURE_LINE = re.compile(r"^(\w+) = (.*)$")


class BenchError(Exception):
    pass


def tool(name):
    path = shutil.which(name)
    if not path:
        raise BenchError(f"{name} is not on PATH")
    return path


def folder():
    path = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "runs" / "search_logic")).resolve()
    path.mkdir(parents=True, exist_ok=True)
    return path


# ============================================================================
# Compile and run
# ============================================================================
def simulate(work):
    for source in SOURCES:
        if not source.is_file():
            raise BenchError(f"{source} is missing")
    program = work / "search_logic.vvp"
    program.unlink(missing_ok=True)
    compiled = subprocess.run(
        [tool("iverilog"), "-g2012", "-Wall", "-s", TOP, "-o", str(program), *map(str, SOURCES)],
        capture_output=True, text=True, cwd=work)
    (work / "compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not program.is_file():
        raise BenchError(f"iverilog failed (exit {compiled.returncode}):\n{compiled.stderr}")

    run = subprocess.run([tool("vvp"), "-n", str(program)], capture_output=True, text=True, cwd=work)
    (work / "run.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"vvp exited with {run.returncode}:\n{run.stdout[-3000:]}{run.stderr}")
    if re.search(r"error|fatal|sorry", run.stderr, re.IGNORECASE):
        raise BenchError(f"vvp reported:\n{run.stderr}")
    return run.stdout


# ============================================================================
# Figures
# ============================================================================
# Each figure must be printed exactly once as a whole number, and any other
# line must be one the bench is known to print.
def figures(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match and match.group(1) in FIGURES:
            name, value = match.groups()
            if name in found:
                raise BenchError(f"{name} printed twice")
            if not re.fullmatch(r"\d+", value.strip()):
                raise BenchError(f"unparsed figure line: {line}")
            found[name] = int(value)
        elif line.strip() and not any(pattern.match(line) for pattern in KNOWN_LINES):
            raise BenchError(f"unparsed bench line: {line}")
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise BenchError(f"no figure line for {', '.join(missing)}")
    if "$finish called" not in text:
        raise BenchError("the bench did not reach $finish")
    return found


def main():
    try:
        text = simulate(folder())
        values = figures(text)
    except (BenchError, OSError) as error:
        print(f"search_logic: {error}", file=sys.stderr)
        return 1

    for line in text.splitlines():
        if line.startswith(("miss: ", "unknown: ", "cases: ")):
            print(line)
    for name in FIGURES:
        print(f"{name} = {values[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
