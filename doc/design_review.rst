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
     - spurs.ref_spur_dbc at every corner with five seeds, and the model test
       with two equal FM tones at the same offset.
   * - R3
     - A bound of 1 % on every pulse spacing still allows a pattern that gives
       -24.8 dBc at +-101.7 MHz.
     - serious
     - Every spacing holds a standard deviation of 0.3 % of T0/9 (3.3 ps) or
       less under mismatch.
     - spurs.ring_spur_dbc with five samples a corner, still missed by two
       fast seeds (pending).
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
       wake-up. Ready rises 59 reference cycles (2.90 us) after the search ends.
     - The search_logic bench (logic_bench row), and the search_data bench
       outside CI (design note 10.1).
   * - S4
     - Under the spur budget the injection corrects nothing the loop does not
       already correct, and a dead pulse generator would pass every row.
     - moderate
     - Partly open. The injection bench holds a lock range of 40 ppm or more
       with vctrl held. The loop model and the slow-corner waveforms show
       that the static phase of the type-I loop moves the locked pulse 0.3 to
       3.5 ns off the p0 edge, so an alignment steered by vctrl is still to
       be built.
     - The injection bench's lock range row, and injection_at_lock in the
       pending list (design notes 4.14 and 9).
   * - S5
     - Power-down during a search kept a trial code, and the release
       conflicted with the unfinished search.
     - serious
     - pd aborts the search. Trial codes are kept apart from the retained
       code, which is written only when a search completes, and the bank
       returns to the retained code on an abort.
     - The search_logic bench, which aborts searches with pd at random
       cycles (logic_bench row), and the search_abort bench outside CI
       (design note 10.2).


3 Findings on the first transistor circuit
==========================================

The first circuit was reviewed from a whole-circuit run at each corner's
searched code, block benches of the divider, the injection and the combiner,
the short benches at all three corners, mutations of the measurement code and
Icarus runs of the band search. Each finding below names the change that
closed it and the bench or test that covers it now.

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 28 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - At a 150 ps step limit the TSPC divider on the ring tap skipped a state
       and divided by four, and the averaged ring period was off by 14 to
       41 ps against a 4.9 ps wake-up band.
     - serious
     - The transmit bench runs gear at reltol 1e-3 with a 20 ps step limit.
     - transmit.divide_errors, the divider_count row, which also fails the
       bench when it is not zero.
   * - F2
     - Any XSPICE device cut trtol from 7 to 1, which made the whole circuit
       three to five times slower.
     - serious
     - Every deck with d_cosim sets xtrtol to 7.
     - The CPU time of each whole-circuit run, printed as analysis_s and
       recorded in the design notes.
   * - F3
     - One whole-circuit run of search, power-down, wake-up and bits needed 60
       to 75 CPU minutes, so no whole-circuit row was ever measured in CI.
     - serious
     - The search and transmit benches are separate runs that go in parallel.
     - The CI run time, printed at the end of .ci/run.
   * - F4
     - With only the pull-down starved, each combiner branch conducted for the
       short unstarved rising delay, and the locked circuit gave -20.8, -28.7
       and -49.9 dBm at tt, slow and fast.
     - serious
     - The ring is starved on both edges through a PMOS replica, and the
       branches' peak current comes from a reference current source.
     - reach.edge_imbalance_pct (ring_edge_balance row) and transmit.pout_dbm
       at every corner, with the pad trough and cascode stress rows.
   * - F5
     - The injection pinned the ring against the type-I loop's static phase
       and removed about 100 ps each reference cycle, for -23 dBc reference
       spurs.
     - serious
     - The injection moves the ring by at most 10 ps per pulse, with the pulse
       on the free-running p0 falling edge at vctrl = vpre.
     - The injection bench's largest step, and transmit.ref_sideband_dbc
       (reference_sideband row) beside the model's reference_spur row.
   * - F6
     - The XOR left 16 mV at 40.66 MHz on vctrl, for -32 dBc sidebands at
       +-40.66 MHz.
     - serious
     - The 40.66 MHz ripple is reported with an aim of 4 mV, reached only
       where the phase margin allows.
     - The filter bench and transmit.double_ref_sideband_dbc (reported).
   * - F7
     - The power-gated search core made its own reset inside the gated
       domain, so it woke with a released reset and a random state.
     - serious
     - The core's reset is made and held in the always-on domain until one
       reference cycle after pd falls, and every core output is gated there.
     - The search_logic bench (logic_reset row), whose testbench also runs
       in make test on the RTL and the synthesised cells, and the power-up run
       of the glue and cells at every corner (design notes).
   * - F8
     - 11 of 37 mutants of the wake-up, carrier and envelope measurements
       survived the tests.
     - moderate
     - Known-answer cases that tell each mutant class apart.
     - The measurement tests.
   * - F9
     - Kvco was 21, 32 and 53 MHz/V at slow, tt and fast, so one filter could
       not hold its margin at every corner.
     - moderate
     - The fine current is steered from a tail that is a fixed share of the
       fixed starving current, which holds Kvco within a factor of 1.14.
     - reach.kvco_pct_per_v at every corner, and loop.phase_margin_deg
       (loop_stability row, model) at every corner.
   * - F10
     - ready rose 3.15 us after release, a 20 ns search pulse was dropped with
       no stated minimum, and outputs stayed unknown with no reset edge.
     - moderate
     - ready rises within the wake-up, the minimum search pulse is stated,
       and every bench drives a real reset edge.
     - The Icarus reset test, and the search and transmit benches.
   * - F11
     - The first injection pulse missed the p0 edge that it was meant to meet,
       so the loop did the whole pull-in.
     - moderate
     - With the weak injection the claim is dropped, and the loop pulls in
       alone.
     - transmit.wakeup_us.
   * - F12
     - The weak vpre divider charged the filter for microseconds after power-on,
       and a release 300 ns after power-up found vctrl at 0.11 V.
     - moderate
     - The first release follows a search or a stated minimum power-down time,
       and the transmit bench starts from the power-down steady state.
     - The transmit bench's own check that vctrl is within 1 % of vpre at
       release.
   * - F13
     - make test failed for a new user without pytest, and the configuration
       stated reltol 1e-4 while every bench ran 1e-3.
     - moderate
     - The README's set-up installs what the tests use, and the configuration
       states the options that the benches run.
     - A clean clone with an empty HOME, as CI runs it.

4 Findings on the changed plan
==============================

The plan's changed sections were reviewed again by reading and hand
calculation, and the both-edge ring had its own such review.

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 28 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R9
     - A 20 ps limit on the injection's step per pulse gives -34.7 dBc from
       the injection alone, and -32.4 dBc with a -45 dBc ripple term added.
     - serious
     - At most 10 ps per pulse at every corner with mismatch.
     - The injection bench's largest step with five seeds, and
       spurs.ref_spur_dbc (reference_spur row, model).
   * - R10
     - With the passives 10 % off, the twin-T's null moves to 16.8 or
       25.1 MHz, and the XOR's 20.33 MHz term alone gives -39 and -25 dBc.
     - serious
     - The divider output has 50 % duty, so the XOR carries no 20.33 MHz term,
       and the notch takes what remains.
     - The filter bench's ripple at every corner and
       transmit.ref_sideband_dbc.
   * - R11
     - Inside a 230 uA branch line the slow corner gives -19.1 dBm.
     - serious
     - The branch line is 300 uA, and the window is still set by balanced
       edges.
     - transmit.pout_dbm at every corner.
   * - R12
     - Started from zero supply, the filter needs 5.5 to 7.6 us to charge
       through the weak vpre divider before a release.
     - serious
     - The transmit bench starts at full supply with the filter at vpre, holds
       power-down for 200 ns and fails unless vctrl is within 1 % of vpre.
     - The transmit bench's own check.
   * - R13
     - If the gated core powers up searching or near the end of its lock
       count, the loop stays open on a random code or ready rises early.
     - serious
     - Reset and isolation in the always-on domain (F7).
     - The Icarus reset test.
   * - R14
     - At a tie the search keeps the faster code, while a nearest-frequency
       pick takes the other, so the transmit bench would wake from another
       residual than the product.
     - moderate
     - The benches pick the code by the search's count rule, ties included.
     - search.code_offset (search_code_offset row) and the code-pick tests.
   * - R15
     - With the branch gates driven from the supply, the branch current
       tracks supply and process, and no sizing meets -17.5 dBm at slow with
       the pad trough above 0.3 V at fast.
     - serious
     - The branches' peak current is set by one current source whose gate
       comes from a replica fed from the ring's fixed bias, and the pad
       cascode keeps its gate at vdd.
     - transmit.pout_dbm, transmit.pad_trough_v and
       transmit.cascode_vds_peak_v at every corner.
   * - R16
     - With both edges starved, the PMOS starving gate rises to vdd in
       power-down and leaves four ring nodes held only by leakage.
     - serious
     - An NMOS on run holds the PMOS starving gate at vpre in power-down,
       with the replica's drain and the diode's supply opened at the same
       time.
     - powerdown.supply_ua at fast, and the ring's start in every transmit
       run.

5 Findings after the ring was drawn
===================================

Whole-circuit runs at the two supply and temperature ends that move the ring
furthest and on the ring's schematic, and a deck of the band search cells'
supply current, found these cases after the ring was drawn.

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 28 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - No code reached 101.65 MHz at ff 1.32 V -20 C or ss 1.08 V 85 C.
     - serious
     - Referenced starving bias, low-overdrive starving devices.
     - reach rows band_cold_high and band_hot_low; transmit at both ends.
   * - E2
     - -19.51 dBm at ss 1.08 V 85 C.
     - serious
     - The branch reference copies the referenced nbias diode.
     - combiner_ends row output_power_hot_low; transmit at ss 1.08 V 85 C.
   * - E3
     - Ring schematic without wire loads; no wake-up at fast.
     - serious
     - Wire loads from the extraction, left out for LVS.
     - schematic.toml row wakeup_schematic at every corner.
   * - E4
     - 553 uA at tt with data high once the band search cells count; every
       flip-flop took the clock while awake.
     - minor
     - The register gates the core's clock off after the lock count.
     - transmit row active_current_with_logic; logic bench's stopped-clock
       check.
