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
     - ``taps`` bench at every corner (row tap_time_constant); the crossing
       of high passives with 125 C is not run yet (``crossings`` in
       signoff/pending).
     - met: 26.3 ns at tt, 33.1 ns at slow, 21.3 ns at fast, against 50 ns
       (``signoff run``, schematic).
   * - 2
     - pfet_01v8 at L = 1 um has no headroom at ss, -40 C, 1.62 V.
     - high
     - Input pair at L = 0.15 um, 52 um per device.
     - ``decision`` bench at slow (row decision_time); the slow-and-cold
       crossing is not run yet (``crossings`` in signoff/pending).
     - met: 4.60 ns at slow, 2.03 ns at tt, against 10 ns and the 5 ns stretch
       (``signoff run``, schematic).
   * - 3
     - Kickback recovers with two time constants on the taps and one on a
       plain reference, which leaves a fixed offset.
     - high
     - The reference reaches each comparator through a replica ladder with
       the same hold capacitors.
     - ``kick`` bench: tap minus reference 1 ns before the tenth rising edge,
       rail at each trip point, every corner; nominal trip error in ``trip``.
     - open: residue 1.58 mV (OV) and 0.17 mV (UV) at tt, 2.11 mV (OV) at fast
       against the own row's 2 mV; listed in signoff/pending
       (``ov_kick_residue``), design notes 2.3.
   * - 4
     - The bridge's default band passes an unknown state, which the filter
       takes as a second clock edge.
     - high
     - One threshold at vdd/2 on every adc_bridge.
     - The cosim wrapper counts the filter's clock edges over the first 20
       cycles of ``window``, ``step`` and ``ripple`` (row window_clock_edges).
     - met: 20 edges at tt, slow and fast (``signoff run``, row
       window_clock_edges).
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
     - met: largest shift -0.69 mV (OV, slow) against 5 mV over 20 samples at
       each corner (``signoff run``, schematic).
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
     - ``trip`` prints ``cpu_s`` for each sample; one nominal sample at slow
       with three-cycle steps against a copy with four-cycle steps
       (``signoff sim signoff/samara_watch.toml trip --corner slow
       --samples 0``, schematic).
     - 122 s mean per sample at tt against 90 s in the plan (``signoff run``);
       design notes 3.2. Three and four cycles give the same trip points
       (0.948203 V and 1.050859 V) and shifts (0.312 and -0.563 mV) at slow,
       in 104 s against 140 s of CPU.
   * - 8
     - Four clock phases can miss the worst step latency.
     - medium
     - A fifth phase puts a rising edge 1 ns before the tap crossing of a
       first run.
     - ``step`` prints the fixed-phase worst and the fifth phase for each
       event.
     - met: deassert worst 5.30 cycles at slow, where the fifth phase is the
       worst; reassert 9.12 cycles, where the fifth phase gives 8.3 (``signoff
       run``, schematic; design notes 3.3).
   * - 9
     - A time-only decision bench reports an inverted decision as fast.
     - medium
     - The bench measures the output that must fall and checks that the other
       stays above vdd/2.
     - ``decision`` (rows decision_time and decision_polarity); the trip
       search refuses a bracket end that reads the wrong side.
     - met: the losing output stays above 0.69 of vdd at every corner
       (``signoff run``, row decision_polarity).
   * - 10
     - The comparator current was near its budget.
     - medium
     - 2.7 uA budget for each comparator, 10.3 uA in all.
     - ``current`` bench at tt (row analog_current).
     - met: 9.12 uA at tt against 12 uA (``signoff run``, schematic).
   * - 11
     - The ripple margin was quoted on the wrong side.
     - low
     - Margin quoted at OV; ripple crests placed on decisions.
     - ``ripple`` prints each tap's closest approach to its reference.
     - met: no deassert at any corner; closest approach 16.4 mV (OV) at tt,
       15.6 mV at fast (``signoff run``, schematic).
   * - 12
     - Kickback disturbs the time-constant bench.
     - low
     - The clock is held low in ``taps``.
     - ``taps`` bench.
     - met: the clock source of ``taps`` is a 0 V source; the taps figures
       above come from that deck.
   * - 13
     - Deasserting on the 5th sample costs a whole cycle.
     - medium
     - The filter acts on exactly the 4th and 8th samples.
     - cocotb bench (row logic_bench, planted fault ``deassert_fifth``);
       ``step`` bench.
     - met: 0 failures, 0 reset unknowns; the planted fault ``deassert_fifth``
       is caught (``signoff run``, faults check).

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
     - ``make -j3 edge-sweep``: edge midpoints at 10, 30, 50, 70 and 90 % of
       the interval from tail switching to decision, both edge directions, 3
       samples at tt, slow and fast (schematic). Largest shift 0.69 mV (OV,
       falling edge at 70 %, slow); no position comes near 5 mV.
     - The worst position of each side and direction at each corner is kept in
       ``trip/edge_positions.toml`` (generated by ``python3 -m trip.edges``),
       and every sample of the ``trip`` bench is searched there. Each wave's
       edges are placed within the decision measured on that wave's first
       supply level.
     - fixed; rows uv_supply_shift and ov_supply_shift met (0.44 and -0.69 mV
       worst, ``signoff run``).
   * - 2
     - The other comparator's kickback is differential and reaches the tap
       under test through the middle resistor.
     - ``kick`` deck at every corner (own rows uv_kick_residue,
       ov_kick_residue), and the ``trip`` search at slow with both comparators
       clocked and with the other comparator's clock tied low (design notes
       2.3).
     - Three attempts (neutralisation at two sizes, larger hold capacitors) did
       not help and were not kept; the trip rows are measured with both
       comparators clocked on the shared ladder, so the effect is inside them.
     - still open: the effect is real (UV trip -1.6 mV, OV trip +1.1 mV at
       slow) but small against the trip limit; the residue row is missed at
       fast, 2.11 mV against 2 mV, and listed in signoff/pending.
