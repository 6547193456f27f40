# ----------------------------------------------------------------------------
# test_logic.py  Band search reset test, cell netlist and d_cosim
# ----------------------------------------------------------------------------
import os
import pathlib
import re
import shutil
import subprocess

import numpy as np

ROOT      = pathlib.Path(__file__).resolve().parent.parent
RTL       = ROOT / "rtl" / "band_search.sv"
BENCH     = ROOT / "benches" / "logic" / "search_logic_tb.sv"
COSIM     = ROOT / "tests" / "logic" / "reset_code.sp"
CELLS     = ROOT / "build" / "logic" / "band_search.v"
KIT_CELLS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / \
    "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"

RUN_LIMIT_S  = 600
WAKE_UPS     = 500
PULSES       = 100
PRESET_CODE  = 9


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not on PATH"
    return path


def figure(name, text):
    match = re.search(rf"^{name} = (\d+)", text, re.MULTILINE)
    assert match, f"no '{name} = N' line in the bench output:\n{text[-3000:]}"
    return int(match.group(1))


def run_bench(folder, sources, defines=()):
    program = folder / "search_logic_tb.vvp"
    compiled = subprocess.run(
        [tool("iverilog"), "-g2012", "-Wall", *[f"-D{d}" for d in defines],
         "-s", "search_logic_tb", "-o", str(program), *map(str, sources)],
        capture_output=True, text=True, timeout=RUN_LIMIT_S)
    assert compiled.returncode == 0, compiled.stderr
    run = subprocess.run([tool("vvp"), "-n", str(program)], capture_output=True, text=True,
                         timeout=RUN_LIMIT_S, cwd=folder)
    assert run.returncode == 0, run.stdout[-3000:] + run.stderr
    return run.stdout


def check_bench(text):
    misses = "\n".join(line for line in text.splitlines() if line.startswith(("miss", "unknown")))
    assert figure("unknown_outputs", text) == 0, misses
    assert figure("failures", text) == 0, misses
    assert figure("wake_ups", text) >= WAKE_UPS
    assert figure("pulses_caught", text) == PULSES


# ============================================================================
# search_logic testbench on the RTL
# ============================================================================
def test_reset_test_on_rtl(tmp_path):
    check_bench(run_bench(tmp_path, [RTL, BENCH]))


# ============================================================================
# Same bench on the synthesised cells
# ============================================================================
# The core cannot be forced here and has no counter clear to watch, but the
# cells must reset from time zero to the default code of 16 and search as the
# RTL does.
def test_reset_test_on_cells(tmp_path):
    assert CELLS.exists(), f"{CELLS} is missing; run make all"
    sources = [CELLS, KIT_CELLS / "sg13g2_udp.v", KIT_CELLS / "sg13g2_stdcell.v", BENCH]
    check_bench(run_bench(tmp_path, sources, defines=["GATES"]))


# ============================================================================
# Reset code through d_cosim
# ============================================================================
def test_reset_code_through_cosim(tmp_path):
    compiled = subprocess.run(
        [tool("iverilog"), "-g2012", f"-Pband_search.RESET_CODE={PRESET_CODE}",
         "-o", str(tmp_path / "band_search.vvp"), str(RTL)],
        capture_output=True, text=True, timeout=RUN_LIMIT_S)
    assert compiled.returncode == 0, compiled.stderr
    deck = tmp_path / "reset_code.sp"
    deck.write_text(COSIM.read_text())
    run = subprocess.run([tool("ngspice"), "-b", str(deck)], capture_output=True, text=True,
                         timeout=RUN_LIMIT_S, cwd=tmp_path)
    log = run.stdout + run.stderr
    assert run.returncode == 0 and "error" not in log.lower(), log[-3000:]

    data = np.loadtxt(tmp_path / "reset_code.txt")
    time = data[:, 0]
    levels = data[:, 1::2]
    for at in (5e-9, 100e-9, 250e-9, 450e-9):
        row = levels[np.searchsorted(time, at)]
        assert np.all((row < 0.1) | (row > 1.1)), f"undefined output at {at * 1e9:.0f} ns: {row}"
        bits = row > 0.6
        code = sum(int(bit) << (4 - n) for n, bit in enumerate(bits[:5]))
        assert code == PRESET_CODE, f"code {code} at {at * 1e9:.0f} ns"
        assert not bits[5:].any(), f"ready, searching, park or window high at {at * 1e9:.0f} ns"


# ============================================================================
# search_logic bench on broken runs
# ============================================================================
# The bench runs from a copy of the tree, with the RTL or the testbench
# swapped for a small stand-in, and must fail whenever its figures cannot be
# read.
SEARCH_BENCH = ROOT / "benches" / "search_logic.py"

STAND_IN = """`timescale 1ns / 1ps
module search_logic_tb;
    initial begin
{lines}
        $finish;
    end
endmodule
"""


def search_bench_copy(tmp_path, rtl=None, lines=None):
    (tmp_path / "rtl").mkdir()
    (tmp_path / "benches" / "logic").mkdir(parents=True)
    shutil.copy(SEARCH_BENCH, tmp_path / "benches")
    (tmp_path / "rtl" / "band_search.sv").write_text(rtl if rtl is not None else RTL.read_text())
    bench = tmp_path / "benches" / "logic" / "search_logic_tb.sv"
    if lines is None:
        shutil.copy(ROOT / "benches" / "logic" / "search_logic_tb.sv", bench)
    else:
        bench.write_text(STAND_IN.format(lines="\n".join(f'        $display("{line}");' for line in lines)))
    return subprocess.run([tool("python3"), str(tmp_path / "benches" / "search_logic.py")],
                          capture_output=True, text=True, timeout=RUN_LIMIT_S,
                          env={**os.environ, "SIGNOFF_DIR": str(tmp_path / "run")})


def test_search_bench_fails_on_compile_error(tmp_path):
    run = search_bench_copy(tmp_path, rtl=RTL.read_text().replace("endmodule", "endmodul", 1))
    assert run.returncode != 0
    assert "failures =" not in run.stdout


def test_search_bench_fails_on_missing_figure(tmp_path):
    run = search_bench_copy(tmp_path, lines=["failures = 0"])
    assert run.returncode != 0
    assert "unknown_outputs" in run.stderr


def test_search_bench_fails_on_unparsed_figure(tmp_path):
    run = search_bench_copy(tmp_path, lines=["failures = x", "unknown_outputs = 0"])
    assert run.returncode != 0


def test_search_bench_fails_on_unknown_line(tmp_path):
    run = search_bench_copy(tmp_path, lines=["failures = 0", "unknown_outputs = 0", "done"])
    assert run.returncode != 0


def test_search_bench_passes_failed_checks_on(tmp_path):
    # failed checks are for the sign-off to judge, so the run itself succeeds
    run = search_bench_copy(tmp_path, lines=["miss: 1.000 ns code 3, nearest 4",
                                             "failures = 3", "unknown_outputs = 7"])
    assert run.returncode == 0, run.stderr
    assert figure("failures", run.stdout) == 3
    assert figure("unknown_outputs", run.stdout) == 7
