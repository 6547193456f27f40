#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# reach.py  Ring band pick, fine reach, Kvco and supply currents
# ----------------------------------------------------------------------------
import sys
import pathlib

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from wadil import bench, measure, spice  # noqa: E402

TARGET_MHZ = 101.65
TARGET_COUNT = 80
RELEASE_NS = 30.0
SEGMENT_NS = 60.0
SPAN_SEGMENT_NS = 90.0
SETTLE_NS = 20.0

# The first segment runs this much longer, because the referenced bias takes
# about 25 ns from release to settle, and pbias longer at the fast corner
BIAS_LEAD_NS = 40.0
POWERDOWN_NS = (15.0, 29.0)
BIAS_FINAL_NS = 50.0
BIAS_BAND = 0.01

# At a 100 ps step the ring ran 0.74 % slow at fast against a 5 ps run, over
# half a count of the search window, so the pick missed the searched code by
# two. At 20 ps it is within 0.05 % (code 24, fast, extracted ring). The span
# run only guesses the code and gives the coarse range, so it keeps 100 ps.
MAX_STEP_PS  = 20
SPAN_STEP_PS = 100

# Supply and temperature ends of the band: supply (V), temperature (C), code
# and vctrl as a fraction of the supply
BAND_ENDS = {
    "cold_high": (1.32, -20, 31, 0.25),
    "hot_low":   (1.08,  85,  0, 0.75),
}

# ----------------------------------------------------------------------------
# Bench body
# ----------------------------------------------------------------------------
LOAD_INVERTER = (
    "xln{k} load{k} {node} 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u\n"
    "xlp{k} load{k} {node} vload vload sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u\n"
)


# The combiner's ring buffer on each phase
BUFFER_LOAD = (
    "xbn{k} load{k} {node} 0 0 sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u\n"
    "xbp{k} load{k} {node} vload vload sg13_lv_pmos w=1.2u l=0.5u ng=1 as=0.348p ad=0.348p ps=2.98u pd=2.98u\n"
)


def pwl(levels, vdd, segment_ns):
    """Piecewise-linear source that steps through levels once per segment."""
    points = []
    for i, level in enumerate(levels):
        start = RELEASE_NS + BIAS_LEAD_NS + i * segment_ns
        points.append(f"{0 if i == 0 else start:.3f}n {level * vdd:.4f}")
        points.append(f"{start + segment_ns - 0.2:.3f}n {level * vdd:.4f}")
    return "pwl(" + " ".join(points) + ")"


def body(codes, vctrl_fractions, vdd, segment_ns, temp=None):
    lines = [] if temp is None else [f".temp {temp}"]
    lines += ["vring  vring 0 {}".format(vdd), "vload  vload 0 {}".format(vdd)]
    lines.append(f"vctl   vctl_src 0 {pwl(vctrl_fractions, vdd, segment_ns)}")
    lines.append("rctl   vctl_src vctrl 10k")
    lines.append(f"vrun   run_src 0 pwl(0 0 {RELEASE_NS}n 0 {RELEASE_NS + 0.1}n {vdd})")
    lines.append("rrun   run_src run 500")
    lines.append("rinj   inj 0 1k")
    for bit in range(5):
        levels = [(code >> bit) & 1 for code in codes]
        lines.append(f"vc{bit}    c{bit}_src 0 {pwl(levels, vdd, segment_ns)}")
        lines.append(f"rc{bit}    c{bit}_src c{bit} 1k")
    nodes = " ".join(f"p{k}" for k in range(9))
    lines.append(f"vpre   vpre_src 0 {0.5 * vdd:.4f}")
    lines.append("rpre   vpre_src vpre 100k")
    lines.append("xbias  vctrl vpre run nbias pbias fine vring 0 ring_bias")
    lines.append(f"xring  nbias pbias fine run inj c4 c3 c2 c1 c0 {nodes} tap0 tap2 vring 0 ring")
    text = "\n".join(lines) + "\n"
    for k in range(9):
        text += BUFFER_LOAD.format(k=k, node=f"p{k}")
    for tap in ("tap0", "tap2"):
        text += LOAD_INVERTER.format(k=tap, node=tap)
    # Same integration as the whole-circuit bench, so the loop model sees its figures
    text += ".option method=gear reltol=1e-3\n"
    return text


# ----------------------------------------------------------------------------
# Simulation and measurement
# ----------------------------------------------------------------------------
def simulate(name, codes, vctrl_fractions, vdd, folder, segment_ns=SEGMENT_NS, step_ps=MAX_STEP_PS, temp=None):
    segments = max(len(codes), len(vctrl_fractions))
    codes = list(codes) + [codes[-1]] * (segments - len(codes))
    vctrl_fractions = list(vctrl_fractions) + [vctrl_fractions[-1]] * (segments - len(vctrl_fractions))
    stop = RELEASE_NS + BIAS_LEAD_NS + segments * segment_ns
    control = (
        "save v(p0) i(vring) v(nbias) v(fine) v(p1)\n"
        f"tran 1n {stop}n 0 {step_ps}p\n"
        f"wrdata {name}.txt v(p0) i(vring) v(nbias) v(fine) v(p1)\n"
    )
    text = spice.deck(f"Ring reach, {name}", body(codes, vctrl_fractions, vdd, segment_ns, temp), control,
                      blocks=["ring_cell", "ring_bias"], includes=["spice/ring.sp"])
    spice.run(text, folder, name)
    data_path = folder / f"{name}.txt"
    if not data_path.exists():
        raise spice.SimulationError(f"{name}: no waveform written")
    data = np.loadtxt(data_path)
    if data.ndim != 2 or data.shape[0] < 100:
        raise spice.SimulationError(f"{name}: waveform too short")
    time, p0, supply = data[:, 0], data[:, 1], -data[:, 3]
    bias, fine, p1 = data[:, 5], data[:, 7], data[:, 9]
    return time, p0, supply, bias, fine, segments, p1


def rising_edges(time, wave, level):
    index = np.where((wave[:-1] < level) & (wave[1:] >= level))[0]
    return time[index] + (level - wave[index]) / (wave[index + 1] - wave[index]) * (time[index + 1] - time[index])


def segment_figures(time, p0, supply, segments, vdd, name, segment_ns=SEGMENT_NS):
    """Frequency (MHz) and mean supply current (uA) over whole cycles of each segment."""
    edges = rising_edges(time, p0, vdd / 2)
    figures = []
    for i in range(segments):
        start = (RELEASE_NS + BIAS_LEAD_NS + i * segment_ns + SETTLE_NS) * 1e-9
        stop = (RELEASE_NS + BIAS_LEAD_NS + (i + 1) * segment_ns - 0.5) * 1e-9
        inside = edges[(edges >= start) & (edges <= stop)]
        if len(inside) < 3:
            raise spice.SimulationError(f"{name}: segment {i} has {len(inside)} ring edges, no frequency")
        window = (time >= inside[0]) & (time <= inside[-1])
        span = inside[-1] - inside[0]
        frequency = (len(inside) - 1) / span / 1e6
        current = np.trapezoid(supply[window], time[window]) / span * 1e6
        figures.append((frequency, current))
    return figures


def powerdown_current(time, supply):
    """Mean supply current (uA) while run is low, after the initial settling."""
    start, stop = (x * 1e-9 for x in POWERDOWN_NS)
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 3:
        raise spice.SimulationError("powerdown: too few points while run is low")
    return np.trapezoid(supply[window], time[window]) / (time[window][-1] - time[window][0]) * 1e6


def settle_time(time, wave, segment_ns, name):
    """Time (ns) from release until wave stays within BIAS_BAND of its final mean."""
    release = RELEASE_NS * 1e-9
    end = release + (BIAS_LEAD_NS + segment_ns - 0.5) * 1e-9
    final_window = (time >= release + BIAS_FINAL_NS * 1e-9) & (time <= end)
    if np.count_nonzero(final_window) < 10:
        raise spice.SimulationError(f"settle: {name} has no final window")
    final = np.mean(wave[final_window])
    after = (time >= release) & (time <= end)
    outside = np.abs(wave[after] - final) > BIAS_BAND * abs(final)
    if not np.any(outside):
        return 0.0
    last = np.nonzero(outside)[0][-1]
    settled = time[after][min(last + 1, np.count_nonzero(after) - 1)]
    return (settled - release) * 1e9


def edge_delays(time, p0, p1, vdd, segment):
    """Cell 1's falling and rising delays (ps) at mid-supply, over one segment."""
    start = (RELEASE_NS + BIAS_LEAD_NS + segment * SEGMENT_NS + SETTLE_NS) * 1e-9
    stop = (RELEASE_NS + BIAS_LEAD_NS + (segment + 1) * SEGMENT_NS - 0.5) * 1e-9
    falls, rises = [], []
    for edge in rising_edges(time, p0, vdd / 2):
        if start <= edge <= stop:
            after = rising_edges(time, -p1, -vdd / 2)
            falls += [after[after > edge][0] - edge] if np.any(after > edge) else []
    for edge in rising_edges(time, -p0, -vdd / 2):
        if start <= edge <= stop:
            after = rising_edges(time, p1, vdd / 2)
            rises += [after[after > edge][0] - edge] if np.any(after > edge) else []
    if len(falls) < 3 or len(rises) < 3:
        raise spice.SimulationError("delays: too few edges in the mid segment")
    return np.mean(falls) * 1e12, np.mean(rises) * 1e12


def start_check(time, p0, vdd, settled_mhz):
    """Time from release to the first edge, and the worst early period error.

    The first period spans the bias start-up, with nbias falling from the
    supply, so the mode is judged on the median of the first three periods:
    a harmonic mode moves every one of them.
    """
    edges = rising_edges(time, p0, vdd / 2)
    edges = edges[edges > RELEASE_NS * 1e-9]
    if len(edges) < 4:
        raise spice.SimulationError("start: the ring did not start after release")
    period = 1e-6 / settled_mhz
    early = np.diff(edges[:4])
    if abs(np.median(early) / period - 1) > 0.2:
        raise spice.SimulationError(f"start: early periods {early * 1e9} ns are not the fundamental")
    return (edges[0] - RELEASE_NS * 1e-9) * 1e9, np.max(np.abs(early / period - 1)) * 100


# ----------------------------------------------------------------------------
# Band pick and reach
# ----------------------------------------------------------------------------
def search_count(frequency_mhz):
    """Ring cycles in the search's 16-reference-cycle window, nearest whole count."""
    return int(round(TARGET_COUNT * frequency_mhz / TARGET_MHZ))


def pick_code(vdd, folder, temp=None):
    """The code that the band search keeps, from ring runs at vctrl = vpre.

    The span run gives a first guess, and the codes around it are run until
    the pick has both neighbours measured. The pick follows the search's own
    rule: the count nearest 80, and at a tie the lower (faster) code.
    """
    time, p0, supply, bias, fine, segments, _ = simulate("span", [0, 31], [0.5], vdd, folder, SPAN_SEGMENT_NS,
                                                         SPAN_STEP_PS, temp)
    (f_code0, _), (f_code31, _) = segment_figures(time, p0, supply, segments, vdd, "span", SPAN_SEGMENT_NS)
    span = dict(time=time, p0=p0, supply=supply, bias=bias, fine=fine, f_code0=f_code0, f_code31=f_code31)

    # Delay is close to linear in code, so the period is too
    slope = (1 / f_code31 - 1 / f_code0) / 31
    # Beyond the band the search ends on the end code, and so does the pick
    guess = min(max(int(round((1 / TARGET_MHZ - 1 / f_code0) / slope)), 0), 31)
    measured = {}
    for _ in range(4):
        codes = [c for c in (guess - 1, guess, guess + 1) if 0 <= c <= 31 and c not in measured]
        if codes:
            time, p0, supply, _, _, segments, _ = simulate(f"pick{guess}", codes, [0.5], vdd, folder, temp=temp)
            for code, (frequency, _) in zip(codes, segment_figures(time, p0, supply, segments, vdd, "pick")):
                measured[code] = frequency
        best = measure.nearest_count_code({code: search_count(f) for code, f in measured.items()},
                                          TARGET_COUNT)
        if all(c in measured for c in (best - 1, best + 1) if 0 <= c <= 31):
            return best, measured, span
        guess = best
    raise spice.SimulationError("band pick: no code with both neighbours measured after four runs")


def band_ends(folder):
    """Ring at the supply and temperature ends that move it furthest, at the
    corner's process: the slowest code with the fine reach down, and the
    fastest code with the fine reach up.

    The margins say how far 101.65 MHz lies inside the band with the fine
    reach, positive when it lies inside.
    """
    figures = []
    for name, (vdd, temp, code, fraction) in BAND_ENDS.items():
        time, p0, supply, _, _, segments, _ = simulate(f"band_{name}", [code], [0.5, fraction], vdd, folder,
                                                       SPAN_SEGMENT_NS, temp=temp)
        (f_vpre, _), (f_reach, _) = segment_figures(time, p0, supply, segments, vdd, f"band_{name}",
                                                    SPAN_SEGMENT_NS)
        margin = (1 - f_reach / TARGET_MHZ) if code == 31 else (f_reach / TARGET_MHZ - 1)
        figures += [(f"band_{name}_vpre_mhz", f_vpre), (f"band_{name}_reach_mhz", f_reach),
                    (f"band_margin_{name}_pct", margin * 100)]
    return figures


def main():
    corner = spice.corner()
    vdd = corner["vdd"]
    folder = spice.workdir("reach")

    code, measured, span = pick_code(vdd, folder)
    start_ns, start_error_pct = start_check(span["time"], span["p0"], vdd, span["f_code0"])
    powerdown_ua = powerdown_current(span["time"], span["supply"])
    bias_settle_ns = max(settle_time(span["time"], span["bias"], SPAN_SEGMENT_NS, "bias"),
                         settle_time(span["time"], span["fine"], SPAN_SEGMENT_NS, "fine"))
    neighbours = [c for c in (code - 1, code, code + 1) if c in measured]
    steps = [abs(measured[b] / measured[a] - 1) * 100 for a, b in zip(neighbours, neighbours[1:])]

    fractions = [0.25, 0.4, 0.5, 0.6, 0.75]
    time, p0, supply, _, _, segments, p1 = simulate("fine", [code], fractions, vdd, folder)
    fine = dict(zip(fractions, segment_figures(time, p0, supply, segments, vdd, "fine")))
    f_mid, current_mid = fine[0.5]
    kvco = (fine[0.6][0] - fine[0.4][0]) / (0.2 * vdd)
    fall_ps, rise_ps = edge_delays(time, p0, p1, vdd, fractions.index(0.5))

    figures = [
        ("reach_code", code),
        ("reach_f_mid_mhz", f_mid),
        ("reach_down_pct", (fine[0.25][0] / f_mid - 1) * 100),
        ("reach_up_pct", (fine[0.75][0] / f_mid - 1) * 100),
        ("kvco_mhz_per_v", kvco),
        ("kvco_pct_per_v", kvco / f_mid * 100),
        ("fall_delay_ps", fall_ps),
        ("rise_delay_ps", rise_ps),
        ("edge_imbalance_pct", (rise_ps / fall_ps - 1) * 100),
        ("coarse_step_max_pct", max(steps)),
        ("coarse_f_code0_mhz", span["f_code0"]),
        ("coarse_f_code31_mhz", span["f_code31"]),
        ("ring_supply_ua", current_mid),
        ("ring_powerdown_ua", powerdown_ua),
        ("bias_settle_ns", bias_settle_ns),
        ("ring_start_ns", start_ns),
        ("ring_start_period_error_pct", start_error_pct),
    ] + band_ends(folder)
    for name, value in figures:
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    bench.run("reach", main)
