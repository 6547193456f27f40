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
     - Shared starving bias from a Vgs/R current reference, the fine
       transconductor on vctrl and the PMOS replica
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

The search logic's clock runs through each search and each count to ready.
Once ready could rise and no search runs, the clock reaches only the search
request's synchroniser, and a request starts the rest again.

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
(ff, 1.32 V, 85 C, bcs passives). "Ring schematic" figures run the whole
circuit with the ring's schematic and its estimated wire loads
(schematic.toml), and "block bench" figures the ring and combiner alone at
the corner's process and the supply and temperature named.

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
     - 0.829
     - 1.257
     - 0.681
     - extracted ring
     - B
   * - Wake-up, ring.toml row (us)
     - at most 3, tt
     - 0.829
     -
     -
     - extracted ring
     - B
   * - Wake-up, ring's schematic (us)
     - at most 3
     - 0.787
     - 1.004
     - 0.601
     - ring schematic
     - B
   * - Model against transistors on wake-up (%)
     - at most 20
     - 0.9
     - 2.2
     - 6.0
     - model against extracted ring
     - B
   * - Carrier error, two leading ones, data rising 3 us after release (ppm)
     - at most 100
     - 50.3
     - 58.8
     - 66.9
     - extracted ring
     - B
   * - Output power into 50 ohms (dBm)
     - at least -18
     - -13.38
     - -16.53
     - -12.31
     - extracted ring
     - B
   * - Output power at 1.08 V and 85 C, carrier on the tank (dBm)
     - at least -18 (project row)
     - -15.13
     - -17.03
     - -14.45
     - block bench, extracted ring
     - B
   * - Active supply current, data high, band search as RTL (uA)
     - at most 540, tt
     - 528.0
     - 391.8
     - 667.7
     - extracted ring
     - B
   * - Active supply current, data high, band search cells counted (uA)
     - at most 540, tt (project row)
     - 529.8
     -
     -
     - extracted ring and cells' deck
     - B
   * - OOK bit errors, 1 1 0 1 at 3 Mb/s
     - 0, tt
     - 0
     - 0
     - 0
     - extracted ring
     - B
   * - Power-down current, reference running with 100 ps edges (uA)
     - at most 2, fast
     -
     -
     - 1.846
     - extracted ring
     - B
   * - Reference spur, +-20.33 MHz, five seeds (dBc)
     - at least 35 (stretch 45)
     - 48.8 to 81.6
     - 51.0 to 73.8
     - 47.4 to 72.9
     - model, extracted ring
     - B
   * - Reference sidebands, +-20.33 MHz, 667 ns window (dBc)
     - at least 35 (project row)
     - 58.7
     - 50.4
     - 70.3
     - extracted ring
     - B
   * - Sidebands at +-40.66 MHz, 667 ns window (dBc)
     - aim 45, reported
     - 36.0
     - 39.3
     - 35.7
     - extracted ring
     - B
   * - Ring-rate spur, +-101.7 MHz, five seeds (dBc)
     - at least 30, not met
     - 28.0 to 43.5
     - 27.6 to 40.7
     - 27.7 to 43.6
     - model, extracted ring
     - B
   * - Ring-rate sidebands, +-101.65 MHz, 667 ns window (dBc)
     - reported
     - 65.1
     - 56.0
     - 59.1
     - extracted ring
     - B
   * - Loop phase margin (deg)
     - at least 45
     - 58.5
     - 59.0
     - 62.0
     - model, extracted ring
     - B
   * - Loop crossover (MHz)
     -
     - 0.99
     - 0.81
     - 1.07
     - model, extracted ring
     - B
   * - Pad trough, carrier on (V)
     - at least 0.3
     - 0.474
     - 0.562
     - 0.511
     - extracted ring
     - B
   * - Pad trough at 1.32 V and -20 C (V)
     - at least 0.3 (project row)
     - 0.486
     - 0.558
     - 0.454
     - block bench, extracted ring
     - B
   * - Cascode drain-source peak (V)
     - at most 1.5
     - 1.187
     - 1.030
     - 1.211
     - extracted ring
     - B
   * - Cascode drain-source peak at 1.32 V and -20 C (V)
     - at most 1.5 (project row)
     - 1.334
     - 1.288
     - 1.335
     - block bench, extracted ring
     - B
   * - Divider count errors
     - 0
     - 0
     - 0
     - 0
     - extracted ring
     - B
   * - Divider count errors, ring's schematic
     - 0
     - 0
     - 0
     - 0
     - ring schematic
     - B
   * - Searched code, pre-run pick
     - offset 0 or +-1 (project row)
     - 15, 15
     - 6, 5
     - 17, 17
     - extracted ring
     - B
   * - Search residual (%)
     - within +-2.7
     - -0.13
     - -0.84
     - +0.55
     - extracted ring
     - B
   * - Fine reach down / up, vctrl 0.25 to 0.75 vdd (%)
     - -4 / +4 or wider
     - -7.61 / +6.99
     - -4.79 / +4.92
     - -10.57 / +9.10
     - extracted ring
     - B
   * - Band margin at 1.32 V and -20 C, code 31 (%)
     - at least 0 (project row)
     - 25.8
     - 27.5
     - 26.1
     - extracted ring
     - B
   * - Band margin at 1.08 V and 85 C, code 0 (%)
     - at least 0 (project row)
     - 37.6
     - 22.4
     - 48.1
     - extracted ring
     - B
   * - Kvco (%/V)
     - within a factor of 1.5
     - 30.3
     - 23.9
     - 35.4
     - extracted ring
     - B
   * - Rising against falling delay (%)
     - within +-10
     - +1.6
     - +3.5
     - -7.8
     - extracted ring
     - B
   * - Ring current with its bias (uA)
     -
     - 199
     - 161
     - 245
     - extracted ring
     - B
   * - Largest injection step, five seeds (ps)
     - at most 10
     - 4.05 to 5.90
     -
     -
     - extracted ring
     - B
   * - Injection lock range, five seeds (ppm)
     - at least 40
     - 77.5 to 120.2
     -
     -
     - extracted ring
     - B
   * - Branch-pulse spacing spread, five seeds (ps)
     - at most 3.3, not met
     - 6.82 to 10.16
     -
     -
     - extracted ring
     - B
   * - Band search bench failures, unknown outputs
     - 0, 0
     - 0, 0
     -
     -
     - RTL
     - B
   * - Routed search core: violations, slack slow, slack fast (ns)
     - 0, >= 0, >= 0
     - 0, 0.404, 0.140
     -
     -
     - stock flow
     - B

The runs are the following.

.. list-table::
   :header-rows: 1

   * - Run
     - What was run
   * - B
     - CI run of 2026-12-24 on a clean clone at commit 76c4da2 (bash
       .ci/run, 82 minutes on 8 cores). ring.toml and schematic.toml
       ended SIGNOFF PASS, and wadil.toml ended SIGNOFF OPEN with the
       ring_spur and ring_spacing rows and the loop_r1_decade fault open and
       the other three planted faults caught. The band search cells' current
       comes from their deck at tt beside the glue (benches/logic_supply.py),
       added by the transmit bench.
   * - E
     - ring_noise bench at tt, single run of 2026-12-23 outside CI, with
       the present extracted ring in the loop model (table below)
   * - F
     - scripts/plot_datasheet.py (tuning at tt and drift at the three
       corners on the reach bench's decks with the present extracted ring;
       precharge on the glue with its vpre capacitor, loop_filter and
       ring_bias schematics, all three corners), 2026-12-23 outside CI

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
     - -41.2
     - -61.6
     - -61.7
   * - Carrier phase noise at 1 MHz (dBc/Hz)
     - -68.8
     - -68.5
     - -68.6
   * - Carrier phase noise at 10 MHz (dBc/Hz)
     - -92.8
     - -92.8
     - -92.8
   * - rms jitter, 10 kHz to 10.17 MHz (ps)
     -
     - 174.5
     - 173.8

The shared bias carries 99.7 % of the ring's frequency noise at 1 MHz. Of
the bias's own noise there, the reference's PMOS mirror diode (xmp1) carries
26.5 %, the nbias diode 12.9 %, the nbias copy 12.8 %, the PMOS replica diode
9.6 %, the reference's second mirror device 6.9 % and the 94 kohm resistor
6.6 %: the small mirror devices of the referenced bias, at 5 to 14 uA, set
every starving current, and their noise moves all eighteen edges together.
The ring's period jitter from the stages' white noise is 1.93 ps rms. In the
model the pulse settles 1.09 ns ahead of p0's falling edge, where one pulse
removes 0.16 % of a phase error (standard error 0.21 %), against 1.21 % at
the response's steepest slope, so the injection lowers the phase noise by
less than 0.1 dB, and the loop (crossover 0.99 MHz, 58.5 degrees of phase
margin) sets the close-in noise.

5 Special cases and limits of use
=================================

5.1 Power-down time after power-on
----------------------------------

From power-on with pd high, the 0.15 uA vpre divider brings vctrl within 1 %
of its final level in 15.2, 21.7 and 9.0 us at tt, slow and fast (run F). The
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
after the search. At the searched code, with vctrl and vpre at half the
supply, the free-running ring moves by +0.41 % per 10 mV of supply and
+0.16 % per 10 C at tt, +1.54 % per 10 mV and +0.04 % per 10 C at slow, and
-0.19 % per 10 mV and +0.08 % per 10 C at fast (run F). The loop holds the
carrier while the free-running offset stays inside the fine reach, which is
at least 4 % each way, less the search residual of up to 2.7 %. In the worst
case that leaves 1.3 %: about 32 mV of supply at tt, 8 mV at slow and 68 mV
at fast, and more than the whole temperature range at each corner. A new
search is needed after a larger change of supply, and a code found at
1.32 V may lie beyond the fine reach at 1.08 V.

6 Plots
=======

.. figure:: ring_layout.png
   :width: 100 %

   Figure 1. The drawn ring, 129.7 by 32.3 um, nine stages in folded,
   mirrored slices (scripts/plot_layout.py on build/gds/ring.gds from
   make layout).

.. figure:: wakeup_tt.png
   :width: 100 %

   Figure 2. Wake-up at tt with data low. The ring period averaged over one
   reference cycle is shown against the 0.05 % band, and vctrl below it,
   against the time from release (scripts/plot_datasheet.py wakeup on
   run B).

.. figure:: spectrum_tt.png
   :width: 100 %

   Figure 3. Carrier spectrum at tt over the two leading ones, in the
   transmit bench's 667 ns window with Blackman-Harris weighting
   (scripts/plot_datasheet.py spectrum on run B).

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
