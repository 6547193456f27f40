#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# transmit.py  Whole-circuit search, wake-up and OOK run
# ----------------------------------------------------------------------------
import pathlib
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from wadil import measure, rawfile, spice  # noqa: E402

# ============================================================================
# Timeline
# ============================================================================
REF_FREQUENCY = 20.33e6
REF_PERIOD    = 1 / REF_FREQUENCY
BIT_TIME      = 1 / 3e6
# Carrier-on time costs the most, so the pattern holds three ones
PATTERN       = [1, 1, 0, 1, 0, 0, 0, 0]

# The supply ramps up with pd high, as the chip powers up. ngspice finds no
# operating point for the whole circuit at the slow corner, so the run starts
# from zero (uic) and the ramp sets every node.
SUPPLY_RAMP   = 20e-9
RESET_END     = 100e-9
FIRST_RELEASE = 200e-9
SEARCH_START  = 300e-9
SEARCH_WIDTH  = 100e-9
PD_START      = 6.35e-6    # the search parks the ring at 6.21 us at every corner
PD_END        = 6.65e-6
DATA_START    = PD_END + 3.5e-6
STOP          = DATA_START + len(PATTERN) * BIT_TIME + 20e-9

# Step control. Gear at reltol 1e-3 with a 150 ps limit reads the output
# power 0.7 dB low against a 20 ps, reltol 1e-4 run of the combiner block
# bench, and reltol 3e-3 reads it 2.9 dB low, so reltol stays at 1e-3. The
# ring period averaged over five cycles then scatters by 0.6 ps, against the
# 4.9 ps of the wake-up band. A 200 ps limit scatters it by 2.1 ps and runs no
# faster. One corner still needs more than 90 minutes on one core.
MAX_STEP      = 150e-12

PIN_EDGE      = 200e-12


def pwl(points, vdd, start=0):
    """Piecewise-linear pin drive from (time, level) steps with real edges."""
    text = [f"0 {start * vdd}"]
    level = start
    for time, new in points:
        text.append(f"{time:.7e} {level * vdd}")
        text.append(f"{time + PIN_EDGE:.7e} {new * vdd}")
        level = new
    return "pwl(" + " ".join(text) + ")"


def data_steps():
    steps, level = [], 0
    for index, bit in enumerate(PATTERN):
        if bit != level:
            steps.append((DATA_START + index * BIT_TIME, bit))
            level = bit
    if level:
        steps.append((DATA_START + len(PATTERN) * BIT_TIME, 0))
    return steps


def body(vdd):
    half = REF_PERIOD / 2
    return f"""
* ============================================================================
* Supply and pins
* ============================================================================
vsupply vdd 0 pwl(0 0 {SUPPLY_RAMP:.3e} {vdd})
vref    ref_src    0 pulse(0 {vdd} 10n 100p 100p {half - 100e-12:.5e} {REF_PERIOD:.5e})
rref    ref_src    ref 50
vdata   data_src   0 {pwl(data_steps(), vdd)}
rdata   data_src   data 50
vpd     pd_src     0 {pwl([(FIRST_RELEASE, 0), (PD_START, 1), (PD_END, 0)], vdd, start=1)}
rpd     pd_src     pd 1k
vsearch search_src 0 {pwl([(SEARCH_START, 1), (SEARCH_START + SEARCH_WIDTH, 0)], vdd)}
rsearch search_src search 1k
vrst    rst_src    0 {pwl([(RESET_END, 1)], vdd)}
rrst    rst_src    rst_n 1k

* ============================================================================
* Macro and off-chip match
* ============================================================================
xtop vdd 0 ref data pd search rst_n rf ready
+ lclk ring_clk pd_l search_l rst_n_l
+ code_l4 code_l3 code_l2 code_l1 code_l0 ready_l searching_l park_l window_l vdd_core wadil
xboard rf load vdd 0 board

* ============================================================================
* Band search RTL through d_cosim
* ============================================================================
abridge_in  [lclk ring_clk rst_n_l pd_l search_l] [d_lclk d_ring d_rst d_pd d_search] bridge_in
acosim      [d_lclk d_ring d_rst d_pd d_search]
+           [d_c4 d_c3 d_c2 d_c1 d_c0 d_ready d_searching d_park d_window] band_search_rtl
abridge_out [d_c4 d_c3 d_c2 d_c1 d_c0 d_ready d_searching d_park d_window]
+           [code_l4 code_l3 code_l2 code_l1 code_l0 ready_l searching_l park_l window_l] bridge_out
.model bridge_in  adc_bridge in_low={0.45 * vdd} in_high={0.55 * vdd} rise_delay=10p fall_delay=10p
.model bridge_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2}
+ t_rise=100p t_fall=100p input_load=1f
.model band_search_rtl d_cosim simulation="ivlng" sim_args=["band_search.vvp"]
"""


def control():
    saved = " ".join([
        "v(load)", "i(vsupply)", "v(pd)", "v(xtop.p0)", "v(xtop.vctrl)", "v(xtop.run)",
        "v(searching_l)", "v(code_l4)", "v(code_l3)", "v(code_l2)", "v(code_l1)", "v(code_l0)",
    ])
    return f"""option method=gear reltol=1e-3
save {saved}
tran 1n {STOP:.4e} 0 {MAX_STEP:.3e} uic
set filetype=binary
write transmit.raw
"""


def search_code(data, time):
    bits = [data[f"v(code_l{bit})"] for bit in range(4, -1, -1)]
    index = min(range(len(data["time"])), key=lambda i: abs(data["time"][i] - time))
    vdd = spice.corner()["vdd"]
    return sum(1 << (4 - n) for n, wave in enumerate(bits) if wave[index] > vdd / 2)


def main():
    corner = spice.corner()
    folder = spice.workdir("transmit")
    subprocess.run(["iverilog", "-g2012", "-o", str(folder / "band_search.vvp"),
                    str(spice.ROOT / "rtl/band_search.sv")], check=True)

    text = spice.deck("Wadil transmit bench", body(corner["vdd"]), control(),
                      includes=["spice/ring.sp", "spice/wadil.sp", "benches/board.sp"],
                      kit_cells=True)
    spice.run(text, folder, "transmit")
    data = rawfile.read(folder / "transmit.raw")
    time = data["time"]

    # wake-up, data low
    release = measure.crossings(time, data["v(pd)"], corner["vdd"] / 2, rising=False)
    release = release[release > PD_END - 10e-9][0]
    awake = time <= DATA_START
    wakeup = measure.wakeup_time(time[awake], data["v(xtop.p0)"][awake], release, REF_PERIOD)

    # carrier over the two leading ones
    first = DATA_START + 20e-9
    last = DATA_START + 2 * BIT_TIME - 5e-9
    frequency = measure.carrier_frequency(time, data["v(load)"], first, last, REF_PERIOD)
    error = measure.carrier_error_ppm(frequency, REF_FREQUENCY)
    power = measure.output_power_dbm(time, data["v(load)"], first, last)
    supply = measure.mean_current_ua(time, -data["i(vsupply)"], first, last)

    # OOK bits from the load envelope
    decided = measure.bit_decisions(time, data["v(load)"], DATA_START, BIT_TIME, len(PATTERN))
    errors = measure.bit_errors(decided, PATTERN)

    print(f"search_code = {search_code(data, PD_START - 50e-9)}")
    print(f"wakeup_us = {wakeup * 1e6:.4f}")
    print(f"carrier_error_ppm = {abs(error):.2f}")
    print(f"pout_dbm = {power:.2f}")
    print(f"supply_ua = {supply:.1f}")
    print(f"bit_errors = {errors}")


if __name__ == "__main__":
    main()
