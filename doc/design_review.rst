=============
Design review
=============

1 Findings on the plan
======================

The plan was reviewed before any circuit was designed. Each finding below
gives a case that fails under the plan as first written, and the change that
closed it. No limit of the specification was eased. Rows marked pending name
a part that is not built yet and stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 28 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A plain successive approximation leaves the ring up to 4.1 % fast. At
       the slow cold corner the fine device then has to pull vctrl near 0.3 V,
       close to cut-off, and the loop slips instead of locking.
     - serious
     - The search ends with a nearer-neighbour compare (residual within
       2.7 %), and the fine tune reaches +-4 % for vctrl from 0.25 to
       0.75 vdd at every corner with the fine device in strong inversion.
     - ``reach`` bench rows ring_reach_down and ring_reach_up at every corner,
       and transmit.wakeup_us at the slow corner.
   * - R2
     - The two reference-spur terms were added as powers. Both are tones at
       exactly 20.33 MHz, so at the plan's own bounds the sideband is
       -34.7 dBc, which fails 35 dBc.
     - serious
     - The terms add in amplitude. The injection lock range is held at 8 kHz
       or less, and the 3 mV ripple bound holds at the fast corner with bcs
       passives too.
     - spurs.ref_spur_dbc (pending) and a model test with two in-phase FM
       tones (pending).
   * - R3
     - A bound of 1 % on every pulse spacing still allows a pattern that gives
       -24.8 dBc at +-101.7 MHz.
     - serious
     - Every spacing holds a standard deviation of 0.3 % of T0/9 (3.3 ps) or
       less under mismatch.
     - spurs.ring_spur_dbc with five samples a corner (pending).
   * - R4
     - The output budget left out the coil's own loss, so only 65 % of the
       power reached the load and the slow corner fell to about -17.7 dBm.
     - serious
     - The match transforms 50 ohms to about the coil's parallel loss
       resistance (C2/C1 near 10), and the branch budget rises to 230 uA.
     - transmit.pout_dbm at every corner.
   * - R5
     - In power-down the XOR drove R1 against the vpre source, and the live
       reference toggled the pulse generator and XOR, for 4 to 16 uA against
       the 2 uA row.
     - serious
     - The loop is open in power-down, the reference reaches only the release
       flip-flop and the logic clock gate, and the vpre source draws 0.3 uA
       at most.
     - powerdown.supply_ua at the fast corner with the reference running.
   * - R6
     - A bank with a one-MIM LSB needs about 70 fF of fixed load on each ring
       node, so the ring draws 100 to 110 uA, not 60 uA.
     - moderate
     - The ring line is 100 uA and the total 470 uA.
     - transmit.supply_ua at typical.
   * - R7
     - Separate wake-up, carrier, OOK and agreement runs came to over
       300 CPU minutes a CI run.
     - moderate
     - One whole-circuit run a corner gives every transistor figure, and
       faults are aimed at short benches.
     - The duration of each CI run.
   * - R8
     - A linear model of the loop settles in 1.2 to 1.7 us from the search
       residual, so the 1.5 us stretch goal is not assured.
     - moderate
     - The plan states 1.0 to 1.7 us.
     - transmit.wakeup_us and its stretch row.

2 Cases from the second review
==============================

These cases were found by reading the plan. Each was held against the design
as built, and the result is given in the last column.

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 28 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The retained code goes stale when the supply or temperature moves
       between the search and a wake-up (search at 1.32 V, wake at 1.08 V).
       The ring slows by about 15 %, beyond the fine reach, and the loop
       slips while ready stays high.
     - serious
     - Not built. A one-window open-loop count at each release, which corrects
       the code before the loop closes, is the planned fix.
     - Pending, with a bench that searches at 1.32 V and wakes at 1.08 V.
   * - S2
     - With data high in power-down, the closing cell's input and output are
       both high, so one combiner branch conducts continuously (about
       460 uA).
     - serious
     - Data is gated with the loop state in the glue (den is data and close),
       so no branch conducts while held or searching.
     - powerdown.supply_ua, which runs with data high.
   * - S3
     - After a search with pd low, nothing defined how the loop closes, and
       ready could rise while the carrier was off frequency.
     - serious
     - The search ends by parking the ring and divider for two reference
       cycles and then releasing them through the release flip-flop, like any
       wake-up. Ready rises 64 reference cycles (3.15 us) after that release.
     - Logic bench (pending) and a whole-circuit run with data after ready
       (pending).
   * - S4
     - Under the spur budget the injection corrects nothing the loop does not
       already correct, and a dead pulse generator would pass every row.
     - moderate
     - Still open. A minimum injection lock range, measured on transistors
       with vctrl held, and an alignment delay steered by vctrl are to be
       decided with the loop model.
     - Pending.
   * - S5
     - Power-down during a search kept a trial code, and the release
       conflicted with the unfinished search.
     - serious
     - pd aborts the search. Trial codes are kept apart from the retained
       code, which is written only when a search completes, and the bank
       returns to the retained code on an abort.
     - Logic bench (pending).
