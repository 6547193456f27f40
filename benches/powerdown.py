#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# powerdown.py  Whole-circuit power-down current, logic as cells
# ----------------------------------------------------------------------------
import pathlib
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from wadil import measure, rawfile, spice  # noqa: E402

REF_FREQUENCY = 20.33e6
REF_PERIOD    = 1 / REF_FREQUENCY
RESET_END     = 100e-9
FIRST         = 0.3e-6
CYCLES        = 10
STOP          = FIRST + (CYCLES + 1) * REF_PERIOD
LOGIC_CELLS   = "build/logic/band_search_cells.sp"


def body(vdd):
    half = REF_PERIOD / 2
    return f"""
* ============================================================================
* Supply and pins
* ============================================================================
* pd and data are high from the start, and the reference keeps running
vsupply vdd 0 {vdd}
vref    ref_src  0 pulse(0 {vdd} 10n 100p 100p {half - 100e-12:.5e} {REF_PERIOD:.5e})
rref    ref_src  ref 50
vdata   data     0 {vdd}
vpd     pd       0 {vdd}
vsearch search   0 0
vrst    rst_src  0 pwl(0 0 {RESET_END:.3e} 0 {RESET_END + 200e-12:.4e} {vdd})
rrst    rst_src  rst_n 1k

* ============================================================================
* Macro, match and band search cells
* ============================================================================
xtop vdd 0 ref data pd search rst_n rf ready
+ lclk ring_clk pd_l search_l rst_n_l
+ code_l4 code_l3 code_l2 code_l1 code_l0 ready_l searching_l park_l window_l vdd_core wadil
xboard rf load vdd 0 board
xlogic lclk ring_clk rst_n_l pd_l search_l
+ code_l4 code_l3 code_l2 code_l1 code_l0 ready_l searching_l park_l window_l
+ vdd 0 vdd_core band_search_cells
"""


def control():
    return f"""option method=gear reltol=1e-3
save i(vsupply) v(code_l4) v(code_l0) v(xtop.p8) v(xtop.p6)
tran 1n {STOP:.4e}
set filetype=binary
write powerdown.raw
"""


def main():
    corner = spice.corner()
    folder = spice.workdir("powerdown")
    subprocess.run(["make", "-s", LOGIC_CELLS], cwd=spice.ROOT, check=True)

    text = spice.deck("Wadil power-down bench", body(corner["vdd"]), control(),
                      includes=["spice/ring.sp", "spice/wadil.sp", "benches/board.sp", LOGIC_CELLS],
                      kit_cells=True)
    spice.run(text, folder, "powerdown")
    data = rawfile.read(folder / "powerdown.raw")
    time = data["time"]

    supply = measure.mean_current_ua(time, -data["i(vsupply)"], FIRST, FIRST + CYCLES * REF_PERIOD)
    print(f"supply_ua = {supply:.3f}")


if __name__ == "__main__":
    main()
