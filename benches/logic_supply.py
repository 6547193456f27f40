#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# logic_supply.py  Supply current of the band search cells, as the glue clocks them
# ----------------------------------------------------------------------------
# The whole-circuit benches run the band search as RTL through d_cosim, which
# draws no supply current. This deck gives the current that the synthesised
# cells add to the macro: two copies of the glue side by side on their own
# supplies, one driving the cells (the netlist that make logic writes, on vdd
# and on vdd_core through the glue's header) and one whose logic-side inputs
# are tied to the levels the cells hold once the lock count is done, with
# nothing on its logic-side outputs, as the d_cosim bridges leave them. Both
# see the same pins: a release, no search, and data rising when the transmit
# bench's data starts. The difference of the two supply currents over the
# transmit bench's data-high window is what the cells add to that bench's
# supply current, their clock and input pins charged by the glue's drivers
# included.
#
# The cells are the synthesis netlist, which has no clock tree; the netlist
# writer puts one buf_8 in place of the gated core clock's tree, and the
# routed block's buffers on lclk itself are not counted.
import pathlib
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches.timeline import (CARRIER_FIRST, CARRIER_LAST, DATA_START, REF_PERIOD, RELEASE,  # noqa: E402
                              RESET_HIGH, RESET_LOW, pwl)
from wadil import bench, measure, rawfile, spice  # noqa: E402

# ============================================================================
# Timeline
# ============================================================================
# the transmit bench's pins and its supply window over the two leading ones
FIRST         = CARRIER_FIRST
LAST          = CARRIER_LAST
STOP          = LAST + 5e-9

# the count to ready after release, for the figure while the core runs
COUNT_FIRST   = RELEASE + 0.5e-6
COUNT_LAST    = RELEASE + 2.5e-6

LOGIC_CELLS   = "build/logic/band_search_cells.sp"

# the reset code of the synthesised register, and where the tied glue holds
# the code lines: 16 is 10000
RESET_CODE    = 16

SAVED = ["i(vsup_cells)", "i(vsup_bare)", "v(xlogic.lock_done)", "v(lclk_c)", "v(pd_c)"]


def glue_instance(side, supply, logic_ports):
    return (f"xglue_{side} ref_{side} data_{side} pd_{side} search_{side} rst_n_{side} ready_{side}\n"
            f"+ refl_{side} run_{side} close_{side} close_b_{side} den_{side} vpre_{side} 0\n"
            f"+ c4_{side} c3_{side} c2_{side} c1_{side} c0_{side}\n"
            f"+ {logic_ports}\n"
            f"+ vdd_core_{side} {supply} 0 glue")


def body(vdd):
    half = REF_PERIOD / 2
    code_bits = [(RESET_CODE >> bit) & 1 for bit in (4, 3, 2, 1, 0)]
    tied_code = " ".join("vdd_bare" if bit else "0" for bit in code_bits)
    pins = []
    for side in ("c", "bare"):
        pins += [f"rref_{side}    ref_src  ref_{side}    50",
                 f"rdata_{side}   data_src data_{side}   50",
                 f"rpd_{side}     pd_src   pd_{side}     1k",
                 f"rsearch_{side} 0        search_{side} 1k",
                 f"rrst_{side}    rst_src  rst_n_{side}  1k"]
    pins_text = "\n".join(pins)
    cells_ports = ("lclk_c ring_clk_c pd_l_c search_l_c rst_n_l_c\n"
                   "+ code_l4_c code_l3_c code_l2_c code_l1_c code_l0_c ready_l_c searching_l_c park_l_c window_l_c")
    bare_ports = ("lclk_bare ring_clk_bare pd_l_bare search_l_bare rst_n_l_bare\n"
                  f"+ {tied_code} 0 0 0 0")
    return f"""
* ============================================================================
* Supplies and pins
* ============================================================================
* Each glue has its own supply; the pin sources are shared, each pin through
* its own resistor. The search pin is held low and the ring tap is still.
vsup_cells vdd_c    0 {vdd}
vsup_bare  vdd_bare 0 {vdd}
vref       ref_src  0 pulse(0 {vdd} 10n 100p 100p {half - 100e-12:.5e} {REF_PERIOD:.5e})
vdata      data_src 0 {pwl([(DATA_START, 1)], vdd, start=0)}
vpd        pd_src   0 {pwl([(RELEASE, 0)], vdd, start=1)}
vrst       rst_src  0 {pwl([(RESET_LOW, 0), (RESET_HIGH, 1)], vdd, start=1)}
{pins_text}

* ============================================================================
* Glue with the band search cells
* ============================================================================
{glue_instance("c", "vdd_c", cells_ports)}
xlogic lclk_c ring_clk_c rst_n_l_c pd_l_c search_l_c
+ code_l4_c code_l3_c code_l2_c code_l1_c code_l0_c ready_l_c searching_l_c park_l_c window_l_c
+ vdd_c 0 vdd_core_c band_search_cells

* ============================================================================
* Glue alone, its logic-side inputs tied as the cells hold them after the count
* ============================================================================
* code {RESET_CODE}; no search has run, so no ready, search, park or window
{glue_instance("bare", "vdd_bare", bare_ports)}
"""


# At a 10 ns step limit ngspice stopped with 'timestep too small' at a
# reference edge during the count; at 1 ns the deck takes about 16 CPU
# minutes at tt.
def control():
    return f"""option method=gear reltol=1e-3 klu
save {" ".join(SAVED)}
tran 1n {STOP:.4e} 0 1n
rusage
set filetype=binary
write logic_supply.raw
"""


def logic_supply(vdd, folder):
    """Current the cells add, data high after the lock count, and while the core counts (uA)."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    subprocess.run(["make", "-s", LOGIC_CELLS], cwd=spice.ROOT, check=True)
    text = spice.deck("Band search cells' supply current", body(vdd), control(), blocks=["glue"],
                      includes=[LOGIC_CELLS], kit_cells=True)
    spice.run(text, folder, "logic_supply")
    data = rawfile.read(folder / "logic_supply.raw", names=SAVED)
    time = data["time"]

    # no search has run, so ready stays low; the core's lock count ends instead
    done = measure.crossings(time, data["v(xlogic.lock_done)"], vdd / 2)
    if done.size == 0 or done[0] > FIRST:
        raise measure.MeasurementError("the cells' lock count did not end before the supply window")
    added = -data["i(vsup_cells)"] + data["i(vsup_bare)"]
    return dict(logic_supply_ua=measure.mean_current_ua(time, added, FIRST, LAST),
                logic_count_ua=measure.mean_current_ua(time, added, COUNT_FIRST, COUNT_LAST),
                logic_lock_done_us=(done[0] - RELEASE) * 1e6)


def main():
    corner = spice.corner()
    figures = logic_supply(corner["vdd"], spice.workdir("logic_supply"))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    bench.run("logic_supply", main)
