.. ------------------------------------------------------------------------------
.. design_review.rst   review findings and the runs that cover them
.. ------------------------------------------------------------------------------

============================
samara-watch: design review
============================

The plan was reviewed before design work by reading it against the
specification and working failing cases through it. The table below keeps
each finding, its fix in the design, and the test or run that covers it now.
Results name the run that made them and are schematic figures. The Status
column says met, open (with the row in signoff/pending) or not run.

1. Findings of the plan review
==============================

The thirteen findings are listed in the order of the review.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 26 26 14

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - 1
     - The middle resistor couples the taps, so a rail step settles with one
       slow mode, not each tap's own RC.
     - high
     - Hold capacitors of 0.12 pF; the 63% point of the later tap is budgeted
       from the coupled mode with the real comparator loads.
     - ``taps`` bench at every corner (row tap_time_constant).
     - RESULT_TAPS
   * - 2
     - pfet_01v8 at L = 1 um has no headroom at ss, -40 C, 1.62 V.
     - high
     - Input pair at L = 0.15 um, 52 um per device.
     - ``decision`` bench at slow (row decision_time).
     - RESULT_DECISION
   * - 3
     - Kickback recovers with two time constants on the taps and one on a
       plain reference, which leaves a fixed offset.
     - high
     - The reference reaches each comparator through a replica ladder with
       the same hold capacitors.
     - ``kick`` bench: tap minus reference 1 ns before the tenth rising edge,
       rail at each trip point, every corner; nominal trip error in ``trip``.
     - RESULT_KICK
   * - 4
     - The bridge's default band passes an unknown state, which the filter
       takes as a second clock edge.
     - high
     - One threshold at vdd/2 on every adc_bridge.
     - The cosim wrapper counts the filter's clock edges over the first 20
       cycles of ``window``, ``step`` and ``ripple`` (row window_clock_edges).
     - RESULT_EDGES
   * - 5
     - The supply wave left the supply range at fast, was read on one edge
       direction only, and its edge came after a fast decision.
     - medium
     - Wave low level min(max(vdd - 0.05, 1.62), 1.88) V; both phases
       searched; edge midpoints at the worst of five positions from tail
       switching to decision (10 % to 90 %), swept per corner and read from
       ``trip/edge_positions.toml``; the search fails on a decision that
       ends before the edge.
     - ``trip`` prints the wave levels, both shifts and the edge time; the
       refusal is ``trip.bench.check_edge_inside``, applied at the last
       step of each wave search.
     - RESULT_WAVE
   * - 6
     - Twenty samples understate sigma.
     - medium
     - Random part of the budget carries a factor of 1.2.
     - 200-sample run at tt against the 20-sample figure.
     - not run; listed in signoff/pending (``mismatch-200``).
   * - 7
     - The trip bench was three times its CPU budget.
     - medium
     - Bracket of 20 mV, 0.2 mV resolution, three-cycle steps, faults on short
       benches.
     - ``trip`` prints ``cpu_s`` for each sample.
     - RESULT_CPU
   * - 8
     - Four clock phases can miss the worst step latency.
     - medium
     - A fifth phase puts a rising edge 1 ns before the tap crossing of a
       first run.
     - ``step`` prints the fixed-phase worst and the fifth phase for each
       event.
     - RESULT_STEP
   * - 9
     - A time-only decision bench reports an inverted decision as fast.
     - medium
     - The bench measures the output that must fall and checks that the other
       stays above vdd/2.
     - ``decision`` (rows decision_time and decision_polarity); the trip
       search refuses a bracket end that reads the wrong side.
     - RESULT_POLARITY
   * - 10
     - The comparator current was near its budget.
     - medium
     - 2.7 uA budget for each comparator, 10.3 uA in all.
     - ``current`` bench at tt (row analog_current).
     - RESULT_CURRENT
   * - 11
     - The ripple margin was quoted on the wrong side.
     - low
     - Margin quoted at OV; ripple crests placed on decisions.
     - ``ripple`` prints each tap's closest approach to its reference.
     - RESULT_RIPPLE
   * - 12
     - Kickback disturbs the time-constant bench.
     - low
     - The clock is held low in ``taps``.
     - ``taps`` bench.
     - RESULT_TAPS_CLOCK
   * - 13
     - Deasserting on the 5th sample costs a whole cycle.
     - medium
     - The filter acts on exactly the 4th and 8th samples.
     - cocotb bench (row logic_bench, planted fault ``deassert_fifth``);
       ``step`` bench.
     - RESULT_LOGIC

2. Cases of the second review
=============================

Two further cases came from a second reading of the plan and the
specification. Each was run on the shortest bench that shows it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 22 14

   * - No.
     - Case
     - Run
     - Fix
     - Status
   * - 1
     - The supply edge is placed at one instant of the decision only, so a
       larger shift at another instant goes unseen.
     - RUN_CASE1
     - FIX_CASE1
     - STATUS_CASE1
   * - 2
     - The other comparator's kickback is differential and reaches the tap
       under test through the middle resistor.
     - RUN_CASE2
     - FIX_CASE2
     - STATUS_CASE2
