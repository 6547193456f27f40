=========================================
Wadil 915 MHz OOK transmit macro
=========================================

1 Design
========

Wadil is a duty-cycled 915 MHz OOK transmitter for IHP SG13G2 on sg13_lv
devices, for supplies of 1.08 to 1.32 V and temperatures of -20 to 85 C. It
wakes from power-down to a locked carrier within 3 us, so the radio can sleep
between short bursts.

A nine-stage ring, starved on both edges, runs at 101.65 MHz, five times the
20.33 MHz reference. A narrow injection pulse pulls it into phase once per
reference cycle, and a type-I PLL (TSPC divide-by-5, XOR detector, RC pole and
twin-T notch at the reference frequency) keeps its free-running frequency on
the fifth harmonic. The nine ring phases are edge-combined into the
914.85 MHz carrier at an open-drain pad, which drives 50 ohms through an
off-chip tapped-capacitor match. A band search sets a 5-bit capacitor code in
every ring cell and keeps it in a powered register through power-down.

The blocks are listed in the table below.

.. list-table::
   :header-rows: 1

   * - Block
     - Contents
   * - ring, ring_cell
     - Nine starved inverters, each with an NMOS fixed and fine starving
       pair, a PMOS starving device, a 5-bit cap_cmim bank and an injection
       device. The ring is drawn and extracted.
   * - ring_bias
     - Shared starving bias, the fine transconductor on vctrl and the PMOS
       replica
   * - pulse_generator
     - Alignment inverter and NAND, one pulse per reference cycle on cell 0
   * - divider
     - TSPC divide-by-5 on cell 2's tap with a 50 % output, and the XOR
   * - loop_filter
     - R1 with a switched divider to mid-supply, C1 and a twin-T notch, with
       precharge switches to vpre
   * - combiner
     - Nine tap buffers, NAND2 gating with data, nine two-high branches and a
       pad cascode
   * - glue, band_search
     - Pin buffers, release flip-flop, vpre dividers, and the band search in
       SystemVerilog on a power-gated core

2 Ports
=======

The macro has one supply and the pins in the table below.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V
   * - ref
     - input
     - 20.33 MHz reference, 0 to vdd with 100 ps edges, from a 50 ohm source
   * - data
     - input
     - OOK data at 3 Mb/s, high turns the carrier on
   * - pd
     - input
     - power-down, high holds every node and keeps the code
   * - search
     - input
     - a rising edge starts the band search
   * - rst_n
     - input
     - power-on reset, low sets the code to 16
   * - rf
     - output
     - open-drain carrier output to the off-chip match
   * - ready
     - output
     - high once a search has finished and the carrier has had its wake-up
       time since the last release

3 Operation
===========

3.1 Power-up
------------

rst_n is held low while the supply comes up, which sets the code to 16 and
holds the search core in reset, and pd is held high. The loop-filter
capacitors then charge to vpre (vdd/2) through the power-down divider, which
takes up to 21.7 us (section 5.1), so the first release after power-on must
follow a search or that minimum power-down time.

3.2 Band search
---------------

A rising edge on search, with pd low, opens the loop and holds vctrl at vpre
through a stiff divider. After eight reference cycles of settling the search
counts ring cycles over 16 reference cycles against the expected 80, sets the
five code bits by successive approximation and counts the neighbour of the
result in a sixth window. The nearer of the two is kept. The counter's clear
is released one reference cycle before each window opens. The search then
parks the ring and divider for two reference cycles and releases them through
the release flip-flop, exactly as a wake-up does. The search lasts 124
reference cycles (6.10 us) and starts two to three cycles after the request
rises, and ready rises 59 reference cycles (2.90 us) after it ends (Icarus
run of the RTL with a code-driven ring clock, outside CI).

A search request is taken only when search is low for at least 51.2 ns (one
reference cycle and 2 ns) after pd falls or after its previous high, and then
high for at least 51.2 ns.

3.3 Power-down
--------------

With pd high, the closing ring cell has its footer off and a hold device
pulls its output high, so the nine ring nodes rest at alternating levels with
no driver fighting a hold. The loop is open, every loop-filter capacitor sits
at vpre from a 0.15 uA divider, the divider is in reset and the data path is
gated off. The reference reaches only the release flip-flop and the logic
clock gate. The reference's input inverter conducts through each edge, so
slower reference edges raise the power-down current above the figure of
section 4. The search core's supply is switched off, and the band register
keeps the code on vdd.

3.4 Wake-up
-----------

The first reference edge after pd falls sets the release flip-flop, which
starts the ring from one edge, frees the divider in its fixed start state,
enables the injection pulse and closes the loop, all on that edge. Each
wake-up therefore starts alike. The ring period averaged over one reference
cycle is within 0.05 % of a fifth of the reference period within the wake-up
time of section 4. The search core stays in reset for 1.5 to 3 reference
cycles after pd falls, and ready rises 58.5 to 60 reference cycles (2.88 to
2.95 us) after pd falls.

3.5 Data
--------

data gates the combiner's nine NAND2 gates, so the carrier is on while data
is high. Data must be held low until ready rises. At the wake-up time the
carrier is only within the wake-up band of 0.05 %. The bench sends 1 1 0 1 at
3 Mb/s and reads each bit from the middle half of its time in the 50 ohm load
envelope.

4 Results
=========

The table below gives each figure with its corner, its source and the run
that made it. The runs are listed after it. "Extracted ring" means the drawn
ring's extracted netlist (capacitance only) with every other block as a
schematic with estimated wire loads. "Model" figures come from the loop and
spur model in wadil/model.py, fed by block benches at the same corner. The
corners are tt (1.2 V, 27 C), slow (ss, 1.08 V, -20 C, wcs passives) and fast
(ff, 1.32 V, 85 C, bcs passives).

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - slow
     - fast
     - Source
     - Run
   * - Wake-up, data low (us)
     - at most 3 (stretch 1.5)
     - 0.868
     - 1.035
     - 0.622
     - extracted ring
     - A
   * - Wake-up, ring.toml row (us)
     - at most 3, tt
     - 0.868
     -
     -
     - extracted ring
     - A
   * - Model against transistors on wake-up (%)
     - at most 20
     - 7.7
     - 4.6
     - 2.8
     - model against extracted ring
     - A
   * - Carrier error, two leading ones, data rising 3 us after release (ppm)
     - at most 100
     - 57.1
     - 72.4
     - 46.5
     - extracted ring
     - A
   * - Output power into 50 ohms (dBm)
     - at least -18
     - -14.11
     - -17.06
     - -14.01
     - extracted ring
     - A
   * - Active supply current, data high (uA)
     - at most 540, tt
     - 484.8
     - 352.6
     - 588.8
     - extracted ring
     - A
   * - OOK bit errors, 1 1 0 1 at 3 Mb/s
     - 0, tt
     - 0
     - 0
     - 0
     - extracted ring
     - A
   * - Power-down current, reference running with 100 ps edges (uA)
     - at most 2, fast
     -
     -
     - 1.693
     - extracted ring
     - A
   * - Reference spur, +-20.33 MHz, five seeds (dBc)
     - at least 35 (stretch 45)
     - 48.2 to 71.0
     - 43.2 to 71.0
     - 51.8 to 69.1
     - model, extracted ring
     - A
   * - Reference sidebands, +-20.33 MHz, 667 ns window (dBc)
     - at least 35 (project row)
     - 65.5
     - 69.2
     - 54.1
     - extracted ring
     - A
   * - Sidebands at +-40.66 MHz, 667 ns window (dBc)
     - aim 45, reported
     - 31.9
     - 31.6
     - 32.4
     - extracted ring
     - A
   * - Ring-rate spur, +-101.7 MHz, five seeds (dBc)
     - at least 30, not met at fast
     - 30.3 to 36.3
     - 30.2 to 42.3
     - 28.8 to 34.6
     - model, extracted ring
     - A
   * - Ring-rate sidebands, +-101.65 MHz, 667 ns window (dBc)
     - reported
     - 66.5
     - 54.0
     - 65.4
     - extracted ring
     - A
   * - Loop phase margin (deg)
     - at least 45
     - 54.0
     - 49.7
     - 59.6
     - model, extracted ring
     - A
   * - Loop crossover (MHz)
     -
     - 1.12
     - 1.06
     - 1.15
     - model, extracted ring
     - A
   * - Pad trough, carrier on (V)
     - at least 0.3
     - 0.528
     - 0.588
     - 0.639
     - extracted ring
     - A
   * - Cascode drain-source peak (V)
     - at most 1.5
     - 1.129
     - 1.004
     - 1.068
     - extracted ring
     - A
   * - Divider count errors
     - 0
     - 0
     - 0
     - 0
     - extracted ring
     - A
   * - Searched code, pre-run pick
     - offset 0 or +-1 (project row)
     - 16, 16
     - 2, 2
     - 25, 25
     - extracted ring
     - A
   * - Search residual (%)
     - within +-2.7
     - +0.33
     - +0.32
     - +0.21
     - extracted ring
     - A
   * - Fine reach down / up, vctrl 0.25 to 0.75 vdd (%)
     - -4 / +4 or wider
     - -5.25 / +5.56
     - -4.24 / +4.33
     - -6.31 / +7.55
     - extracted ring
     - A
   * - Kvco (%/V)
     - within a factor of 1.5
     - 35.0
     - 33.6
     - 38.6
     - extracted ring
     - A
   * - Rising against falling delay (%)
     - within +-10
     - +4.3
     - +7.6
     - -4.7
     - extracted ring
     - A
   * - Ring current with its bias (uA)
     -
     - 186
     - 132
     - 238
     - extracted ring
     - A
   * - Largest injection step, five seeds (ps)
     - at most 10
     - 4.34 to 4.92
     -
     -
     - extracted ring
     - A
   * - Injection lock range, five seeds (ppm)
     - at least 40
     - 87.9 to 99.5
     -
     -
     - extracted ring
     - A
   * - Branch-pulse spacing spread, five seeds (ps)
     - at most 3.3, not met
     - 5.14 to 12.25
     -
     -
     - extracted ring
     - A
   * - Band search bench failures, unknown outputs
     - 0, 0
     - 0, 0
     -
     -
     - RTL
     - A
   * - Routed search core: violations, slack slow, slack fast (ns)
     - 0, >= 0, >= 0
     - 0, 0.397, 0.138
     -
     -
     - stock flow
     - A

The runs are the following.

.. list-table::
   :header-rows: 1

   * - Run
     - What was run
   * - A
     - CI run of 2026-12-22 on a clean clone at commit f6e0d1e (bash
       .ci/run, 46 minutes on 8 cores). ring.toml ended SIGNOFF PASS, and
       wadil.toml ended SIGNOFF OPEN with the ring_spur and ring_spacing
       rows open and every planted fault caught.
   * - E
     - ring_noise bench at tt, single run of 2026-12-22 outside CI, with
       the present extracted ring in the loop model (table below)
   * - F
     - scripts/plot_datasheet.py (tuning and drift on the reach bench's
       decks at their earlier 100 ps step, present extracted ring, tt;
       precharge on the glue with its vpre capacitor, loop_filter and
       ring_bias schematics, all three corners), 2026-12-22 outside CI

Every row that is not met or not built stands in signoff/pending, which CI
prints.

4.1 Phase noise estimate
------------------------

ngspice has no periodic noise analysis and its devices are silent in a
transient, so the phase noise below is an estimate from .noise, made by the
ring_noise bench (run E). Two ring stages (schematic ring_cell) are held with
their outputs at mid-supply on the bias of ring_bias, one on its falling and
one on its rising edge, and .noise gives the fractional noise of their
starving currents. Each edge moves by the charge of that noise over the
edge, divided by the current. The stages' own noise is summed over the
eighteen edges of a period, and the shared bias moves all of them together.
The carrier (nine times the ring) is then shaped by the loop's closed-loop
high-pass from the loop model, which is built on block runs of the extracted
ring. With the injection, each pulse is taken as a first-order correction
once per reference cycle. Its share is the negative of the phase response's
slope at the pulse position where the loop model settles, fitted to
injection runs at five positions within a hundredth of a ring period of that
pulse. The noise of the reference, divider, XOR, loop filter and vpre is not
included.

The table below gives the estimate at tt (model with .noise of the
schematic stage and block runs of the extracted ring, run E).

.. list-table::
   :header-rows: 1

   * - Figure
     - Free-running
     - Loop alone
     - Loop and injection
   * - Carrier phase noise at 100 kHz (dBc/Hz)
     - -53.2
     - -75.0
     - -75.2
   * - Carrier phase noise at 1 MHz (dBc/Hz)
     - -82.2
     - -82.6
     - -82.8
   * - Carrier phase noise at 10 MHz (dBc/Hz)
     - -107.6
     - -107.6
     - -107.6
   * - rms jitter, 10 kHz to 10.17 MHz (ps)
     -
     - 36.4
     - 35.7

The shared bias carries 95 % of the ring's frequency noise at 1 MHz, and
the flicker noise of the PMOS replica diode in ring_bias (xrdiode, 0.34 by
0.4 um), which sets every PMOS starving current, carries 65 % on its own.
The ring's period jitter from the stages' white noise is 1.49 ps rms. In the
model the pulse settles 0.19 ns ahead of p0's falling edge, on the falling
flank of the phase response, and one pulse removes 0.89 % of a phase error
(standard error 0.09 %). At the response's steepest slope it would remove
1.29 %. The injection therefore lowers the phase noise by 0.2 dB at 100 kHz
and 1 MHz, and the loop (crossover 1.12 MHz, 54 degrees of phase margin)
sets the close-in noise. The tt transmit run puts the locked pulse 0.50 ns
after the edge, where the response is flat, so on the transistors the
injection's share at lock is smaller still.

5 Special cases and limits of use
=================================

5.1 Power-down time after power-on
----------------------------------

From power-on with pd high, the 0.15 uA vpre divider brings vctrl within 1 %
of its final level in 15.1, 21.7 and 9.1 us at tt, slow and fast (run F). The
first release after power-on must therefore follow a search, whose stiff
divider sets vpre within the search's settling cycles, or a power-down of at
least 22 us.

5.2 Search pulse
----------------

A search request must be low for at least 51.2 ns after pd falls or after its
previous high, then high for at least 51.2 ns. A shorter pulse may be missed.
pd aborts a search. Trial codes are kept apart from the retained code, which
is written only when a search completes, so the bank returns to the retained
code and the next release wakes with it.

5.3 Retained code against supply and temperature drift
------------------------------------------------------

The retained code is not corrected for a change of supply or temperature
after the search. At the searched code at tt, with vctrl and vpre at half the
supply, the free-running ring moves by +1.40 % per 10 mV of supply and by
-2.21 % per 10 C (run F). The loop holds the carrier while the free-running
offset stays inside the fine reach, which is at least 4 % each way, less the
search residual of up to 2.7 %. In the worst case that leaves 1.3 %, about
9 mV of supply or 6 C. A new search is needed after a larger change, and a
code found at 1.32 V may lie beyond the fine reach at 1.08 V.

6 Plots
=======

.. figure:: ring_layout.png
   :width: 100 %

   Figure 1. The drawn ring, 129.6 by 27.8 um, nine stages in folded,
   mirrored slices (scripts/plot_layout.py on build/gds/ring.gds from
   make layout).

.. figure:: wakeup_tt.png
   :width: 100 %

   Figure 2. Wake-up at tt with data low. The ring period averaged over one
   reference cycle is shown against the 0.05 % band, and vctrl below it,
   against the time from release (scripts/plot_datasheet.py wakeup on
   run A).

.. figure:: spectrum_tt.png
   :width: 100 %

   Figure 3. Carrier spectrum at tt over the two leading ones, in the
   transmit bench's 667 ns window with Blackman-Harris weighting
   (scripts/plot_datasheet.py spectrum on run A).

.. figure:: ring_tuning.png
   :width: 100 %

   Figure 4. Free-running ring frequency against vctrl for five bank codes,
   and against the code at vctrl = vdd/2, at tt with the extracted ring
   (scripts/plot_datasheet.py tuning on the reach bench's decks, run F).

.. figure:: phase_noise_tt.png
   :width: 100 %

   Figure 5. Carrier phase noise at tt, free-running, with the loop alone
   and with the loop and injection, estimate from .noise
   (scripts/plot_datasheet.py noise on run E).
