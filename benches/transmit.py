#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# transmit.py  Whole-circuit wake-up and OOK run
# ----------------------------------------------------------------------------
import pathlib
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches import logic_supply  # noqa: E402
from benches import loop as loop_bench  # noqa: E402
from benches import reach  # noqa: E402
from benches.timeline import (BIT_TIME, CARRIER_FIRST, CARRIER_LAST, DATA_START, REF_FREQUENCY,  # noqa: E402
                              REF_PERIOD, RELEASE, RESET_HIGH, RESET_LOW, pwl)
from wadil import bench, measure, model, rawfile, spice  # noqa: E402

# ============================================================================
# Timeline
# ============================================================================
PATTERN       = [1, 1, 0, 1]
OFFSETS       = [20.33e6, 40.66e6, 101.65e6]

REF_FIRST     = 10e-9 + 50e-12                 # first rising reference crossing

# the last bit is decided over its middle half, so the run ends there
STOP          = DATA_START + (len(PATTERN) - 0.25) * BIT_TIME + 5e-9

VPRE_BAND     = 0.01

# Step control. Gear at reltol 1e-3 with a 20 ps limit holds the ring period
# averaged over one reference cycle within 0.6 ps and the output power within
# 0.25 dB of a tight reference, and keeps the TSPC divider from skipping a
# state (at 150 ps it divided by four). The KLU solver took 244 s against 271 s
# for the default sparse one over the first 0.6 us of this deck at tt, with
# the same time points.
MAX_STEP      = 20e-12

# The run starts from an operating point at full supply with pd high and the
# precharged filter nodes held at vpre by .ic, as a long power-down leaves
# them. Starting with uic instead left the inner nodes of the rppd and MIM
# models at 0 V, which emptied the filter to 0.1 V in the first step. rshunt
# (1 pA/V) lets that operating point converge at the slow corner, where the
# combiner's source node floats between off devices.
PRECHARGED    = ["xtop.vctrl", "xtop.vpre", "xtop.xloop.r1in", "xtop.xloop.node1", "xtop.xloop.low"]

SAVED = ["v(load)", "v(rf)", "v(xtop.xcomb.tail)", "i(vsupply)", "v(pd)", "v(xtop.p0)",
         "v(xtop.tap2)", "v(xtop.div)", "v(xtop.vctrl)", "v(xtop.vpre)", "v(xtop.inj)"]


def data_steps(start=DATA_START):
    steps, level = [], 0
    for index, bit in enumerate(PATTERN):
        if bit != level:
            steps.append((start + index * BIT_TIME, bit))
            level = bit
    return steps


# ============================================================================
# Deck
# ============================================================================
def body(vdd, release=RELEASE, data=True, search=None, data_start=DATA_START, pd_steps=()):
    """Pins, macro, match and RTL; search is the (start, width) of a search pulse.

    pd falls at release and then follows pd_steps, (time, level) pairs.
    """
    half = REF_PERIOD / 2
    data_source = pwl(data_steps(data_start), vdd) if data else "0"
    search_source = pwl([(search[0], 1), (search[0] + search[1], 0)], vdd) if search else "0"
    return f"""
* ============================================================================
* Supply and pins
* ============================================================================
vsupply vdd 0 {vdd}
vref    ref_src    0 pulse(0 {vdd} 10n 100p 100p {half - 100e-12:.5e} {REF_PERIOD:.5e})
rref    ref_src    ref 50
vdata   data_src   0 {data_source}
rdata   data_src   data 50
vpd     pd_src     0 {pwl([(release, 0), *pd_steps], vdd, start=1)}
rpd     pd_src     pd 1k
vsearch search_src 0 {search_source}
rsearch search_src search 1k
vrst    rst_src    0 {pwl([(RESET_LOW, 0), (RESET_HIGH, 1)], vdd, start=1)}
rrst    rst_src    rst_n 1k

* ============================================================================
* Macro and off-chip match
* ============================================================================
xtop vdd 0 ref data pd search rst_n rf ready
+ lclk ring_clk pd_l search_l rst_n_l
+ code_l4 code_l3 code_l2 code_l1 code_l0 ready_l searching_l park_l window_l vdd_core wadil
xboard rf load vdd 0 board
.ic {" ".join(f"v({node})={vdd / 2:.4f}" for node in PRECHARGED)}

* ============================================================================
* Band search RTL through d_cosim
* ============================================================================
abridge_in  [lclk ring_clk rst_n_l pd_l search_l] [d_lclk d_ring d_rst d_pd d_search] bridge_in
acosim      [d_lclk d_ring d_rst d_pd d_search]
+           [d_c4 d_c3 d_c2 d_c1 d_c0 d_ready d_searching d_park d_window] band_search_rtl
abridge_out [d_c4 d_c3 d_c2 d_c1 d_c0 d_ready d_searching d_park d_window]
+           [code_l4 code_l3 code_l2 code_l1 code_l0 ready_l searching_l park_l window_l] bridge_out
* Between in_low and in_high the bridge gives an unknown, and Verilog takes both
* 0 to x and x to 1 as rising edges, so a time step inside that band counted a
* clock edge twice. Both thresholds sit at vdd/2 to avoid it.
.model bridge_in  adc_bridge in_low={0.5 * vdd} in_high={0.5 * vdd} rise_delay=10p fall_delay=10p
.model bridge_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2}
+ t_rise=100p t_fall=100p input_load=1f
.model band_search_rtl d_cosim simulation="ivlng" sim_args=["band_search.vvp"] delay=10p
"""


def control(saved=SAVED, stop=STOP, max_step=MAX_STEP, name="transmit"):
    return f"""option method=gear reltol=1e-3 rshunt=1e12 klu
set xtrtol=7
save {" ".join(saved)}
tran 1n {stop:.4e} 0 {max_step:.3e}
rusage
set filetype=binary
write {name}.raw
"""


def print_analysis_time(log):
    """The run's CPU time as ngspice's rusage reports it."""
    cpu = [line for line in log.splitlines() if "Total analysis time" in line]
    if cpu:
        print(f"analysis_s = {float(cpu[-1].split('=')[1]):.1f}")


def whole_circuit_run(folder, name, title, deck_body, deck_control, saved, rtl_options=()):
    """Elaborate the band search RTL for d_cosim, run the whole circuit, read its raw file."""
    subprocess.run(["iverilog", "-g2012", *rtl_options, "-o", str(folder / "band_search.vvp"),
                    str(spice.ROOT / "rtl/band_search.sv")], check=True)
    text = spice.deck(title, deck_body, deck_control,
                      includes=["spice/ring.sp", "spice/wadil.sp", "benches/board.sp"],
                      kit_cells=True)
    log = spice.run(text, folder, name)
    return log, rawfile.read(folder / f"{name}.raw", names=saved)


# ============================================================================
# Model wake-up
# ============================================================================
def divider_phase(edges):
    """Divider rising edges against the reference's rising edges (s, in [0, T))."""
    return (np.asarray(edges) - REF_FIRST) % REF_PERIOD


def start_lag(time, div, vdd, release, settled_lag):
    """The divider's first edge after release, against where it settles, in the model's lag.

    Delays from the reference pin to the XOR fall out of the difference, so
    the settled lag of the model is added back to place it on the model's
    scale.
    """
    edges = measure.crossings(time, div, vdd / 2)
    first = edges[edges > release]
    tail = edges[(edges > DATA_START - 1e-6) & (edges < DATA_START)]
    if first.size == 0 or tail.size < 5:
        raise measure.MeasurementError("too few divider edges to place the model's start")
    turn = np.exp(2j * np.pi * divider_phase(tail) / REF_PERIOD)
    settled = np.angle(np.mean(turn)) * REF_PERIOD / (2 * np.pi)
    lag = (divider_phase(first[0]) - settled + REF_PERIOD / 2) % REF_PERIOD - REF_PERIOD / 2
    return lag + settled_lag


# ============================================================================
# Measurement
# ============================================================================
def released(time, data, vdd):
    """Release time and vctrl there, checked to start from the power-down steady state."""
    release = measure.crossings(time, data["v(pd)"], vdd / 2, rising=False)[0]
    at_release = time <= release
    vctrl = data["v(xtop.vctrl)"][at_release][-1]
    vpre = data["v(xtop.vpre)"][at_release][-1]
    if abs(vctrl / vpre - 1) > VPRE_BAND or abs(vpre / (vdd / 2) - 1) > VPRE_BAND:
        raise measure.MeasurementError(f"vctrl {vctrl:.4f} V and vpre {vpre:.4f} V are not both "
                                       f"within 1 % of half the supply at release")
    return release, vctrl


def wakeup_only(vdd, folder, code):
    """Release with data low to the end of the wake-up window, and no model."""
    log, data = whole_circuit_run(folder, "transmit", "Wadil wake-up bench", body(vdd, data=False),
                                  control(stop=DATA_START), SAVED, [f"-Pband_search.RESET_CODE={code}"])
    time = data["time"]
    release, _ = released(time, data, vdd)
    wakeup = measure.wakeup_time(time, data["v(xtop.p0)"], release, REF_PERIOD)
    divide_errors = measure.divide_errors(time, data["v(xtop.tap2)"], data["v(xtop.div)"],
                                          release + REF_PERIOD, DATA_START)
    for name, value in [("band_code", code), ("wakeup_us", wakeup * 1e6), ("divide_errors", divide_errors)]:
        print(f"{name} = {value:.6g}")
    print_analysis_time(log)


def main():
    corner = spice.corner()
    vdd = corner["vdd"]
    folder = spice.workdir("transmit")

    # Band code by the search's rule from a ring pre-run, set as the register's reset code
    code, measured, _ = reach.pick_code(vdd, folder)
    if "--wakeup" in sys.argv[1:]:
        wakeup_only(vdd, folder, code)
        return

    # The model's block runs and the band search cells' deck go alongside the
    # whole-circuit run, one ngspice at a time. The cells' deck runs where the
    # active-current row is stated, at tt.
    (folder / "model").mkdir(exist_ok=True)
    with ThreadPoolExecutor(max_workers=1) as pool:
        blocks = pool.submit(loop_bench.block_loop, vdd, folder / "model", picked=(code, measured))
        cells = pool.submit(logic_supply.logic_supply, vdd, folder / "logic") if corner["name"] == "tt" else None
        log, data = whole_circuit_run(folder, "transmit", "Wadil transmit bench", body(vdd), control(),
                                      SAVED, [f"-Pband_search.RESET_CODE={code}"])
        loop, _, _ = blocks.result()
        logic = cells.result() if cells else None
    time = data["time"]

    release, vctrl = released(time, data, vdd)

    # Wake-up with data low, and the divider's count over the whole run
    awake = time <= DATA_START
    wakeup = measure.wakeup_time(time[awake], data["v(xtop.p0)"][awake], release, REF_PERIOD)
    divide_errors = measure.divide_errors(time, data["v(xtop.tap2)"], data["v(xtop.div)"],
                                          release + REF_PERIOD, STOP)

    # Carrier over the two leading ones, a 667 ns window
    first, last = CARRIER_FIRST, CARRIER_LAST
    frequency = measure.carrier_frequency(time, data["v(load)"], first, last, REF_PERIOD)
    error = measure.carrier_error_ppm(frequency, REF_FREQUENCY)
    power = measure.output_power_dbm(time, data["v(load)"], first, last)
    supply = measure.mean_current_ua(time, -data["i(vsupply)"], first, last)
    sidebands = measure.carrier_sidebands_dbc(time, data["v(load)"], first, last, OFFSETS)
    trough = measure.trough(time, data["v(rf)"], first, last)
    cascode = measure.peak(time, data["v(rf)"] - data["v(xtop.xcomb.tail)"], first, last)

    # Model wake-up from the block runs, started where the divider starts here
    lag = start_lag(time, data["v(xtop.div)"], vdd, release, model.settled(loop).lag)
    modelled = model.wakeup_time(model.transient(loop, loop_bench.WAKEUP_CYCLES, lag), loop.ref_period)

    # OOK bits from the load envelope
    decided = measure.bit_decisions(time, data["v(load)"], DATA_START, BIT_TIME, len(PATTERN))
    errors = measure.bit_errors(decided, PATTERN)

    figures = [
        ("band_code", code),
        ("vctrl_at_release_v", vctrl),
        ("wakeup_us", wakeup * 1e6),
        ("model_wakeup_us", modelled * 1e6),
        ("model_start_lag_ns", lag * 1e9),
        ("wakeup_error_pct", 100 * abs(modelled / wakeup - 1)),
        ("divide_errors", divide_errors),
        ("carrier_error_ppm", abs(error)),
        ("pout_dbm", power),
        ("supply_ua", supply),
        *([*logic.items(), ("supply_with_logic_ua", supply + logic["logic_supply_ua"])] if logic else []),
        ("bit_errors", errors),
        ("ref_sideband_dbc", measure.worse_side_dbc(sidebands[0])),
        ("double_ref_sideband_dbc", measure.worse_side_dbc(sidebands[1])),
        ("ring_sideband_dbc", measure.worse_side_dbc(sidebands[2])),
        ("pad_trough_v", trough),
        ("cascode_vds_peak_v", cascode),
    ]
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    print_analysis_time(log)
    if divide_errors:
        raise measure.MeasurementError(f"the divider missed its count of five in {divide_errors} "
                                       "reference cycles")


if __name__ == "__main__":
    bench.run("transmit", main)
