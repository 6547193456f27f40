#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# powerup.py  Glue and band search cells from supply ramp to wake-up
# ----------------------------------------------------------------------------
import pathlib
import resource
import subprocess
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))

from wadil import rawfile, spice  # noqa: E402

REF_FREQUENCY = 20.33e6
REF_PERIOD    = 1 / REF_FREQUENCY
RING_PERIOD   = REF_PERIOD / 5
LOGIC_CELLS   = "build/logic/band_search_cells.sp"

# ============================================================================
# Timeline and limits
# ============================================================================
# pd falls 0.3 of a cycle after a reference rising edge, while the reference
# is still high, so the logic clock gate passes an early edge at release.
SUPPLY_RAMP   = 20e-9
REF_DELAY     = 10e-9
RESET_END     = 150e-9
PD_FALL       = REF_DELAY + 6.3 * REF_PERIOD
STOP          = PD_FALL + 6 * REF_PERIOD
PIN_EDGE      = 200e-12
SETTLED       = SUPPLY_RAMP + 10e-9
MAX_STEP      = 0.5e-9

# The core's supply coming back couples onto the core's reset net through the
# reset pins of its flip-flops, so the held reset is judged against a fifth of
# vdd, well below their switching point.
RAIL_BAND     = 0.1       # share of vdd within which a logic level counts as defined
RESET_HELD    = 0.2       # share of vdd the core's reset stays below until release
RESET_CODE    = 16

OUTPUTS = ["code_l4", "code_l3", "code_l2", "code_l1", "code_l0",
           "ready_l", "searching_l", "park_l", "window_l"]
QUIET   = ["searching_l", "park_l", "window_l", "ready_l", "xlogic.start"]

# ============================================================================
# Estimated loads of the blocks left out
# ============================================================================
# Gate area of the devices each net drives at about 1.7 fF per um of width,
# plus the run to them. The loop filter's capacitors sit on vpre in
# power-down.
LOADS = {
    "refl":    "12f",    # pulse generator input and divider clock
    "run":     "27f",    # bias footer, closing cell enable, park device, combiner reference and its run
    "close":   "12f",    # loop-filter switches and the pulse generator enable
    "close_b": "12f",    # loop-filter switches and the divider reset
    "den":     "13f",    # combiner enable gates and their run
    "vpre":    "440f",   # C1, C2 and both twin-T capacitors
    "c4":      "85f",    # nine bank switches, 4.8 um on c4 halving to c0, and 10 fF of run
    "c3":      "47f",
    "c2":      "28f",
    "c1":      "19f",
    "c0":      "15f",
    "ready":   "20f",    # chip logic beyond the pin
}


def body(vdd):
    half = REF_PERIOD / 2
    loads = "\n".join(f"xl_{net:<8} {net:<8} 0 cparasitic c={value}" for net, value in LOADS.items())
    return f"""
* ============================================================================
* Supply and pins
* ============================================================================
* pd rises with the supply, rst_n is low from the start and no search comes
vsupply vdd 0 pwl(0 0 {SUPPLY_RAMP:.3e} {vdd})
vref    ref_src    0 pulse(0 {vdd} {REF_DELAY:.3e} 100p 100p {half - 100e-12:.5e} {REF_PERIOD:.5e})
rref    ref_src    ref 50
vdata   data_src   0 0
rdata   data_src   data 1k
vpd     pd_src     0 pwl(0 0 {SUPPLY_RAMP:.3e} {vdd} {PD_FALL:.5e} {vdd} {PD_FALL + PIN_EDGE:.5e} 0)
rpd     pd_src     pd 1k
vsearch search_src 0 0
rsearch search_src search 1k
vrst    rst_src    0 pwl(0 0 {RESET_END:.3e} 0 {RESET_END + PIN_EDGE:.4e} {vdd})
rrst    rst_src    rst_n 1k

* ring tap 0, running from the release, through the tap inverter's drive
vtap    tap_src    0 pulse(0 {vdd} {PD_FALL + REF_PERIOD:.5e} 100p 100p {RING_PERIOD / 2 - 100e-12:.5e} {RING_PERIOD:.5e})
rtap    tap_src    tap 4k
xw_tap  tap 0 cparasitic c=3f

* ============================================================================
* Glue and band search cells
* ============================================================================
xglue ref data pd search rst_n ready
+ refl run close close_b den vpre tap c4 c3 c2 c1 c0
+ lclk ring_clk pd_l search_l rst_n_l
+ code_l4 code_l3 code_l2 code_l1 code_l0 ready_l searching_l park_l window_l
+ vdd_core vdd 0 glue
xlogic lclk ring_clk rst_n_l pd_l search_l
+ code_l4 code_l3 code_l2 code_l1 code_l0 ready_l searching_l park_l window_l
+ vdd 0 vdd_core band_search_cells

* ============================================================================
* Loads of the blocks left out
* ============================================================================
{loads}
"""


# At reltol 1e-3 the slow corner stopped with 'timestep too small' 1.75 ns
# after pd fell, while the core's supply came back under the early logic clock
# edge (powerup bench, slow), so every corner runs at 1e-4.
def control():
    saved = " ".join(["v(pd)", "v(lclk)", "v(vdd_core)", "v(xlogic.core_reset_n)", "i(vsupply)"]
                     + [f"v({net})" for net in OUTPUTS + ["xlogic.start"]])
    return f"""option method=gear reltol=1e-4
save {saved}
tran 0.1n {STOP:.4e} 0 {MAX_STEP:.3e} uic
set filetype=binary
write powerup.raw
"""


# ============================================================================
# Measurements
# ============================================================================
def crossing(time, wave, level, rising, after=0.0):
    """First time after `after` that wave crosses level in the given direction."""
    above = wave > level
    steps = np.nonzero((above[1:] != above[:-1]) & (above[1:] == rising) & (time[1:] > after))[0]
    if steps.size == 0:
        return None
    k = steps[0]
    return time[k] + (level - wave[k]) * (time[k + 1] - time[k]) / (wave[k + 1] - wave[k])


def level_at(time, wave, at):
    return float(np.interp(at, time, wave))


def code_at(data, at, vdd):
    bits = [level_at(data["time"], data[f"v(code_l{bit})"], at) > vdd / 2 for bit in range(4, -1, -1)]
    return sum(int(bit) << (4 - n) for n, bit in enumerate(bits))


def figures(data, vdd):
    time = data["time"]
    settled = time >= SETTLED
    band = RAIL_BAND * vdd
    misses = []

    pd_fall = crossing(time, data["v(pd)"], vdd / 2, rising=False, after=SETTLED)
    reset = data["v(xlogic.core_reset_n)"]
    release = crossing(time, reset, vdd / 2, rising=True, after=SETTLED)
    if pd_fall is None or release is None:
        raise RuntimeError("pd never falls or the core's reset is never released")
    held = settled & (time < pd_fall + REF_PERIOD)
    held_max = float(np.max(reset[held]))
    release_cycles = (release - pd_fall) / REF_PERIOD
    if held_max > RESET_HELD * vdd:
        misses.append(f"core reset rose to {held_max:.3f} V before one reference cycle after pd fell")
    if not 1.0 <= release_cycles <= 3.0 + 1e-9 / REF_PERIOD:
        misses.append(f"core reset released {release_cycles:.2f} reference cycles after pd fell")

    activity = max(float(np.max(data[f"v({net})"][settled])) for net in QUIET)
    if activity > band:
        misses.append(f"search, park, window, start or ready rose to {activity:.3f} V")

    levels = np.array([data[f"v({net})"][settled] for net in OUTPUTS])
    undefined = int(np.count_nonzero(np.any((levels > band) & (levels < vdd - band), axis=0)))
    if undefined:
        misses.append(f"{undefined} time points with a logic output between the rail bands")

    code_before = code_at(data, pd_fall - 5e-9, vdd)
    code_after = code_at(data, STOP - 1e-9, vdd)
    if code_before != RESET_CODE or code_after != RESET_CODE:
        misses.append(f"code {code_before} before and {code_after} after the release")

    # logic clock edge and core supply droop once the core runs
    edge_start = crossing(time, data["v(lclk)"], 0.1 * vdd, rising=True, after=release)
    edge_end = crossing(time, data["v(lclk)"], 0.9 * vdd, rising=True, after=release)
    if edge_start is None or edge_end is None:
        raise RuntimeError("no logic clock edge after the core's release")
    core_min = float(np.min(data["v(vdd_core)"][time > pd_fall + 5e-9]))

    idle = (time > pd_fall - 3 * REF_PERIOD) & (time < pd_fall - 1e-9)
    supply = -data["i(vsupply)"][idle]
    powerdown_ua = np.trapezoid(supply, time[idle]) / (time[idle][-1] - time[idle][0]) * 1e6

    for miss in misses:
        print(f"miss: {miss}")
    return [
        ("core_reset_held_max_v",     held_max,                                           ".4f"),
        ("core_reset_release_ns",     (release - pd_fall) * 1e9,                          ".2f"),
        ("core_reset_release_cycles", release_cycles,                                     ".3f"),
        ("search_activity_max_v",     activity,                                           ".4f"),
        ("undefined_points",          undefined,                                          "d"),
        ("code_before",               code_before,                                        "d"),
        ("code_after",                code_after,                                         "d"),
        ("vdd_core_pd_v",             level_at(time, data["v(vdd_core)"], pd_fall - 1e-9), ".4f"),
        ("vdd_core_min_v",            core_min,                                           ".4f"),
        ("lclk_rise_ps",              (edge_end - edge_start) * 1e12,                     ".0f"),
        ("powerdown_ua",              powerdown_ua,                                       ".3f"),
        ("failures",                  len(misses),                                        "d"),
    ]


def main():
    corner = spice.corner()
    vdd = corner["vdd"]
    folder = spice.workdir("powerup")
    subprocess.run(["make", "-s", LOGIC_CELLS], cwd=spice.ROOT, check=True)

    text = spice.deck("Wadil power-up bench, glue and band search cells", body(vdd), control(),
                      blocks=["glue"], includes=[LOGIC_CELLS], kit_cells=True)
    spice.run(text, folder, "powerup")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    data = rawfile.read(folder / "powerup.raw")

    print(f"* corner {corner['name']}")
    for name, value, form in figures(data, vdd):
        print(f"{name} = {value:{form}}")
    print(f"cpu_s = {cpu.ru_utime + cpu.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, rawfile.RawFileError, RuntimeError, KeyError, OSError) as error:
        print(f"powerup: {error}", file=sys.stderr)
        sys.exit(1)
