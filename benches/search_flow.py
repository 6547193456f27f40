#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# search_flow.py  Band search routed in the stock flow, DRC and slack
# ----------------------------------------------------------------------------
import math
import os
import pathlib
import re
import resource
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
FLOW_HOME = pathlib.Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
LIBERTY = FLOW_HOME / "platforms/ihp-sg13g2/lib"
SDC = ROOT / "flow/search/constraint.sdc"
STA_SCRIPT = ROOT / "scripts/search_flow_sta.tcl"

# Liberty of each corner, as the flow's SLOW_LIB_FILES and FAST_LIB_FILES
CORNERS = {
    "slow": LIBERTY / "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": LIBERTY / "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

# Every step gets a fixed cap of several times its usual run time
FLOW_TIMEOUT = 1200
STA_TIMEOUT = 300


class BenchError(RuntimeError):
    pass


# ============================================================================
# Flow
# ============================================================================
def work_folder():
    if os.environ.get("SIGNOFF_DIR"):
        return pathlib.Path(os.environ["SIGNOFF_DIR"]) / "flow"
    return ROOT / "build/flow/search"


def run_flow(work):
    log = work.parent / "search_flow.log"
    work.parent.mkdir(parents=True, exist_ok=True)
    with open(log, "w") as stream:
        try:
            result = subprocess.run(["bash", str(ROOT / "scripts/search_flow.sh"), str(work)],
                                    cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT,
                                    timeout=FLOW_TIMEOUT)
        except subprocess.TimeoutExpired:
            raise BenchError(f"flow did not finish in {FLOW_TIMEOUT} s, see {log}")
    if result.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-30:]
        raise BenchError(f"flow exited with {result.returncode}, see {log}:\n" + "\n".join(tail))


def need(path):
    if not path.is_file():
        raise BenchError(f"missing flow output {path}")
    return path


# ============================================================================
# Detailed route
# ============================================================================
def last_count(text, pattern, what):
    counts = re.findall(pattern, text, flags=re.MULTILINE)
    if not counts:
        raise BenchError(f"route log has no {what} line")
    return int(counts[-1])


def route_figures(reports, logs):
    report = need(reports / "5_route_drc.rpt").read_text(errors="replace")
    log = need(logs / "5_2_route.log").read_text(errors="replace")

    if "DRT-0198" not in log:
        raise BenchError("route log does not report that detailed routing completed")

    # every entry of the report opens with this line
    violations = len(re.findall(r"^violation type: ", report, flags=re.MULTILINE))
    lines = [line for line in report.splitlines() if line.strip()]
    if lines and not lines[0].startswith("violation type: "):
        raise BenchError(f"DRC report starts with an unknown line: {lines[0]!r}")

    logged = last_count(log, r"DRT-0199\]\s+Number of violations = (\d+)\.", "violation count")
    if logged != violations:
        raise BenchError(f"DRC report lists {violations} violations and the route log {logged}")

    antennas = last_count(log, r"ANT-0002\] Found (\d+) net violations\.", "antenna count")
    return violations, antennas


# ============================================================================
# Static timing, one session a corner
# ============================================================================
def corner_slack(name, liberty, results, folder):
    env = dict(os.environ,
               SEARCH_LIBERTY=str(need(liberty)),
               SEARCH_ODB=str(need(results / "6_final.odb")),
               SEARCH_SPEF=str(need(results / "6_final.spef")),
               SEARCH_SDC=str(need(SDC)))
    log = folder / f"sta_{name}.log"
    try:
        result = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", "1",
                                 "-exit", str(STA_SCRIPT)],
                                cwd=folder, env=env, capture_output=True, text=True,
                                timeout=STA_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name} timing did not finish in {STA_TIMEOUT} s")
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{name} timing exited with {result.returncode}, see {log}:\n"
                         + result.stderr.strip())

    figures = dict(re.findall(r"^figure (\w+) (\S+)$", result.stdout, flags=re.MULTILINE))
    if figures.get("library") != liberty.stem:
        raise BenchError(f"{name} timing loaded {figures.get('library')!r}, not {liberty.stem}")
    slacks = {}
    for kind in ("setup", "hold"):
        text = figures.get(f"{kind}_slack")
        try:
            value = float(text)
        except (TypeError, ValueError):
            raise BenchError(f"{name} timing gave no readable {kind} slack ({text!r}), see {log}")
        if not math.isfinite(value):
            raise BenchError(f"{name} {kind} slack is {text}")
        slacks[kind] = value
    return slacks


# ============================================================================
# Bench
# ============================================================================
def main():
    work = work_folder()
    run_flow(work)

    tail = pathlib.Path("ihp-sg13g2/band_search/base")
    results = work / "results" / tail
    route_violations, antenna_violations = route_figures(work / "reports" / tail, work / "logs" / tail)

    figures = [("route_violations", route_violations), ("antenna_violations", antenna_violations)]
    for name, liberty in CORNERS.items():
        slacks = corner_slack(name, liberty, results, work)
        figures += [(f"setup_slack_{name}_ns", f"{slacks['setup']:.4f}"),
                    (f"hold_slack_{name}_ns", f"{slacks['hold']:.4f}"),
                    (f"slack_{name}_ns", f"{min(slacks.values()):.4f}")]

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures.append(("cpu_minutes", f"{(usage.ru_utime + usage.ru_stime) / 60:.2f}"))

    for name, value in figures:
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"search_flow: {error}", file=sys.stderr)
        sys.exit(1)
