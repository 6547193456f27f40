#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# injection.py  Injection phase response and pulse alignment
# ----------------------------------------------------------------------------
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches import reach  # noqa: E402
from wadil import bench, measure, rawfile, spice  # noqa: E402

STAGES    = 9
RATIO     = 5
MAX_STEP  = 20e-12
EDGE      = 100e-12
RELEASE   = 5e-9
SETTLE    = 70e-9

# ============================================================================
# Timing run
# ============================================================================
# The divider, loop filter and pulse generator alone, clocked at the ring
# period as at lock, give the divider's delay, the locked XOR phase and the
# pulse's latency. The divider's first edge follows the second clock edge
# after release by about the guess below, and the reference leads it by a
# quarter period, so the XOR average sits near vdd/2.
TIMING_CYCLES  = 3
DIVIDER_GUESS  = 0.45e-9
TIMING_RELEASE = 30e-9
SUPPLY_RAMP    = 1e-9

# ============================================================================
# Sweep run
# ============================================================================
# One pulse every five ring periods, at planned positions against the
# free-running p0 falling edge, in fractions of a ring period. The response is
# narrow and sits just ahead of each p0 edge, so the positions are dense there
# and sparse in between. The free run before the sweep is the same circuit with
# the reference still, and it places the pulses.
FREE_PERIODS = 10
DENSE        = 0.025 * np.arange(-3, 4)
ADVANCE      = -0.04       # the pull-down acts most just ahead of p0's fall
RETARD       = 0.0         # and against the pull-up right at p0's rise
REF_HIGH     = 10e-9

# A pulse disturbs the ring for about a period. Edges closer to a pulse than
# these margins (in ring periods) are left out of the local period.
MARGIN_BEFORE = 0.5
MARGIN_AFTER  = 1.5


# ============================================================================
# Bench body
# ============================================================================
def inverter(name, out, inp, wn, wp, supply="vdrv", length=0.13):
    def device(kind, drain, source, w):
        return (f"x{kind}{name} {drain} {inp} {source} {source} sg13_lv_{kind}mos w={w}u l={length}u "
                f"as={w * 0.29:.4g}p ad={w * 0.29:.4g}p ps={2 * (w + 0.29):.4g}u pd={2 * (w + 0.29):.4g}u")
    return "\n".join([device("n", out, "0", wn), device("p", out, supply, wp)])


def driver(name, node, source, wn=0.5, wp=1.0):
    """A source through 1 kohm and two inverters, so the edges are real."""
    return "\n".join([
        f"r{name} {source} a{name} 1k",
        inverter(f"{name}1", f"b{name}", f"a{name}", wn, wp),
        inverter(f"{name}2", node, f"b{name}", wn, wp),
    ])


def supplies():
    return ["vsup   vdd      0 {vdd}", "vdrv   vdrv     0 {vdd}", "ven    en       0 {vdd}"]


def reference(source):
    """The reference as the glue's inverter drives it to the divider and pulse generator."""
    return [source, driver("ref", "ref", "sref", wn=1.0, wp=2.0), "xw_ref ref 0 cparasitic c=12f"]


def timing_body(period, ref_delay):
    """Divider clocked through a tap-sized inverter, its XOR into the loop
    filter, and pulses into a static copy of a ring cell. The run starts from
    zero with the supply ramping, because the operating point of this deck
    fails at the slow corner with some mismatch seeds. The filter is
    precharged to vpre until the release, as the glue does."""
    ref_period = RATIO * period
    release = TIMING_RELEASE
    lines = [
        f"vsup   vdd  0 pwl(0 0 {SUPPLY_RAMP:.3e} {{vdd}})",
        f"vdrv   vdrv 0 pwl(0 0 {SUPPLY_RAMP:.3e} {{vdd}})",
        f"ven    en   0 pwl(0 0 {SUPPLY_RAMP:.3e} {{vdd}})",
    ] + reference(
        f"vref   sref 0 pulse(0 {{vdd}} {ref_delay:.6e} {EDGE:.3e} {EDGE:.3e} "
        f"{ref_period / 2 - EDGE:.6e} {ref_period:.6e})")
    lines += [
        f"vclk   sclk 0 pulse(0 {{vdd}} {release + 0.5 * period:.6e} {EDGE:.3e} {EDGE:.3e} "
        f"{period / 2 - EDGE:.6e} {period:.6e})",
        driver("clk", "clk", "sclk", wn=0.3, wp=0.6),
        "xw_clk clk 0 cparasitic c=3f",
        f"vrst   srst 0 pwl(0 0 {SUPPLY_RAMP:.3e} {{vdd}} {release:.6e} {{vdd}} {release + EDGE:.6e} 0)",
        driver("rst", "rst", "srst"),
        "xw_rst rst 0 cparasitic c=10f",
        f"vclose sclose 0 pwl(0 0 {release:.6e} 0 {release + EDGE:.6e} {{vdd}})",
        driver("close", "close", "sclose"),
        "xw_close close 0 cparasitic c=15f",
        "xdiv   clk rst ref div xor vdd 0 divider",
        "xw_xor xor 0 cparasitic c=6f",
        inverter("div", "div_next", "div", 0.3, 0.6),
        f"vpre   spre 0 pwl(0 0 {SUPPLY_RAMP:.3e} {{vdd/2}})",
        "rpre   spre vpre 10k",
        "xloop  xor vctrl vpre close vdd 0 loop_filter",
        "xw_vctrl vctrl 0 cparasitic c=8f",
        "xpulse ref en inj vdd 0 pulse_generator",
        "xw_inj inj 0 cparasitic c=5f",
        "xcopy  0 copy copy_tap 0 0 0 0 vdd inj 0 0 0 0 0 vdd 0 ring_cell",
    ]
    return "\n".join(lines) + "\n"


def netlist_lines(path):
    """Lines of a SPICE file with continuations joined, split into fields."""
    joined = []
    for line in (spice.ROOT / path).read_text().splitlines():
        fields = line.split("$")[0].split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0] == "+" and joined:
            joined[-1] += fields[1:]
        else:
            joined.append(fields)
    return joined


def ring_ports():
    found = [fields[2:] for fields in netlist_lines("spice/ring.sp") if fields[:2] == [".subckt", "ring"]]
    if len(found) != 1:
        raise spice.SimulationError(f"ring.sp defines the ring {len(found)} times")
    return found[0]


def divider_tap():
    """The ring port that clocks the divider in the top level."""
    top = netlist_lines("spice/wadil.sp")
    divider = [fields for fields in top if fields[0].lower() == "xdiv"]
    ring = [fields for fields in top if fields[0].lower() == "xring"]
    if len(divider) != 1 or len(ring) != 1:
        raise spice.SimulationError("wadil.sp must hold one xdiv and one xring")
    clock = divider[0][1]
    nodes = ring[0][1:-1]
    ports = ring_ports()
    if len(nodes) != len(ports) or clock not in nodes:
        raise spice.SimulationError(f"the divider clock {clock} is not a ring port in wadil.sp")
    return ports[nodes.index(clock)]


def ring_body(code, rises):
    """Ring and bias at vctrl = vpre with the loads of the macro, and the pulse
    generator on cell 0 fired by a reference edge at each of rises."""
    points = ["0 0"]
    for rise in rises:
        points += [f"{rise:.6e} 0", f"{rise + EDGE:.6e} {{vdd}}",
                   f"{rise + REF_HIGH:.6e} {{vdd}}", f"{rise + REF_HIGH + EDGE:.6e} 0"]
    lines = supplies() + reference(f"vref   sref 0 pwl({' '.join(points)})")
    lines += [
        "vctl   vctl_src 0 {vdd/2}",
        "rctl   vctl_src vctrl 10k",
        "vpre   vpre_src 0 {vdd/2}",
        "rpre   vpre_src vpre 100k",
        f"vrun   srun     0 pwl(0 0 {RELEASE:.6e} 0 {RELEASE + EDGE:.6e} {{vdd}})",
        "rrun   srun     run 500",
    ]
    for bit in range(5):
        level = "{vdd}" if (code >> bit) & 1 else "0"
        lines += [f"vc{bit}    sc{bit}     0 {level}", f"rc{bit}    sc{bit}     c{bit} 1k"]

    # ring ports keep their own names, so the taps can be probed by name
    ports = ring_ports()
    lines += [
        "xbias  vctrl vpre run nbias pbias fine vdd 0 ring_bias",
        "xring  " + " ".join("0" if port == "vss" else port for port in ports) + " ring",
        "xpulse ref en inj vdd 0 pulse_generator",
        "xw_inj inj 0 cparasitic c=5f",
    ]

    # combiner ring buffers on the phases, and the search counter's and the
    # divider's input inverters on the taps
    for k in range(STAGES):
        lines.append(inverter(f"buf{k}", f"buf{k}", f"p{k}", 0.3, 1.2, length=0.5))
    for port in ports:
        if port.startswith("tap"):
            lines.append(inverter(port, f"{port}_in", port, 0.3, 0.6))
    return "\n".join(lines) + "\n"


def simulate(name, title, body, saved, stop, blocks, includes=(), uic=False):
    control = "\n".join([
        "option method=gear reltol=1e-3",
        "save " + " ".join(saved),
        f"tran 10p {stop:.6e} 0 {MAX_STEP:.3e}" + (" uic" if uic else ""),
        "set filetype=binary",
        f"write {name}.raw",
    ])
    folder = spice.workdir("injection")
    text = spice.deck(title, body, control, blocks=blocks, includes=includes)
    spice.run(text, folder, name)
    return rawfile.read(folder / f"{name}.raw", names=saved)


# ============================================================================
# Measurements
# ============================================================================
def pulse_centres(t, inj, vdd):
    rises = measure.crossings(t, inj, vdd / 2)
    falls = measure.crossings(t, inj, vdd / 2, rising=False)
    falls = falls[falls > rises[0]]
    count = min(rises.size, falls.size)
    if count < 1 or np.any(falls[:count] < rises[:count]) or np.any(falls[:count - 1] > rises[1:count]):
        raise measure.MeasurementError("injection pulses do not pair into rise and fall")
    return 0.5 * (rises[:count] + falls[:count]), falls[:count] - rises[:count]


def latency(centres, ref_rise):
    """Reference edge to pulse centre, for every pulse."""
    delays = []
    for centre in centres:
        earlier = ref_rise[ref_rise < centre]
        if earlier.size == 0:
            raise measure.MeasurementError("an injection pulse comes before any reference edge")
        delays.append(centre - earlier[-1])
    return np.array(delays)


def timing(period, cycles=TIMING_CYCLES):
    """Divider delay, locked XOR phase and pulse latency.

    The phase is moved to the XOR average of vdd/2 along the detector's slope
    of 2 vdd per reference period (vdd/pi per radian, as the divider block
    bench measures it at every corner).
    """
    ref_period = RATIO * period
    first_div = TIMING_RELEASE + 1.5 * period + DIVIDER_GUESS
    ref_delay = (first_div - 0.25 * ref_period) % ref_period
    stop = first_div + (cycles + 0.5) * ref_period

    saved = ["v(clk)", "v(ref)", "v(div)", "v(xloop.r1in)", "v(inj)"]
    waves = simulate("timing", "Injection timing: divider and pulse generator",
                     timing_body(period, ref_delay), saved, stop,
                     ["ring_cell", "pulse_generator", "divider", "loop_filter"], uic=True)
    vdd = spice.corner()["vdd"]
    t = waves["time"]
    clk_rise = measure.crossings(t, waves["v(clk)"], vdd / 2)
    div_rise = measure.crossings(t, waves["v(div)"], vdd / 2)
    ref_rise = measure.crossings(t, waves["v(ref)"], vdd / 2)
    delays = [edge - clk_rise[clk_rise < edge][-1] for edge in div_rise if np.any(clk_rise < edge)]

    phases = []
    for start, end in zip(ref_rise[:-1], ref_rise[1:]):
        inside = div_rise[(div_rise >= start) & (div_rise < end)]
        if start < div_rise[0] or inside.size != 1:
            continue
        phase = (inside[0] - start) / (end - start)
        if not 0.15 < phase < 0.35:
            raise measure.MeasurementError(f"divider phase {phase:.3f} of a reference period is too far "
                                           "from the locked quarter to move along the XOR slope")
        grid = np.linspace(start, end, 4000, endpoint=False)
        average = np.mean(np.interp(grid, t, waves["v(xloop.r1in)"]))
        phases.append(phase + (vdd / 2 - average) / (2 * vdd))
    if len(phases) < 2 or len(delays) < 2:
        raise measure.MeasurementError(f"{len(phases)} whole reference cycles and {len(delays)} divider "
                                       "edges, two of each needed")
    centres, _ = pulse_centres(t, waves["v(inj)"], vdd)

    # the sweep places its pulses by the source's edges, ahead of the driver
    source_rise = ref_delay + ref_period * np.arange(int(stop / ref_period) + 1)
    return {
        "clock_to_div": float(np.mean(delays)),
        "lock_phase": float(np.mean(phases)),
        "latency": float(np.mean(latency(centres, ref_rise))),
        "source_latency": float(np.mean(latency(centres, source_rise))),
    }


def ring_run(name, code, rises, stop):
    saved = ["v(p0)", f"v({divider_tap()})", "v(ref)", "v(inj)"]
    waves = simulate(name, f"Injection phase response, code {code}", ring_body(code, rises), saved, stop,
                     ["ring_cell", "ring_bias", "pulse_generator"], ["spice/ring.sp"])
    vdd = spice.corner()["vdd"]
    t = waves["time"]
    p0_fall = measure.crossings(t, waves["v(p0)"], vdd / 2, rising=False)
    return waves, p0_fall[p0_fall > RELEASE + SETTLE]


def free_run(code, period_guess, periods=FREE_PERIODS):
    """The ring alone up to the sweep: period, phase, edge balance and tap delay."""
    stop = RELEASE + SETTLE + (periods + 1) * period_guess
    waves, falls = ring_run("free", code, [], stop)
    if falls.size < max(periods - 2, 2):
        raise measure.MeasurementError(f"only {falls.size} ring edges after the bias settled")
    vdd = spice.corner()["vdd"]
    t = waves["time"]
    rises = measure.crossings(t, waves["v(p0)"], vdd / 2)
    taps = measure.crossings(t, waves[f"v({divider_tap()})"], vdd / 2)
    period = (falls[-1] - falls[0]) / (falls.size - 1)
    high = rises[rises > falls[0]][0] - falls[0]
    tap = [taps[taps > edge][0] - edge for edge in falls if np.any(taps > edge)]
    return {"period": period, "last_fall": falls[-1], "rise_offset": high / period,
            "fall_to_tap": float(np.mean(tap))}


def plan(rise_offset):
    """Pulse positions (fractions of a ring period) from -0.5 to 0.5, dense at both p0 edges."""
    falling = ADVANCE + DENSE
    rising = RETARD + rise_offset + DENSE
    middle = [0.5 * (falling[-1] + rising[0]), 0.5 * (rising[-1] + falling[0] + 1)]
    return np.sort((np.concatenate([falling, rising, middle]) + 0.5) % 1 - 0.5)


def phase_response(falls, centres, period):
    """Advance of the ring (s) at each pulse, and the pulse's position against
    the free-running p0 falling edge nearest it (s).

    The local period comes from the undisturbed edges on both sides of the
    pulse, because the free-running period still drifts by about a picosecond
    over the run.
    """
    bounds = np.concatenate([[-np.inf], centres, [np.inf]])
    steps, positions = [], []
    for n, centre in enumerate(centres):
        before = falls[(falls > bounds[n] + MARGIN_AFTER * period) & (falls < centre - MARGIN_BEFORE * period)]
        after = falls[(falls > centre + MARGIN_AFTER * period) & (falls < bounds[n + 2] - MARGIN_BEFORE * period)]
        if before.size < 2 or after.size < 2:
            raise measure.MeasurementError(f"pulse {n}: {before.size} and {after.size} undisturbed "
                                           "edges around it, two needed on each side")
        local = (before[-1] - before[0] + after[-1] - after[0]) / (before.size + after.size - 2)
        cycles = np.round((after[0] - before[-1]) / local)
        steps.append(cycles * local - (after[0] - before[-1]))
        positions.append(centre - (before[-1] + np.round((centre - before[-1]) / local) * local))
    return np.array(steps), np.array(positions)


def sweep(code, free, latency_guess, positions=None):
    """Pulses at the planned positions (fractions of a ring period), placed
    from the free run's edges."""
    period = free["period"]
    if positions is None:
        positions = plan(free["rise_offset"])
    slots = free["last_fall"] + (1 + RATIO * np.arange(positions.size)) * period
    rises = slots + positions * period - latency_guess
    # a pulse late in its slot leaves the last two edges near the end
    stop = slots[-1] + (MARGIN_AFTER + 3.5) * period

    waves, falls = ring_run("sweep", code, rises, stop)
    vdd = spice.corner()["vdd"]
    t = waves["time"]
    centres, widths = pulse_centres(t, waves["v(inj)"], vdd)
    if centres.size != positions.size:
        raise measure.MeasurementError(f"{centres.size} injection pulses for {positions.size} reference edges")
    steps, placed = phase_response(falls, centres, period)
    ref_rise = measure.crossings(t, waves["v(ref)"], vdd / 2)
    return steps, placed, latency(centres, ref_rise), widths


def peak(positions, steps, period):
    """Largest step magnitude and its position, each local top of the sampled
    magnitude refined by a parabola through it and its two neighbours (around
    the period)."""
    order = np.argsort(positions)
    x, y = positions[order], np.abs(steps[order])
    best = (0.0, 0.0)
    for k in range(x.size):
        around = [(k + shift) % x.size for shift in (-1, 0, 1)]
        if y[k] < y[around].max():
            continue
        nearby = x[around] - x[k] + period * np.array([-(k == 0), 0, k == x.size - 1])
        a, b, c = np.polyfit(nearby, y[around], 2)
        top, at = y[k], x[k]
        if a < 0 and nearby[0] < -b / (2 * a) < nearby[2]:
            top, at = max(top, c - b * b / (4 * a)), x[k] - b / (2 * a)
        if top > best[0]:
            best = (top, (at + period / 2) % period - period / 2)
    return best


# ============================================================================
# Main
# ============================================================================
def main():
    corner = spice.corner()
    vdd = corner["vdd"]
    folder = spice.workdir("injection")

    code, measured, _ = reach.pick_code(vdd, folder)
    timed = timing(1e-6 / measured[code])
    free = free_run(code, 1e-6 / measured[code])
    steps, positions, delays, widths = sweep(code, free, timed["latency"])
    period = free["period"]

    # At lock the ring runs at five times the reference, and p0 falls the
    # stage delays to the divider's tap, the tap and the divider ahead of the
    # divider edge that sits at the locked XOR phase.
    divider_delay = free["fall_to_tap"] + timed["clock_to_div"]
    edge = (timed["lock_phase"] * RATIO * period - divider_delay) % period
    alignment = float(np.mean(delays))
    error = (alignment - edge + period / 2) % period - period / 2
    order = np.argsort(positions)
    largest = int(np.argmax(np.abs(steps)))
    refined, refined_at = peak(positions, steps, period)

    np.savetxt(folder / f"phase_response_{corner['name']}.txt",
               np.column_stack([positions[order] * 1e9, steps[order] * 1e12]),
               fmt="%.5f", header="position_ns step_ps")
    figures = [
        ("injection_code",             code),
        ("largest_step_ps",            refined * 1e12),
        ("largest_step_position_ns",   refined_at * 1e9),
        ("largest_sampled_step_ps",    abs(steps[largest]) * 1e12),
        ("advance_step_ps",            steps.max() * 1e12),
        ("retard_step_ps",             steps.min() * 1e12),
        ("lock_range_ppm",             refined / (RATIO * period) * 1e6),
        ("alignment_ns",               alignment * 1e9),
        ("edge_ns",                    edge * 1e9),
        ("alignment_error_ns",         error * 1e9),
        ("step_at_edge_ps",            np.interp(error, positions[order], steps[order], period=period) * 1e12),
        ("pulse_width_ps",             np.mean(widths) * 1e12),
        ("positions",                  steps.size),
        ("ring_period_ns",             period * 1e9),
        ("divider_delay_ns",           divider_delay * 1e9),
        ("lock_phase_deg",             timed["lock_phase"] * 360),
    ]
    for name, value in figures:
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    bench.run("injection", main)
