=========================================
Wadil 915 MHz OOK transmit macro
=========================================

1 Description
=============

Wadil is a duty-cycled 915 MHz OOK transmitter for IHP SG13G2 on sg13_lv
devices, for supplies of 1.08 to 1.32 V and temperatures of -20 to 85 C. A
nine-stage current-starved ring runs at 101.65 MHz, five times the 20.33 MHz
reference, and a narrow injection pulse pulls it into phase once per
reference cycle. A type-I PLL keeps the ring's free-running frequency on the
fifth harmonic. Its loop filter is an RC pole followed by a twin-T notch at
the reference frequency. The nine ring phases are edge-combined into the
914.85 MHz carrier at an open-drain pad, which drives 50 ohms through an
off-chip tapped-capacitor match. A band search sets a 5-bit capacitor code in
every ring cell and keeps it in a powered register through power-down.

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
     - 20.33 MHz reference from a 50 ohm source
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
     - power-on reset, sets the code to 16
   * - rf
     - output
     - open-drain carrier output to the off-chip match
   * - ready
     - output
     - high once a search has finished and the carrier has had its wake-up
       time since the last release

3 Operation
===========

3.1 Band search
---------------

A rising edge on search, with pd low, opens the loop and holds vctrl at vpre
(vdd/2) through a stiff divider. After eight reference cycles of settling the
search counts ring cycles over 16 reference cycles against the expected 80,
sets the five code bits by successive approximation and counts the
neighbour of the result in a sixth window. The nearer of the two is kept. The
search then parks the ring and divider for two reference cycles and releases
them through the release flip-flop, exactly as a wake-up does. The whole
search takes 121 reference cycles (5.95 us). ready rises 58 reference cycles
(2.85 us) after that release.

A search request is taken only when search is low for at least 51.2 ns (one
reference cycle and 2 ns) after pd falls or after its previous high, and then
high for at least 51.2 ns. A shorter pulse may be missed.

3.2 Power-down and wake-up
--------------------------

With pd high, the closing ring cell has its footer off and a hold device
pulls its output high, so the nine ring nodes rest at alternating levels with
no driver fighting a hold. The loop is open, every loop-filter capacitor sits
at vpre from a 0.15 uA divider, the divider is in reset and the data path is
gated off. The reference reaches only the release flip-flop and the logic
clock gate. The first reference edge after pd falls sets the release
flip-flop, which starts the ring from one edge, frees the divider in its
fixed start state, enables the injection pulse and closes the loop, all on
that edge. The search core, whose supply is off in power-down, stays in reset
for 1.5 to 3 reference cycles after pd falls, and ready rises 58.5 to 60
reference cycles (2.88 to 2.95 us) after pd falls. Data must be held low
until the wake-up time has passed.

3.3 Power-down during a search
------------------------------

pd aborts a search. Trial codes are kept apart from the retained code, which
is written only when a search completes, so the bank returns to the retained
code and the next release wakes with it.

4 Characteristics
=================

The figures below come from the CI run of 2026-12-22, run by the benches
named beside them. The ring is drawn and extracted (capacitance only), and the
other blocks are schematics with estimated wire loads. The loop and spur model
is not built, so no figure comes from a model.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Condition
     - Value
     - Limit
     - Bench
   * - Wake-up from release to lock
     - data low, tt / slow / fast
     - 1.96 / 2.21 / 1.65 us
     - at most 3 us
     - transmit
   * - Carrier error
     - two leading ones, tt / slow / fast
     - 180 / 65 / 258 ppm
     - at most 100 ppm, not met
     - transmit
   * - Output power into 50 ohms
     - carrier on, tt / slow / fast
     - -14.17 / -17.06 / -13.99 dBm
     - at least -18 dBm
     - transmit
   * - Active supply current
     - data high, 1.2 V, 27 C, tt
     - 481 uA
     - at most 540 uA
     - transmit
   * - OOK bit errors
     - 3 Mb/s, 1 1 0 1, tt
     - 0
     - 0
     - transmit
   * - Power-down current
     - ff, 1.32 V, 85 C, reference running, data high
     - 1.70 uA
     - at most 2 uA
     - powerdown
   * - Reference sidebands
     - +-20.33 MHz, 667 ns window, tt / slow / fast
     - 64.8 / 66.1 / 60.4 dBc
     - at least 35 dBc (transistors)
     - transmit
   * - Sidebands at +-40.66 MHz
     - 667 ns window, tt / slow / fast
     - 29.5 / 32.3 / 29.4 dBc
     - aim 45 dBc
     - transmit
   * - Ring-rate sidebands
     - +-101.65 MHz, 667 ns window, tt / slow / fast
     - 35.7 / 35.0 / 34.4 dBc
     - 
     - transmit
   * - Search residual
     - code kept, tt / slow / fast
     - +0.17 / -0.65 / +0.13 %
     - within +-2.7 %
     - search
   * - Fine reach
     - vctrl 0.25 to 0.75 vdd, tt / slow / fast
     - -5.2/+5.5, -4.2/+4.3, -6.2/+7.4 %
     - +-4 % or wider
     - reach
   * - Kvco
     - tt / slow / fast
     - 34.7 / 33.3 / 38.0 %/V
     - 
     - reach
   * - Largest injection step
     - tt, five seeds
     - 4.2 to 4.8 ps
     - at most 10 ps
     - injection
   * - Branch-pulse spacing spread
     - tt, five seeds
     - 14.2 to 18.2 ps
     - at most 3.3 ps, not met
     - ring_mismatch

The drawn ring measures 129.6 by 27.8 um, with the nine stages in folded,
mirrored slices (doc/ring_layout.png).

5 Limits of use
===============

The first release after power-on must follow a search, whose stiff divider
sets vpre, because the power-down vpre divider needs microseconds to charge
the loop filter from zero. A search request must be low for at least 51.2 ns
after pd falls or after its previous high, then high for at least 51.2 ns.
The retained code is not corrected for a supply or temperature change after
the search (a code found at 1.32 V may lie beyond the fine reach at 1.08 V),
so a new search is needed after such a change.
