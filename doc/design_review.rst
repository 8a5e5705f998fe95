.. ------------------------------------------------------------------------------
.. design_review.rst   review findings and the runs that cover them
.. ------------------------------------------------------------------------------

============================
samara-watch: design review
============================

The plan was reviewed before design work by reading it against the
specification and working failing cases through it. The table below keeps
each finding, its fix in the design, and the test or run that covers it now.
Results name the run that made them. Unless marked otherwise they come from
``signoff run signoff/samara_watch.toml`` on commit 6333d82, before the
comparator changes of design notes 4.6, in which the comparator is drawn and
extracted and the other blocks are schematics with estimated wire loads
(marked extracted). The Status column says met, open (with the row in
signoff/pending) or not built. CI on a clean clone of commit 41665f1, after
those changes, met every row that these results meet, and its figures are in
the README and the datasheet.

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
       of high passives with 125 C (``make crossings``, doc/crossings.rst).
     - met: 27.1 ns at tt, 34.0 ns at slow, 22.0 ns at fast, against 50 ns
       (extracted); 36.7 ns at ff, 1.98 V, 125 C with passives high
       (crossings, extracted).
   * - 2
     - pfet_01v8 at L = 1 um has no headroom at ss, -40 C, 1.62 V.
     - high
     - Input pair at L = 0.15 um, 52 um per device.
     - ``decision`` bench at slow (row decision_time, and
       comparator_decision_time in signoff/comparator.toml); the slow and
       cold crossings (doc/crossings.rst).
     - met: 6.14 ns at slow, 2.48 ns at tt, against 10 ns (extracted); 6.69
       ns at ss, 1.62 V, -40 C with passives low (crossings, extracted). The
       5 ns stretch row is missed at slow (design notes 4.4).
   * - 3
     - Kickback recovers with two time constants on the taps and one on a
       plain reference, which leaves a fixed offset.
     - high
     - The reference reaches each comparator through a replica ladder with
       the same hold capacitors.
     - ``kick`` bench: tap minus reference 1 ns before the tenth rising edge,
       rail at each trip point, every corner; nominal trip error in ``trip``.
     - open: residue 1.60 mV (OV) and 0.23 mV (UV) at tt, 2.22 mV (OV) at
       fast against the own row's 2 mV (extracted); listed in
       signoff/pending (``ov_kick_residue``), design notes 2.3.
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
     - met: largest shift -0.66 mV (OV, slow) against 5 mV over 20 samples at
       each corner (extracted).
   * - 6
     - Twenty samples understate sigma.
     - medium
     - Random part of the budget carries a factor of 1.2.
     - 200-sample run at tt against the 20-sample figure.
     - met: ``make mismatch-200`` on commit b73a456 (schematic, before the
       layout), 200 samples at tt: UV mean -0.10%, sigma 0.446%, -1.44% to
       +1.24%; OV mean -0.13%, sigma 0.480%, -1.57% to +1.31%. Its first 20
       samples, the seeds of the CI run, give sigma 0.372% (UV) and 0.579%
       (OV), 17% under and 21% over the 200-sample figure, as the finding
       expected. The extracted 20-sample run at tt gives 0.522% and 0.533%.
   * - 7
     - The trip bench was three times its CPU budget.
     - medium
     - Bracket of 20 mV, 0.2 mV resolution, three-cycle steps, faults on short
       benches.
     - ``trip`` prints ``cpu_s`` for each sample; one nominal sample at slow
       with three-cycle steps against a copy with four-cycle steps
       (``signoff sim signoff/samara_watch.toml trip --corner slow
       --samples 0``, schematic).
     - 78 s mean per sample at tt, 76 s at slow and 72 s at fast
       (extracted), against 90 s in the plan; design notes 3.4 and 4.5. Three and four cycles give the same trip points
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
     - met: the losing output stays above 0.64 of vdd at every corner
       (row decision_polarity, extracted).
   * - 10
     - The comparator current was near its budget.
     - medium
     - 2.7 uA budget for each comparator, 10.3 uA in all.
     - ``current`` bench at tt (row analog_current).
     - met: 10.61 uA at tt against 12 uA (extracted).
   * - 11
     - The ripple margin was quoted on the wrong side.
     - low
     - Margin quoted at OV; ripple crests placed on decisions.
     - ``ripple`` prints each tap's closest approach to its reference.
     - met: no deassert at any corner; closest approach 16.2 mV (OV) at tt,
       15.8 mV at fast (extracted).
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
     - fixed; rows uv_supply_shift and ov_supply_shift met (0.47 and -0.66 mV
       worst, extracted).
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
     - fixed by the sampled inputs (design notes 6): the residue is
       0.10 mV at fast against 2.22 mV before, and the nominal trip points
       read +0.01% at every corner (extracted, CI of commit ce549ea).

3. Review of the first cut and of the work orders
=================================================

The first cut was reviewed from netlists and waveforms, and the work orders
that follow it were reviewed against signoff's behaviour and the recorded
figures. Each finding is listed with its fix and the run that covers it.
Figures marked extracted come from the drawn comparator.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 24 22 16

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R1
     - When clk fell, the feet's channel charge pulled the floating
       latch-stage tail node and the winning output about 0.6 V below
       ground (-0.64 V on outn at slow).
     - high
     - The tail node is held by an NMOS on clk_n, and both outputs are
       reset by PMOS on clk, so the feet dump their charge on held nodes
       (design notes 2.4).
     - ``decision`` prints the lowest level and the highest level above vdd
       of outp, outn and the tail node over a whole cycle, at every corner
       (own rows decision_low_excursion and decision_high_excursion); the
       same deck at the crossings.
     - met: lowest level -0.036 V at tt, -0.044 V at slow, -0.032 V at
       fast; highest 0.081 V, 0.062 V and 0.084 V above vdd (extracted);
       -0.045 V to 0.090 V at the crossings. The first cut read -0.64 V.
   * - R2
     - The kick reaches the vref pin and the rail source (13 mV and 7.8 uA
       peaks at fast).
     - medium
     - Reported, not gated. No change at the cause was found that keeps
       every row: the swing comes from the common source moving from about
       0.3 V to vdd under 52 um of gate each cycle.
     - ``kick`` prints vref_pp_mv and rail_peak_ua at every corner and at
       the crossings; the README gives them.
     - reported: vref pin 6.0 mV peak to peak at tt, 2.6 mV at slow,
       12.6 mV at fast; rail source peaks 5.5 uA, 4.1 uA and 8.1 uA
       (extracted). With the sampled inputs (design notes 6.8): 0.33 mV,
       0.06 mV and 0.81 mV; 3.6 uA, 3.2 uA and 3.9 uA.
   * - R3
     - The trip search's transients are noiseless.
     - medium
     - The model adds the comparator's .noise estimate (input stage at its
       integration bias, band from fclk/1000 to 1/(2 T)) and the input
       network's noise (.noise of tap minus reference, the kT/C of both
       inputs), and gives the rail-referred spread.
     - model bench at every corner (stretch row comparator_noise, and the
       network and spread figures printed beside it); pytest: an R-C case
       against kT/C of both inputs, and a level-1 pair against 16kT/(3 gm).
     - met (estimate, model, CI of commit 41665f1): comparator 138 uV at
       tt, 107 uV at slow, 185 uV at fast against 300 uV; network 207, 179
       and 247 uV; UV spread 0.39, 0.33 and 0.49 mV rms at the rail, OV
       0.44, 0.36 and 0.54 mV.
   * - R4
     - CI time on a smaller machine: 167 CPU minutes, and extracted
       comparators make each trip sample slower.
     - medium
     - The trip search reads its timing from its own runs and starts from
       narrow brackets (design notes 3.4); the layout's dummies are poly
       only, because each dummy transistor is simulated (design notes 4.3).
     - CI reports its CPU and wall time.
     - met: 132 CPU minutes (7797 s user, 121 s system) and 24 min 10 s of
       wall time for ``HOME=$(mktemp -d) CI=true bash .ci/run`` on a clean
       clone of commit 41665f1 on 8 cores, model and flow included, against
       180 CPU minutes, so about 66 minutes on 2 cores.
   * - W1
     - The comparator's own row could not pass in a configuration that lists
       only the comparator.
     - high
     - ``decision`` includes clock_buffer.spice and sr_latch.spice itself;
       signoff drops them where they are cells.
     - row comparator_decision_time in signoff/comparator.toml.
     - met: SIGNOFF PASS of ``signoff run signoff/comparator.toml``,
       6.14 ns at slow, DRC clean in Magic and KLayout, LVS match.
   * - W2
     - A kick term read before the clock edge misses the other comparator's
       charge during the decision.
     - high
     - The model's kick comes from the whole input network with both
       comparators clocked at the trip rail. The plain mean over the
       window failed the clock-tied-low check of design notes 2.3, so the
       recorded inputs are replayed into the comparator (design notes 5.1).
     - model bench at every corner (rows model_uv_agreement and
       model_ov_agreement); the clock-tied-low case at slow, run once.
     - met (model against extracted, CI of commit 41665f1): UV +0.02,
       +0.24 and +0.34 mV, OV +0.03, -0.00 and +0.21 mV at tt, slow and
       fast, against 2 mV. Case 2.3 (comparator before design notes 4.6):
       UV -1.64 mV and OV +0.82 mV predicted, -1.76 mV and +0.98 mV from
       the transistors.
   * - W3
     - CI's CPU was near its bar before extraction.
     - medium
     - Budget of 160 CPU minutes after the drawn comparator; one extracted
       trip sample timed first; timings read from the searches' own runs.
     - One extracted trip sample timed with ``signoff sim`` at tt and slow;
       CI reports its CPU and wall time.
     - one extracted sample 75.9 s at tt and 73.1 s at slow (design notes
       4.5); in CI of commit 41665f1 a trip sample took 71.5 s at tt on
       average, the model bench 86 s to 91 s a corner (under 3 minutes)
       and the flow bench 60 s (under 10); the whole run took 132 CPU
       minutes (row R4).
   * - W4
     - The flow's figure reader and the noise estimate had no known-answer
       tests.
     - medium
     - Canned report pairs and an R-C .noise case.
     - pytest: tests/test_flow_reader.py (worse slack at slow, then at fast,
       a missing and a truncated fast report, a garbled count),
       tests/test_model_noise.py (R-C network with unequal tap and reference
       capacitors, spectra that are missing or garbled),
       tests/test_model.py and tests/test_model_blocks.py (the whole model
       on ideal cells with a set offset and supply gain in both signs).
     - met: every test passes in CI.
   * - W5
     - The lock check fails until comparator.limits.toml is copied.
     - low
     - The locked files are copied unchanged.
     - lock check of every signoff run.
     - met: 2 of 2 locked files equal (``signoff run``).

Two smaller traps went with the drawn comparator. The ideal capacitors of
the comparator's schematic (the estimated wire loads and cwell_common) were
removed, because LVS refuses ideal elements and the extraction holds the
wiring and well capacitance (LVS match in ``signoff run
signoff/comparator.toml``). signoff's values.csv marks every figure of the
models configuration as schematic, so the README marks a figure extracted
from signoff's note of the run, which names divider, hold_network,
clock_buffer and sr_latch as simulated from their SPICE netlists and leaves
the comparator to its extraction.

4. Findings of the model and flow work
======================================

Building the model and the filter's flow turned up the cases below. Each was
measured on the extracted comparator.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 26 26 14

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - M1
     - The comparator listens only in the last part of its integration
       window (3.0 ns to 4.6 ns after the clock at slow, decision at
       5.4 ns), so a plain mean over the window gets the other comparator's
       ramping disturbance wrong: case 2.3 predicted with the wrong sign on
       the OV side.
     - medium
     - Kick term from a replay of the recorded inputs into the comparator
       (design notes 5.1).
     - model bench at every corner; the clock-tied-low case at slow.
     - met: agreement within 0.34 mV (CI of commit 41665f1); case 2.3
       within 0.16 mV.
   * - M2
     - The kick deck's residue 1 ns before the edge is not the kick that the
       trip point sees: OV at fast reads 2.22 mV there, while the replayed
       kick term is -1.58 mV (CI of commit 41665f1).
     - low
     - None in the circuit. The own row ov_kick_residue stays listed, and
       the datasheet gives both figures.
     - ``kick`` and ``model`` benches at every corner.
     - closed: with the sampled inputs the residue is 0.10 mV at fast, and
       the kick bench also reads the mean input difference over the first
       2 ns of a decision (rows uv_decision_gap, ov_decision_gap).
   * - M3
     - The comparator alone moves its offset by less than 0.02 mV under the
       supply wave, so the model's S_vdd term predicts almost none of the
       trip bench's supply shift (up to 0.66 mV), which comes through the
       shared input network.
     - low
     - None. The supply rows are judged by the trip bench on the whole
       monitor; the model prints its own prediction beside them.
     - ``trip`` and ``model`` benches at every corner.
     - recorded (design notes 5.4). With the sampled inputs the model's
       supply term lies within 0.12 mV of the trip bench's nominal shift at
       tt and fast and 0.28 mV at slow (design notes 5.6).
   * - M4
     - Hold capacitors on the taps only, as the words "capacitors on the
       taps" could be read, leave the DC trip points in place but put
       -37 mV of kick between tap and reference at tt.
     - high
     - Capacitors on all four comparator inputs, as drawn in the plan.
     - fault hold_caps_on_taps_only, caught by row uv_kick_residue before the
       sampled inputs and by row uv_decision_gap since (design notes 6.7);
       the model's UV kick term moved from -0.93 mV to +268 mV under it with
       the comparator before design notes 4.6 (design notes 5.5).
     - met: fault caught.
   * - M5
     - Hold slack of the routed filter at the fast corner is the tightest
       timing figure, because the flags may change 51 ns after the filter's
       edge and rst_n as early as the edge itself.
     - low
     - The flow repairs hold to 0.2 ns at both Liberty corners
       (HOLD_SLACK_MARGIN), before the 5% derate.
     - ``flow`` bench (rows flow_setup_slack, flow_hold_slack,
       flow_violations).
     - met: hold 0.22 ns at fast, 0.81 ns at slow; setup 38.42 ns; 0
       violations.

5. Review of the drawn comparator, the model and the flow
=========================================================

The landed design of commit 6bc665c was run again on a clean clone, on a
second fixed-seed draw at fast, and against the kit's notes on the
resistor. Its four findings are listed with the work that followed (design
notes 4.7 and 6). Figures are extracted unless marked otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 26 26 14

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R5
     - The decision-time changes of design notes 4.6 raised the supply
       shift: 2.19 mV at fast on another draw (0.66 mV before them), and
       5.06 mV on one schematic sample of it.
     - high
     - Both changes were undone and the pair tail went to the minimum width
       (design notes 4.7). Supply rejection ranks above the stretch decision
       time, which is missed again (7.27 ns at slow, listed).
     - ``trip`` rows at every corner on the CI seed; the same 20-sample run
       with ``--seed 2``; the 200-sample run at fast.
     - met on the CI seed: worst shift 0.50 mV (OV, slow), against the 0.7 mV budget;
       0.50 mV over 200 samples at fast. On seed 2, 0.30 mV at tt and
       0.50 mV at fast, but one sample of 20 at slow reaches 0.94 mV (OV,
       rising edge), past the budget and far inside the 5 mV limit (design
       notes 6.11).
   * - R6
     - Less trip margin at fast than the CI seed shows: -2.30% and -2.17% on
       another draw, -2.01% and -2.13% over 200 samples.
     - high
     - The sampled inputs remove the kick's share of the mean; ``make
       mismatch-200`` takes the corner (MISMATCH_CORNER, fast by default).
     - ``make mismatch-200`` at fast on commit 6ea70b6; the trip rows on both
       seeds.
     - met: over 200 samples at fast, UV -1.65% to +1.66% and OV -1.71% to
       +1.66% (sigma 0.55% and 0.56%), against the 2.0% budget; its first
       20 samples, the CI seed's, give -1.61% to +1.32% and -1.54% to
       +1.58% (section 8).
   * - R7
     - The resistor unit used a width that the kit does not characterise.
     - medium
     - Both ladders use sky130_fd_pr__res_high_po_1p41 at l = 8.62 um, the
       model that Magic extracts for a drawn 1.41 um unit and netgen
       matches (design notes 6.10).
     - ``taps``, ``current`` and ``trip`` benches; one unit drawn, extracted
       and compared outside CI; the input network's LVS once it is drawn.
     - met: 2263 ohm a unit at tt, sigma 0.74% (1.12% before), tap time
       constant 38.1 ns at slow after the hold capacitors went to 0.11 pF.
   * - R8
     - The supply-edge positions were swept on the first-cut comparator.
     - low
     - ``make -j3 edge-sweep`` rerun on commit 6ea70b6 and
       trip/edge_positions.toml regenerated.
     - ``make -j3 edge-sweep`` (3 samples, 5 positions, both edges, tt,
       slow and fast).
     - met: largest shift over every swept position 0.50 mV (OV, rising
       edge, slow).

6. Review of the modes plan
===========================

The modes plan (architecture section 8) was reviewed before it was built.
The sampled inputs are built; hysteresis and the second rail are not, so
their findings are listed with the run that will cover them.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 26 26 14

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - P1
     - Two channels in every run would take CI to about 275 CPU minutes.
     - high
     - The locked rows run on the specified monitor (clock buffer and
       channel 1); the two-channel top level runs only the modes' rows.
     - CI CPU time; one two-channel trip sample timed.
     - not built yet (modes). Today's monitor is the specified one.
   * - P2
     - With en2 = 0 channel 2's ladder still draws 2.66 uA from rail2.
     - high
     - An NMOS foot switch opens channel 2's ladder, with an identical
       device in its replica.
     - ``current`` bench with en2 = 0, rail2 at 0.8 V.
     - not built yet.
   * - P3
     - The two-channel current was undercounted (about 22 uA against 20 uA).
     - medium
     - Own row at 21 uA, met by finding current.
     - ``current`` bench with en2 = 1.
     - not built yet.
   * - P4
     - pgood2 counts a stale sample when en2 rises.
     - medium
     - Channel 2's filter leaves reset through two flops fed by the clock
       gate's latched enable.
     - cocotb bench with en2 rising in each half cycle.
     - not built yet.
   * - P5
     - The clock gate could pass a runt pulse.
     - medium
     - The gate's latch is clocked from the node that it gates.
     - deck stepping en2 across both clock edges in 50 ps steps.
     - not built yet.
   * - Q1
     - The sampled channel's devices cost CPU in every run.
     - high
     - 12 transistors added (four NMOS switches, eight in the clock buffer)
       with one resistor and one capacitor; the phases share the buffer's
       input inverter; the supply-wave search starts from -/+0.8 mV (design
       notes 6.9).
     - CI CPU and wall time; one trip sample timed.
     - met: one trip sample 62.9 s of CPU at tt (68.6 s before), and the
       whole CI 134 CPU minutes and 25 min wall on 8 cores, against 160
       (clean clone of commit ce549ea).
   * - Q2
     - With hysteresis a wrongly started flag holds for good.
     - high
     - The selects stay on the trip nodes until the channel's filter leaves
       reset.
     - own row powerup_hysteresis: power-up with hyst = 1, rail at 1.045 V
       and 0.955 V, both latch states forced; enable is not built yet.
     - met: PGOOD at 9.61 cycles at tt, slow and fast in all eight cases,
       against 12; the fault ov_select_from_wrong_output reads 14 cycles.
   * - Q3
     - Switches open for half the cycle lengthen the tap lag, so deassert
       reaches 6.3 T.
     - high
     - The comparator clock is a pulse; the switches stay open 18.9 ns at
       slow (design notes 10.1).
     - own row clocked_tap_lag (``taps`` bench, clock running) at every
       corner; ``step`` bench.
     - met: clocked tap lag 27.9 ns at tt, 38.0 ns at slow, 21.8 ns at fast,
       against 50 ns; worst deassert 5.34 cycles (OV, slow) against 6.
   * - Q4
     - The two-channel current exceeds its budget.
     - medium
     - Find current, for example the 400 kohm ladder fallback, rather than
       raise the row.
     - ``current`` bench with en2 = 1.
     - not built yet.
   * - Q5
     - A fallback with the switches always closed has no select path.
     - medium
     - The select loads during the reset after each decision in both the
       sampled and the fallback network.
     - hysteresis width rows on the netlist as built.
     - sampling holds, so no fallback was needed. The select loads while the
       sampling switch is open, through a select pair ahead of it (section
       10, H1): met, widths within 0.67% of nominal at every
       corner (returns bench).

7. Findings of the sampled-input work
=====================================

Building the sampled inputs turned up the cases below (design notes 6).

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 26 26 14

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - S1
     - An RC-timed pulse of 7.6 ns ended 0.2 ns after a decision at the
       trip rail at ss, 1.62 V, -40 C with low passives, where a slower
       decision would leave the latch stale.
     - high
     - The delay is set at that crossing (10.0 ns pulse) and checked against
       the 20 ns window at slow (18.9 ns open, design notes 10.1).
     - ``decision`` bench at the crossings; a copy of the kick deck with the
       buffer's nodes saved.
     - met: 7.17 ns decision at ss_cold_passives_low (crossings 4.2).
   * - S2
     - RC delays cost C x V x f (4.5 uA for 0.25 pF) and crowbar current on
       their slow ramp (+0.5 uA).
     - medium
     - One 40 fF section, ramp-side gate devices 0.5 um long.
     - ``current`` bench.
     - met: 10.99 uA at tt against 12 uA (budget 11.5 uA).
   * - S3
     - A standard NMOS switch added 10 ns to the tap time constant at slow.
     - medium
     - Minimum nfet_01v8_lvt switches.
     - ``taps`` bench at every corner.
     - met: 38.1 ns at slow; 39.5 ns with the select pair ahead of each
       switch (CI of commit ddad146).
   * - S4
     - The kick residue, read between decisions, no longer sees a missing
       reference hold capacitor (-0.66 mV under the fault).
     - high
     - Own rows uv_decision_gap and ov_decision_gap on the mean input
       difference over the first 2 ns of a decision.
     - ``kick`` bench; faults hold_caps_on_taps_only and reference_unsampled
       aimed at uv_decision_gap.
     - met: below 0.1 mV at every corner; both faults caught (CI faults
       check, 4 of 4).

8. Mismatch over 200 samples at fast
====================================

``make mismatch-200`` ran the trip bench on 200 mismatch samples at fast
(ff, 1.98 V, 125 C, passives low) on commit 6ea70b6, in a copy of the tree,
with the comparator extracted and the other blocks as schematics. Its first
20 samples are the ones that CI draws at fast. One sample took 66.4 s of CPU
on average. The table gives both trip points' error at the rail and the
supply shift of each sample (worst edge position and direction).

.. list-table::
   :header-rows: 1

   * - Figure
     - UV, first 20
     - UV, all 200
     - OV, first 20
     - OV, all 200
   * - trip error, mean
     - -0.143%
     - +0.004%
     - +0.019%
     - -0.027%
   * - trip error, sigma
     - 0.488%
     - 0.550%
     - 0.520%
     - 0.562%
   * - mean -/+ 3 sigma
     - -1.61% .. +1.32%
     - -1.65% .. +1.66%
     - -1.54% .. +1.58%
     - -1.71% .. +1.66%
   * - supply shift, worst
     - +0.30 mV
     - -0.50 mV
     - +0.30 mV
     - -0.50 mV
   * - supply shift, sigma
     - 0.19 mV
     - 0.19 mV
     - 0.17 mV
     - 0.19 mV
   * - supply shift, mean magnitude
     - 0.16 mV
     - 0.17 mV
     - 0.14 mV
     - 0.16 mV

The first 20 samples understate sigma by 11% (UV) and 7% (OV) here, inside
the factor of 1.2 that the trip budget carries for a 20-sample run. The
worst of 200 samples is 1.71% against the 2.0% budget and the 2.5% limit.
The supply shift is read in steps of the search (0.05 mV to 0.2 mV at the
rail), so its spread is coarse: of the 200 samples, one UV and four OV
samples reach 0.5 mV, and none goes beyond. The review's 200 samples of
another seed at fast, before the sampled inputs, gave -2.01% (UV) and
-2.13% (OV) with a sigma of 0.61%. The kick's share of the mean is gone
(the nominal sample at fast reads +0.01% on both sides, against about -0.2%
before), and the sigma is a little lower.


9. Review of the sampled inputs
===============================

The sampled monitor (commit 9ce1215) was run as CI runs it and against
checks that the project had not seen, among them a fixed draw of 200
samples at slow and the decision bench with a short clk_in high time. The
fixes below landed with hysteresis on channel 1 (design notes 7 and 8).

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 26 26 14

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R9
     - The held inputs bootstrap during each decision (0.59 V to 1.11 V at
       fast), taken as the likely cause of the slower decision and of the
       supply shift at slow.
     - medium
     - Separating runs with ideal buffers holding the inputs (design notes
       8.1): the headroom loss alone moves the worst sample's trip by
       0.13 mV, so it is not the cause of the shift; it costs 1.7 ns of
       decision time at slow (7.63 ns against 5.97 ns).
     - scratch runs of design notes 8.1; ``decision`` bench at slow.
     - decision time met (10 ns); the stretch row stays open.
   * - R10
     - The supply shift's tail moved to slow, as a level effect.
     - high
     - The level effect was the start of each search step: the first
       decision after the operating point kicks the ladders hard, and the
       third decision still read 0.8 mV of it at 1.62 V. The search reads the
       fourth decision (design notes 8.2).
     - ``make mismatch-200 MISMATCH_CORNER=slow``, before and after (section
       11); ``trip`` bench at every corner.
     - met: over 200 samples at slow no shift exceeds 0.30 mV (1.69 mV
       before); seed 2 at most 0.50 mV (fast, OV).
   * - R11
     - The replica check was widened to 20 uV.
     - low
     - The replica's own nodes are read at 1 uV plus the most that the
       leakage the deck measures can drop there (design notes 7.4).
     - model block tests (a 100 pA leak passes, unbalanced leaks and a
       miswired replica fail); ``model`` bench at every corner.
     - met: uv_ref 6.1 uV below vref at fast within a bound of 7.9 uV
       (99.6 pA measured); 0.49 uV within 1.55 uV at tt..
   * - R12
     - The decision bench typed its own switches and capacitors.
     - low
     - One cell for a comparator input, analog/sampler.spice (select pair,
       sampling switch, hold capacitor), used by the hold network and by
       benches/decision.sp.
     - ``decision`` bench in both configurations.
     - met.
   * - R13
     - clk_in timing was not stated.
     - low
     - The datasheet states a minimum high time of 20 ns, a minimum low time
       of 30 ns and a duty range of 20% to 70% at 10 MHz. Below 20 ns high
       the switches close before the comparator's reset, and below 15 ns low
       the pulse shortens and the switches close before the reset. The
       filter's constraints cover the whole range (flags 31 ns to 90 ns after
       its edge).
     - own rows decision_shortest_high and decision_shortest_low
       (``decision`` bench with clk_in high for 20 ns and for 70 ns) at every
       corner; ``flow`` bench.
     - met: 7.28 ns and 7.24 ns at slow; setup slack 8.42 ns at slow.

10. Findings of the hysteresis work
===================================

Building hysteresis on channel 1 turned up the cases below (design notes 7;
H6 in design notes 10).

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 26 26 14

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - H1
     - Two sampling switches on each input need gates, a select latch and
       46 transistors, about 1.4 times the sampled monitor's CPU.
     - high
     - A select pair ahead of the one sampling switch of each input, which
       changes only while that switch is open: 24 transistors. Twice-minimum
       select switches keep the tap time constant at 39.5 ns at slow.
     - ``taps`` bench at every corner; one trip sample timed; CI CPU.
     - met: tap time constant 39.5 ns at slow (41.4 ns at the worst
       crossing), trip sample 82.3 s against 65.8 s at tt side by side, CI
       171 CPU minutes on a clean clone of commit ddad146.
   * - H2
     - The first decision after the operating point is inverted at slow,
       and its kick leaves up to 6 mV across tap and replica.
     - high
     - rst_n held low for at least two rising clk_in edges after power-up
       or a clock restart (datasheet section 5.4), which the filter and the
       selects already ignore; the trip search reads the fourth decision.
     - own row powerup_hysteresis (reset two cycles, both latch states
       forced); ``trip`` bench.
     - met: power-up 9.61 cycles; 200 samples at slow within 0.30 mV.
   * - H3
     - The filter's constraints assumed a 50% clk_in duty.
     - medium
     - Flag input delays of 31 ns to 90 ns, over the stated duty range.
     - ``flow`` bench.
     - met: setup slack 8.42 ns at slow, hold 0.22 ns at fast.
   * - H4
     - A step ceiling of 0.1 ns, taken from the print step, made the ripple,
       window and step runs take a step every 0.1 ns over tens of
       microseconds.
     - medium
     - A 1 ns ceiling in those decks and in the power-up bench, checked
       against the 0.1 ns runs (design notes 7.2). The threshold searches
       keep 0.1 ns: a 1 ns ceiling moved the nominal trip at slow by 1.6 mV.
     - ``ripple``, ``window`` and ``step`` benches.
     - met: the same latencies to 0.001 cycle at slow, no deassert.
   * - H5
     - A listed cell that another listed cell instantiates is defined twice
       in the netlist that signoff writes (sampler inside hold_network).
     - low
     - None needed: the copies are the same file, and ngspice keeps the first.
     - every bench's cells.spice.
     - noted.
   * - H6
     - From a dead supply the first edge gave no pulse; the two-edge reset
       held one inverted OV decision, which latched.
     - high
     - A PMOS precharges the clock's delay node while clk_in is low.
     - own rows powerup_ramp, powerup_ramp_mismatch.
     - met: none missed.

11. Mismatch over 200 samples at slow
=====================================

``make mismatch-200 MISMATCH_CORNER=slow`` ran the trip bench on 200
samples at slow (ss, 1.62 V, -40 C, passives high), before the fix on commit
9ce1215 and after it on commit f9fbdb6 (hysteresis netlist, fourth decision
read), each in a copy of the tree with the comparator extracted and the
other blocks as schematics. Design notes 8.3 gives the whole record,
with a partial run of the hysteresis netlist before the fix.

.. list-table::
   :header-rows: 1

   * - Figure
     - before
     - after
   * - OV supply shift, mean and sigma
     - +0.242 mV, 0.234 mV
     - -0.013 mV, 0.123 mV
   * - OV supply shift, worst
     - +1.688 mV
     - -0.300 mV
   * - samples above 0.7 mV (either side)
     - 2
     - 0
   * - UV supply shift, worst
     - -0.500 mV
     - -0.300 mV
   * - UV trip error, mean -/+ 3 sigma
     - -1.49% .. +1.53%
     - -1.50% .. +1.58%
   * - OV trip error, mean -/+ 3 sigma
     - -1.50% .. +1.39%
     - -1.44% .. +1.51%

The review's outside draw (1.94 mV) is not held here and was not rerun.

12. Review of hysteresis and the second-rail plan
=================================================

The plan for the second rail was reviewed against the built hysteresis
netlist. Each finding is kept below with the test or run that covers it;
design notes 9 gives the runs.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 26 26 14

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - P6
     - hyst = 1, rail2 at 0.836 V, en2 low for 1 us and then high: with the
       foot open every held tap input of channel 2 restarts at rail2, and
       flops on clk_logic could release the selects after decision 1,
       which is wrong and at slow inverted.
     - high
     - Channel 2's own gated decisions are counted in the filter
       (rtl/enable_sequence.sv), cleared at once by en2 = 0 or rst_n = 0;
       rst2_n rises as the fourth gated decision starts, so three are
       discarded (design notes 9.5). The foot closes from en2.
     - own rows enable_latency, enable_short_pulse and
       enable_channel1_undisturbed (``enable`` bench at slow, hyst = 1,
       rail2 at 0.836 V and 0.764 V, ten phases 10 ns apart after 1.01 us
       low, one 40 ns low pulse); the filter2 cocotb bench.
     - met: pgood2 10.51 to 11.41 cycles after en2 at both levels, 10.96
       cycles after the short pulse, no channel-1 upset (CI on a clean
       clone of commit 6efc095).
   * - P7
     - The two-rail current row leaned on a fallback that breaks channel
       1's tap row.
     - high
     - Channel 1's ladder kept; channel 2's unit lengthened to 10.5 um
       (37.6 ns at slow, design notes 9.7); the gate reads no new node of
       the RC delay, only the front end's NAND outputs.
     - own rows channel2_tap_time_constant (slow), monitor2_current_disabled
       and monitor2_current_enabled (tt).
     - met: 37.6 ns at slow; 11.66 uA with en2 = 0 and 20.37 uA with
       en2 = 1 at tt (same run).
   * - P8
     - A two-channel trip sample costs about twice a one-channel one, and
       CI must stay within 180 CPU minutes for a 2-core machine.
     - medium
     - monitor2 runs at tt on the nominal sample (one joint search of rail
       and rail2, returns, currents, window walk), the enable row at slow
       and the clock-gate deck at every corner; 20 samples and the corners
       of channel 2 are the recorded make target channel2-record. Every
       trip-search step starts from the running level of the common
       sources and reads the second decision, which agrees with the fourth
       within one step on the CI seed at every corner (design notes 9.1).
     - CI CPU and wall time; one two-channel sample timed on a sketch
       (161.7 s at tt).
     - met on one host, open on another: 142.7 CPU minutes and 27 min 43 s
       on 8 cores, CI on a clean clone of commit 6efc095 (171 CPU minutes
       on commit ddad146); 301.5 CPU minutes and 49 min 24 s for a clean
       clone of commit 920d8f6 on a slower host, where a trip sample takes
       61 s alone (design notes 9.10, signoff/pending ci-cpu-budget).
   * - R14
     - The slow supply shift was a start-up residue that the search read;
       the first decision after power-up or a long clock pause is inverted
       at slow.
     - medium
     - The search starts each run from the running level (P8). Channel 2's
       enable sequence discards three gated decisions (P6). A weak device
       holding the common source near its running level is left to the
       comparator's redraw with the whole monitor, with a row on the first
       decision from the operating point.
     - ``trip`` bench at every corner; enable rows at slow.
     - met for the search and channel 2; the comparator change is carried
       to the drawing of the whole monitor.
   * - R15
     - The trip error's margin rests on the comparator's offset: UV +2.02%
       (now +2.01%) on the CI seed at fast against the design's 2.0% budget.
     - medium
     - Carried to the drawing of the whole monitor: a larger pair area at
       the same headroom, weighed against the kick on the held nodes, the
       decision time and supply rejection, with ``make mismatch-200`` at
       fast before and after.
     - ``trip`` bench at every corner.
     - met on the CI seed's new draw (design notes 10.1): UV -1.49% to
       +1.44% at fast. The devices are unchanged, so the margin is too; the
       pair area stays with the drawing of the whole monitor.

13. Findings of the second-rail work
====================================

Building the second rail turned up the cases below (design notes 9).

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 26 26 14

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - N1
     - A subcircuit defined inside another cell's file is not supplied to a
       deck that instantiates only it (clock_front inside clock_buffer.spice).
     - high
     - The clock front end and final stage are cells of their own;
       ``clock_buffer`` is a level above them in monitor.spice.
     - every bench on ``monitor2``; the locked rows on ``monitor``.
     - met: SIGNOFF PASS with ``monitor`` unchanged device for device.
   * - N2
     - Both channels' gates load the shared pulse_n, and the first gated
       stage lagged ``monitor``'s clock by up to 142 ps (slow).
     - medium
     - Widened NOR pull-ups, third-stage pull-down and final drivers.
     - own row clock_gate_delay_match at every corner.
     - met: 28.6, 9.5 and 23.2 ps.
   * - N3
     - A 1 ns en2 edge inside a comparator pulse stopped the co-simulation
       with a time reversal after a rejected step.
     - medium
     - 10 ps en2 edges in the enable bench.
     - ``enable`` bench at slow, both levels.
     - met.
   * - N4
     - Releasing channel 2 at the end of its third decision discards only
       two and moves the selects during their own reset.
     - medium
     - rst2_n rises as the fourth gated decision starts.
     - filter2 cocotb bench; enable rows.
     - met.
   * - N5
     - The gated sampling phase leads the tails by 0.13 ns at fast, against
       0.16 ns in ``monitor``.
     - low
     - None: the switch turns off before the phase reaches half supply.
       Channel 1's trip shift with channel 2 running would show a kick on
       the shared reference.
     - own row channel1_shift_with_channel2.
     - met at tt (0.00 mV); -0.195 mV at fast in the channel-2 record.
