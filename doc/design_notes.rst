.. ------------------------------------------------------------------------------
.. design_notes.rst    design failures, causes and fixes
.. ------------------------------------------------------------------------------

==========================
samara-watch: design notes
==========================

Each entry records a failure met while building the monitor, with its cause
and the fix. Figures name the run that made them. All are schematic figures
unless marked otherwise.

1. Benches and measurement
==========================

1.1 Comparison in a control block wrote a file
----------------------------------------------
The first window bench compared PGOOD with half the supply as
``let wrong = (pgood_now > half)``. ngspice read ``>`` as output redirection,
so the line failed and left a stray file. The comparison now uses ``gt``.

1.2 d_cosim does not restart
----------------------------
A second ``tran`` in the same ngspice process, with or without ``reset``,
leaves the Icarus filter where the first run ended, so PGOOD never rises
again. The step bench needs the tap crossing times of a first run to place
its fifth clock phase, so it runs two decks: an analog-only run that finds
the crossings, then one transient with the filter that holds all five
phases (``python3 -m latency``).

1.3 One clock edge too many at power-up
---------------------------------------
The cosim wrapper counted 21 clock edges in the first 20 cycles of the
window bench at tt. The extra edge was the input bridge settling at time
zero, where clk_logic starts high. Edges at time zero are no longer counted,
and the count is 20.

1.4 ``par()`` is not accepted by ``meas`` in a control block
------------------------------------------------------------
The kick and ripple benches measured ``par('v(a) - v(b)')`` inside
``.control``, which ngspice rejects there. Differences are now formed with
``let`` and measured as vectors.

1.5 A sweep run beside a sign-off run changed its code under it
---------------------------------------------------------------
``signoff run`` starts ``python3 -m trip`` once a sample, and each start reads
the package afresh. An edit of trip/bench.py while a run was in progress
would have given the later samples different code from the earlier ones, so
that run was stopped and repeated. Sweeps and trials now run in a copy of
the tree outside the project.

1.6 The edge refusal fired on the bracket ends
----------------------------------------------
The first edge sweep (``make -j3 edge-sweep``, schematic) failed at tt and
slow at 90% of the interval from tail switching to decision: ``uv: the
decision ended 1.90 ns after the clock, before the supply edge at 1.93
ns``. The search refused the wave run whenever any simulated rail level
decided before the edge's midpoint, and the bracket ends, 8 mV from the
trip point, decide faster than the 1 mV overdrive at which the interval is
measured. Those levels decide the same way with or without the edge, so
the refusal now applies to the slowest decision of the wave search, the
step nearest the trip point and a lower bound of its decision time
(``trip.bench.check_edge_inside``, with its own test).

The second sweep then failed at slow on the falling wave: ``uv: the
decision at the trip point ended 3.66 ns after the clock, before the
supply edge at 4.30 ns``. The edge positions were fractions of the quiet
decision at vdd = 1.62 V, but the falling wave holds the supply at 1.72 V
until its edge, and the comparator decides about 1 ns sooner there. The
search now measures the tail and decision delays for each wave on the
wave's first level, at the same 1 mV overdrive, and places that wave's
edges within them (``uv_decision_falling_ns`` and the like in the
``trip`` output).

1.7 A three-sample sweep misses the trip-error row
--------------------------------------------------
The edge sweep runs the ``trip`` bench on 3 samples a corner, and
``signoff sim`` then judged ov_trip_error on those 3 samples: -2.74 % at
fast, -2.70 % at tt and -2.59 % at slow (mean -/+ 3 sigma), against 2.5 %.
Cause: a sigma from three samples is a poor estimate, and one of the three
(sample 3, about -1.0 % at every corner) sits far out. The full run with 20
samples gives -1.61 % worst for OV and -1.87 % for UV (``signoff run``), so
nothing was changed; the sweep's rule in the Makefile lets ``signoff sim``
end nonzero and leaves the check of its figures to ``python3 -m trip.edges``,
which fails when any sample's log lacks a position.

1.8 ``reset`` drops the save list
---------------------------------
The second run of the ``decision`` and ``kick`` decks, after ``reset``, saved
every node of the circuit (131 MB in memory for one kick run at a crossing).
The figures were right, but the runs were slower than needed. Each deck now
gives its ``save`` line again after every ``reset``.

1.9 A narrow bracket put a midpoint on the known offset
-------------------------------------------------------
With a first narrow quiet bracket of -/+12 mV, the known-offset test of the
trip search (``tests/test_trip_search.py``, +3 mV) failed with ``above_ov is
0.900 V at rail 1.055250 V, neither 0 nor 1``: the fourth midpoint fell
exactly on the ideal comparator's trip point, where its flag sits at half
supply. The bracket is -/+12.5 mV, which needs the same seven halvings to
reach 0.2 mV and whose midpoints miss the test's trip points.

2. Comparator
=============

2.1 First cut offset beyond the budget
--------------------------------------
The first comparator, with a stronger first-stage tail and the latch stage
fed straight from the integration nodes, showed an input offset above 12 mV
in 19 of 20 mismatch samples at tt (``signoff sim signoff/samara_watch.toml
trip --corner tt``, schematic). Cause: the first stage integrated fast, in
strong inversion, so its gain before the latch stage took over was low and
the latch stage's own mismatch came through almost undivided. Fix: a
near-minimum first-stage tail (0.5/0.15 um), and NMOS feet under the latch
stage gated by the integration nodes, so that the latch stage cannot
regenerate before the integration has built up its gain. The feet are an
addition to the block table of the plan. A mismatch estimate of the new
comparator gave an input-referred sigma of 3.46 mV at tt, 3.32 mV at slow
and 3.82 mV at fast, of which the latch stage gives 0.72, 0.53 and 1.28 mV
(mismatch runs of the comparator alone with one device group varied at a
time, made while designing on copies of the decision deck that are not
kept; schematic). The trip rows of ``signoff run`` are the figures that
count: mean -/+ 3 sigma within -1.87 % to +1.57 % over the three corners.

2.2 Kick of the input pair well above the plan
----------------------------------------------
The plan expects the input pair to lift its gates by 45 mV to 200 mV when
its tail turns on. The ``kick`` deck at fast, rail at 1.05 V, shows the
common mode of ov_tap and ov_ref rising from 0.56 V to 0.95 V (0.39 V) at
the rising clock edge and falling to 0.16 V at the falling edge (waveform of
the kick deck written out at fast, schematic); 215 mV to 372 mV was read at
the other corners in the earlier design runs. Cause: the common source
swings from about 0.43 V (the pair cut off against its grounded drains)
to the supply, and 52 um devices at L = 0.15 um put about 60 fF of gate
capacitance against 130 fF on each tap. The replica ladder turns this into
a common-mode disturbance, which is why the residue below stays at a few
millivolts, but every percent of mismatch between the two inputs' networks
now weighs four times more than planned.

2.3 Kick residue at the fast corner (second review, case 2)
-----------------------------------------------------------
The ``kick`` deck gives ov_tap minus ov_ref 1 ns before the tenth decision
of 2.11 mV at fast, rail at 1.05 V, against the own row's 2 mV
(``signoff sim signoff/samara_watch.toml kick --corner fast``, schematic);
1.54 mV at tt and 0.91 mV at slow. With the UV comparator's clock tied off
in a copy of the monitor, the same deck reads 0.80 mV: the rest comes from
the UV comparator, whose inputs differ by 63 mV at that rail level. When
its tail turns on, the channel charge of its two halves differs, so its
own two inputs move by different amounts (uv_tap minus uv_ref falls from
65 mV to 59 mV during the decision and recovers at reset), and that
difference reaches ov_tap, but not ov_ref, through the 8-unit resistor.
Three attempts, each the kick deck at fast on a copy:

1. Cross-connected neutralisation, a pfet_01v8 of 6.5 um by 0.15 um per
   finger from each gate to the opposite integration node: ov residue
   3.04 mV, uv residue 1.32 mV. Worse.
2. The same with 2 um per finger, about the overlap capacitance alone:
   2.41 mV. Worse. The difference is carried by the gate-to-channel
   charge, not by the gate-drain overlap that neutralisation cancels.
3. Hold capacitors of 0.16 pF (cap_mim 8.8 um square) in place of 0.12 pF:
   2.10 mV; the smaller kick is lost to the slower recovery (tap time
   constant 40.2 ns at slow).

None was kept, and the row stayed in signoff/pending with 2.11 mV. A fix at
the cause has to stop the other comparator's differential charge from
reaching the tap: separate ladders for the two taps (twice the divider
current, past the analog current limit at the present resistance),
time-interleaved decisions of the two comparators, or inputs that are
sampled and isolated from the ladder while the comparators decide. The last
was built (section 6), and the residue is now below 0.11 mV at every
corner. The trip rows themselves are measured
with both comparators clocked on the shared ladder, so the effect is inside
their figures.

The nominal trip points at slow were measured as the second review asked,
with both comparators clocked on the shared ladder
(``TRIP_EDGE_FRACTIONS=0.5 signoff sim signoff/samara_watch.toml trip
--corner slow --samples 0``, schematic): UV trip 0.9482 V (-0.19%), OV
trip 1.0509 V (+0.08%), CPU 125 s. The same search on a copy of the monitor
with the other comparator's clock tied low gives 0.94977 V (-0.02%) and
1.0498 V (-0.02%). The other comparator moves the UV trip by -1.6 mV and
the OV trip by +1.1 mV at the rail, both outward, so the window widens as
the case predicted; both figures stay well inside the 2.5% limit, and the
trip rows carry the effect at every corner and sample.

2.4 Winning output driven below ground at the start of reset
-------------------------------------------------------------
When clk fell, the integration nodes discharged in about 0.5 ns, and the
channel charge of the 5 um feet went to the latch-stage tail node and the
foot nodes, which float once the tail is off. The winning output followed
through its latch NMOS. Copies of the ``decision`` deck with outp, outn,
the tail node and both feet saved over a whole cycle (nominal sample,
schematic with wire loads) gave these lowest levels, with the decision time
at +1 mV beside them:

.. list-table::
   :header-rows: 1

   * - Variant
     - outn, slow
     - tail, slow
     - feet, slow
     - outn, fast
     - decision, slow
   * - first cut
     - -0.64 V
     - -0.65 V
     - -0.65 V
     - -0.54 V
     - 4.59 ns
   * - tail held by an NMOS on clk_n, 1 um
     - -0.20 V
     - -0.07 V
     - -0.32 V
     - -0.12 V
     - 4.68 ns
   * - outputs reset by PMOS on clk, 0.42 um, no tail hold
     - -0.18 V
     - -0.47 V
     - -0.45 V
     - 0.00 V
     - 4.61 ns
   * - both: tail hold 0.42 um, output reset 0.84 um (kept)
     - -0.01 V
     - -0.07 V
     - -0.15 V
     - 0.00 V
     - 4.70 ns

Holding the tail node alone only gives the source side of the feet a
path. Their drain side still dumps its charge on the winning output and on
the losing side's foot, which floats behind a latch NMOS that is off. The
clocked output reset lifts both outputs as soon as clk falls, so both latch
NMOS conduct and both feet sit near vdd minus a threshold when the
integration nodes fall. The decision at slow is 0.1 ns (2%) longer, from
the reset devices' drain capacitance on the outputs. The ``decision`` deck
now prints the lowest level and the highest level above vdd of outp, outn
and the tail node over a whole cycle, held by the own rows
decision_low_excursion (at least -0.2 V) and decision_high_excursion (at
most 0.2 V).

On the extracted comparator, a copy of the same deck with every inner node
saved from the third falling clock edge through the fourth decision and its
reset (the cell netlist of ``signoff run signoff/comparator.toml``) stays
between -0.09 V (foot_p at slow) and vdd + 0.11 V (the idle second
comparator's outputs at fast). The common source is the one node left
without a driver in reset: it decays to 0.90 V at slow and 0.32 V at fast
through the cut-off pair, which is the kick of design notes 2.2.

3. Figures against the plan's budgets
=====================================

Figures of ``signoff run signoff/samara_watch.toml`` on commit 4bea57a,
schematic. Those within 30% of the plan's budget are in the README's table
only: tap time constant 26.3 ns at tt against 31 ns, analog current
9.12 uA against 10.3 uA, deassert 5.30 cycles at slow against 5.75.

3.1 Decision at slow 41% faster than budgeted
---------------------------------------------
The ``decision`` deck gives 4.60 ns at slow for 1 mV of overdrive, against
the plan's 7.8 ns (0.8 ns clock buffer, 4.5 ns integration, 2.5 ns
regeneration). The trip search at slow reads the tail switching 0.46 ns to
0.60 ns after the clock (``uv_tail_ns``), so integration and regeneration
together take about 4.1 ns where the plan had 7.0 ns. Cause: the plan sized
the integration for 28 fF nodes that must swing most of the supply, while
the latch stage here starts as soon as one integration node passes the
threshold of its NMOS foot (note 2.1), and the integration nodes carry only
the pair's drains, the feet's gates and 3 fF of wire. No change: the
margin covers the crossings not yet run; the 5 ns stretch row is met with
0.4 ns to spare.

3.2 Trip sample CPU 35% above budget
------------------------------------
One trip sample takes 122 s of CPU on average at tt (20 samples, 114 s to
137 s; ``cpu_s`` in the ``trip`` output) against the plan's 90 s. Cause: a
sample is 62 transient runs of three cycles (for each side, 10 steps of the
quiet search, 1 timing run, and 10 steps for each of the two wave phases,
counting its own timing run), about 2.0 s each for the whole monitor with
its 133 divider units, where the plan's figure allows 1.45 s. The wave
phases' timing runs (note 1.6) add 4 of the 62. The whole run still takes
179 CPU minutes and 30 minutes of wall time on 8 cores, against the
plan's 170 and 30; no change.

3.3 The fifth clock phase is not the worst for reassert
-------------------------------------------------------
The ``step`` bench's fifth phase, a rising edge 1 ns before the crossing
of tap and reference found in a first run, gives the worst deassert (5.21
cycles at tt against 5.11 for the four fixed phases) but a shorter
reassert (8.28 against 9.11 cycles), at every corner. Likely cause, not
checked by a separate run: the comparator integrates for about 2 ns after
the edge while the tap still moves by about 0.6 mV/ns, so on the reassert
ramps the edge 1 ns early already reads in-window and starts the count a
cycle sooner than the fixed phases' worst. The row takes the worst of all
five phases, so the reassert figure comes from the fixed phases; the fifth
phase still does its job on deassert, the tighter of the two latencies.

3.4 Trip sample made cheaper before extraction
----------------------------------------------
One nominal trip sample at tt took 118.8 s of CPU on the mended schematic
(``signoff sim signoff/samara_watch.toml trip --corner tt --samples 0``,
62 transients). Two cuts were tried on copies of the tree.

A larger largest time step (0.25 ns and 0.5 ns in place of 0.1 ns) broke
the search: the supply-wave search no longer found its trip point within
-/+8 mV of the quiet one, so the integration of the kick and the supply
edge is not trustworthy at those steps. It was not kept.

The kept cut leaves the settling and the step size alone. The quiet
timing is read from the search's own run nearest 1 mV above the trip point
(``uv_timing_overdrive_mv`` gives its distance), in place of a run of its
own, and both searches start from a narrow bracket (-/+12.5 mV quiet,
-/+1.5 mV under the wave) whose ends are simulated only when the halving
never left them. A trip point outside the narrow bracket repeats the search
over the old bracket (-/+20 mV, -/+8 mV), which checks both ends, so an
inverted comparator still fails the search (``trip.search.bisect_near``,
with its own tests). A sample now takes 34 transients and 66.9 s, with the
same trip points within the 0.2 mV resolution (UV 0.94873 V against
0.94867 V, OV shift 0.28 mV against 0.31 mV).

4. Comparator layout
====================

The comparator is drawn by layout/comparator.py (``make layout``) and signed
off alone by signoff/comparator.toml. The notes below come from
``signoff run signoff/comparator.toml`` and ``signoff extract
signoff/comparator.toml comparator`` while drawing.

4.1 Built-in offset of the first drawing
----------------------------------------
The first drawing decided the -1 mV case of the ``decision`` deck the wrong
way at slow (extracted). Its wiring coupled the two halves of the latch
stage unequally: the outputs ran side by side with one of them next to
common, and the int lines had different lengths. The outputs now cross at
the centre, so each half of the latch stage is the mirror of the other, both
int lines on met3 have the same length, common comes down on two mirrored
met3 lines clear of the crossing, and the output tracks are 1.2 um apart.
The couplings of the two halves match within about 0.06 fF.

4.2 A dummy on an integration node doubled its junction
-------------------------------------------------------
With the end dummies sharing the outer drain strips, Magic counted each
integration node's junction twice (33.3 um2 and 227 um against 19.6 um2 and
133 um drawn). At slow the -1 mV case then decided the wrong way and the
losing output dipped to 0.47 of vdd. The end dummies were moved to
diffusion of their own on common, which cured it (and 4.3 later removed
their diffusion altogether).

4.3 Transistor dummies made every monitor run 40% slower
--------------------------------------------------------
The extraction keeps every fully shorted dummy as a transistor, and the
first drawing had sixteen of them in each comparator (four end fingers of
13 um and twelve of 1 um in the dummy rows). ngspice evaluates them at every
time step like the 78 working devices of the monitor. One nominal trip
sample at tt took 95.8 s of CPU with the extracted netlist as written and
69.1 s with the sixteen lines taken out of a copy of it (``python3 -m trip``
on the cell netlist of ``signoff sim``, same trip points), so the dummies
alone would have put the whole CI run near 210 CPU minutes. The dummies are
now poly only, on field at the finger pitch: one at each end of each row
and a comb above and below the pair. ABBA over BAAB already gives each side
two outer and two inner fingers, so the ends are balanced between the two
sides. DRC, LVS and the decision row are unchanged by the change (6.14 ns
at slow before and after).

4.4 The extracted comparator decides 45% slower
-----------------------------------------------
The ``decision`` deck gives 2.47 ns at tt and 6.14 ns at slow on the
extracted comparator against 1.71 ns and 4.08 ns on its schematic without
wire loads (``signoff run signoff/comparator.toml``). Each integration node
carries 17.9 fF of wiring in the extraction against the 3 fF estimated, from
the met2 buses over the pair and the met3 line down to the latch stage, and
common carries 76 fF with its well. The 10 ns row holds with 3.9 ns to
spare; the 5 ns stretch row is missed at slow. Section 4.6 brings it under
5 ns.

4.5 Trip sample on the extracted comparator
-------------------------------------------
With the poly dummies, one nominal trip sample on the extracted comparator
takes 75.9 s of CPU at tt and 73.1 s at slow (``cpu_s`` of ``signoff sim
signoff/samara_watch.toml trip --corner tt --samples 0``, and the same at
slow), against 66.9 s on the schematic. The nominal trip errors are UV
-0.15% and OV -0.10% at tt, UV -0.22% and OV +0.07% at slow.

4.6 Three attempts at the 5 ns stretch decision time
----------------------------------------------------
Zeroing capacitances in copies of the extracted netlist at slow showed
where the 6.14 ns goes: all wiring on the integration nodes is worth
1.17 ns and all wiring on common 1.08 ns. Of the 17.9 fF on each
integration node, 12.4 fF couples to common, most of it from the pair's
drain strips of met1 running beside the common columns. Three attempts
were made, each on top of the one before, every one signed off alone
(``signoff run signoff/comparator.toml``: DRC clean, LVS match, fault
caught) and its excursions read with ``signoff sim signoff/samara_watch.toml
decision`` at slow and fast:

1. Drain strips on li, with met1 only under each bus via: 11.9 fF on each
   integration node and 64.5 fF on common. Decision 5.83 ns at slow,
   2.43 ns at tt, 1.69 ns at fast.
2. Latch-stage tail and its hold from 0.42 um to 1 um, and the output
   pull-ups from L = 1 um to 0.5 um, which halves their gate load on the
   integration nodes: 5.46 ns at slow. The lowest excursion improves from
   -0.047 V to -0.021 V. A smaller latch nMOS gave nothing, and shorter
   feet (-0.24 ns) were left out because they raise the latch offset.
3. Pair tail from 0.5 um to 0.65 um: 4.68 ns at slow, 1.93 ns at tt,
   1.39 ns at fast, with the losing output above 0.61 of vdd at fast. The
   kick bench at fast gives uv 1.06 mV and ov 2.22 mV (unchanged), and the
   analog current at tt 10.62 uA.

All three are kept. The area is unchanged at 605.95 um2. The stretch row
holds with 0.32 ns to spare at slow, so a later change that loads the
integration nodes will show here first.

A copy of the decision deck (+1 mV) with every inner node saved (int_p,
int_n, common, both feet, the latch-stage tail, the outputs, clk and clk_n)
was read from the third falling clock edge through the reset and the next
decision, on the extracted netlists of the CI run of commit 41665f1. At tt,
slow and fast every node stays between -0.11 V (foot_p at slow) and vdd +
0.04 V, and no node floats: common returns to vdd and the integration nodes
to ground in every reset.

4.7 Supply rejection restored after the decision-time changes
-------------------------------------------------------------
Design review R5 found that the changes of 4.6 raised the supply shift. Each
candidate below was drawn, extracted and searched on the same ten samples of
seed 2 at fast (``signoff sim signoff/samara_watch.toml trip --corner fast
--samples 10 --seed 2 -j 4``), with the li drain strips of 4.6 kept in all
of them. The table gives the worst supply shift of the ten samples, the trip
error mean -/+ 3 sigma and the decision time at slow of ``signoff run
signoff/comparator.toml``.

.. list-table::
   :header-rows: 1

   * - Candidate
     - UV shift
     - OV shift
     - UV error
     - OV error
     - decision, slow
   * - as 4.6 (pair tail 0.65 um, latch-stage tail 1 um, pull-ups L = 0.5 um)
     - 1.69 mV
     - 1.22 mV
     - -2.59%
     - -1.75%
     - 4.68 ns
   * - pair tail back at 0.5 um
     - 1.22 mV
     - 0.84 mV
     - -2.45%
     - -1.74%
     - not run
   * - latch-stage tail and hold back at 0.42 um, pull-ups at L = 1 um
     - 1.03 mV
     - 0.66 mV
     - -2.33%
     - -2.13%
     - not run
   * - both reverted (comparator before 4.6, li strips kept)
     - 0.66 mV
     - 0.47 mV
     - -2.28%
     - -2.15%
     - 5.83 ns
   * - both reverted, pair tail 0.42 um (kept)
     - 0.47 mV
     - 0.47 mV
     - -2.24%
     - -2.15%
     - 6.42 ns
   * - both reverted, pair tail 0.5 um at L = 0.3 um
     - 0.47 mV
     - 0.28 mV
     - -2.27%
     - -2.00%
     - 8.32 ns

Both changes raise the shift, the latch-stage tail and pull-ups somewhat more
than the pair tail, and their effects add. A stronger latch stage and a
stronger pair tail both shorten the integration, so less gain stands between
the latch stage's response to the supply edge and the input. With both
reverted the worst sample sits at 0.66 mV, one search step below the 0.7 mV
budget, so the pair tail went on to the minimum width for more integration
gain. The longer pair tail rejects a little better but costs 1.9 ns more at
slow, and was not kept. The search steps are 0.19 mV, so shifts read in
multiples of about 0.094 mV.

The kept comparator, 20 samples at every corner on the CI seed and on seed 2
(extracted, ``signoff sim signoff/samara_watch.toml trip --corner CORNER
--samples 20 [--seed 2]``), still on the unsampled input network and the
1.0 um resistor unit of commit 6bc665c. One sample takes 76 s of CPU at tt
and 66 s to 67 s at slow and fast. Section 6.9 gives the same runs on the
sampled network.

.. list-table::
   :header-rows: 1

   * - Corner, seed
     - UV shift
     - OV shift
     - UV error
     - OV error
   * - tt, CI
     - -0.28 mV
     - 0.28 mV
     - -1.69% to +1.39%
     - -1.60% to +1.55%
   * - tt, 2
     - 0.28 mV
     - 0.28 mV
     - -1.74% to +1.11%
     - -1.79% to +1.45%
   * - slow, CI
     - 0.47 mV
     - -0.66 mV
     - -1.76% to +1.30%
     - -1.41% to +1.72%
   * - slow, 2
     - 0.47 mV
     - -0.47 mV
     - -1.80% to +1.07%
     - -1.60% to +1.68%
   * - fast, CI
     - 0.47 mV
     - 0.47 mV
     - -1.89% to +1.51%
     - -1.89% to +1.62%
   * - fast, 2
     - 0.47 mV
     - 0.47 mV
     - -1.94% to +1.13%
     - -2.07% to +1.37%

The OV trip error at fast on seed 2 reads -2.07%, past the 2.0% budget
though within the 2.5% limit. Its nominal sample at fast already sits at
-0.21% on both the schematic and the extraction, so the mean comes from the
kick on the unsampled input network and not from the drawing.
The decision takes 2.69 ns at tt, 6.42 ns at slow and 1.83 ns at fast, so
the 5 ns stretch row is missed at slow again and stays open, as the ranking
of supply rejection over the stretch row allows. The area is unchanged at
605.95 um2.

A copy of the decision deck with int_p, int_n, common, both feet, the
latch-stage tail and the outputs saved from the third falling clock edge
through two further cycles (extracted, both signs) stays between -0.10 V
(the losing side's foot at slow, at the falling clock edge) and vdd + 0.08 V
(the outputs at fast) at tt, slow and fast. Every node is at the same level
1 ns before the fourth and the fifth rising edge, and 1 ns before the fourth
and the fifth falling edge, so none floats. Common ends each reset at
0.79 V, 1.00 V and 0.39 V at tt, slow and fast, decaying through the cut-off
pair as in 2.4.

5. Trip model and filter flow
=============================

5.1 The mean kick misses the other comparator
---------------------------------------------
The model first took its kick term as the mean of tap minus reference over
the integration window, from the tail switching to the decision, with both
comparators clocked at the trip rail. Against the transistor trip search
(nominal sample, quiet supply, the extracted comparator as drawn before
section 4.6) it agreed within 1.18 mV at every corner (UV +0.45, +1.18 and
+0.34 mV, OV -0.48, -1.17 and -0.04 mV at tt, slow and fast; ``python3 -m
model.blocks`` and ``python3 -m trip`` on the headers and netlists of
``signoff sim ... --corner``). The check of section 2.3 failed, though. At
slow, with the other comparator's clock tied low in a copy of the monitor,
the transistors move by UV -1.76 mV and OV +0.98 mV when the other
comparator is clocked again, and the mean predicted -0.58 mV and -0.21 mV,
the OV side with the wrong sign. With the other comparator held, the mean
was exact to 0.01 mV, so the error lay in how the window weighs the other
comparator's disturbance, which ramps across it.

Bisecting the comparator with a 2 mV input step placed at different times
showed where it listens: between 3.0 ns and 4.6 ns after the clock at slow
(decision at 5.4 ns), 1.3 ns to 1.9 ns at tt, 0.7 ns to 1.2 ns at fast,
and nowhere earlier. Two attempts followed:

1. Mean over the window from the tail switching to the decision: agreement
   within 1.18 mV, case 2.3 wrong in sign (above).
2. Replay: the recorded tap and reference of the kick run drive the
   comparator bench from ideal sources, and a bisection finds the difference
   that must be added for the decision to flip. This carries the weighting
   and the common-mode rise during integration (0.1 mV at tt and fast,
   0.26 mV at slow). Agreement within 0.25 mV at every corner, and case 2.3
   predicted as UV -1.64 mV and OV +0.82 mV against -1.76 mV and +0.98 mV.

The model uses the replay and prints the plain mean beside it
(``kick_mean_mv``, ``agreement_kick_mean_mv``). The replay costs 20 s of
CPU a corner.

5.2 A one-cycle offset step reads low
-------------------------------------
The offset bisection first ran one clock cycle a step. The first cycle
starts with the pair's common source at its operating point (0.19 V at
slow) instead of the 0.93 V to which it decays between decisions, and read
the offset 0.24 mV low at slow. Each step now runs the trip search's three
cycles and reads the last decision.

5.3 A voltage-source PWL slows the replay eighteen times
--------------------------------------------------------
A PWL voltage source sets a breakpoint at every one of the 2,500 recorded
points and cuts the time step after each. The replay drives its inputs from
B sources with ``pwl(time, ...)``, which set none.

5.4 The comparator alone does not explain the supply shift
----------------------------------------------------------
The comparator bench under the trip search's supply wave moves the offset by
less than one bisection step (0.02 mV, under 0.7 mV/V) at every corner,
while the trip bench reads shifts of 0.1 mV to 0.7 mV at the rail. The
supply reaches the trip point through the kick of both comparators on the
shared ladder, so the model's S_vdd term predicts almost none of it. The
supply rows are judged by the trip bench itself. Running the kick and
replay under the supply wave would carry the network's share, and was not
done.

5.5 A missing hold capacitor throws the replay out of its bracket
-----------------------------------------------------------------
With the comparator as drawn before section 4.6 and the hold capacitors on
the taps only (fault hold_caps_on_taps_only), uv_tap minus uv_ref averages
-235 mV over the window at tt, and the replay's -/+5 mV bracket around the
mean's kick term decided one way at both ends, so the model stopped with an
error. The replay now widens to -/+40 mV on such a miss, and gives a kick
term of +268 mV there (``python3 -m model.blocks`` on a patched copy). The
transistor search of the same run stops as well (UV trip above 0.97 V), and
the fault is caught by the shorter kick bench (UV residue -36.8 mV at tt).

5.6 The model on sampled inputs
-------------------------------
The model now records and replays the held comparator inputs (uv_inp,
uv_inn, ov_inp and ov_inn), and its comparator bench takes both comparators'
inputs through the cells' own hold network, with the ladder nodes 1 kohm
from ideal sources. The offset therefore includes the comparator's own kick
on its held capacitors, and the kick term carries the rest of the network.
The clock pulse has ended when the bench reads a decision, so it reads the
latch, and a run in which neither output fell during the last pulse fails.
The network noise is .noise of the held inputs' difference with the clock
held low, because the switches freeze the noise tracked when they open.

On an early sketch of the clock buffer (two RC sections, with the
comparator of section 4.6) the first pulse after the operating point lifted
the held inputs to 0.86 V at slow, and the three-cycle search had not
settled when it read the third decision. The kick recorded at the first
estimate's rail then left the model 1.54 mV off at slow. The model now
records and replays the kick a second time at its own trip point when that
lies more than 1 mV from the recording rail (kick_passes). On the final
design one pass suffices at every corner.

The CI run of commit ce549ea gives the agreement and the terms below
(``model`` bench, nominal sample, quiet supply, extracted comparator). The
supply term is S_vdd times the wave step at the trip bench's edge positions,
rail-referred; the trip bench's nominal-sample shift beside it comes from
``signoff sim signoff/samara_watch.toml trip --corner CORNER --samples 0``
on commit 6ea70b6, the same circuit.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - UV agreement, model minus transistors
     - +0.002 mV
     - -0.012 mV
     - +0.135 mV
   * - OV agreement
     - +0.116 mV
     - +0.068 mV
     - +0.075 mV
   * - UV and OV kick term at the input
     - -0.005, -0.058 mV
     - +0.044, -0.139 mV
     - -0.060, -0.108 mV
   * - UV supply term, model / trip bench
     - -0.015 / -0.100 mV
     - +0.015 / -0.100 mV
     - -0.015 / +0.100 mV
   * - OV supply term, model / trip bench
     - -0.017 / +0.100 mV
     - +0.017 / +0.300 mV
     - -0.017 / -0.100 mV
   * - model bench CPU
     - 112 s
     - 127 s
     - 131 s

The model's supply term differs from the trip bench's shift by 0.08 mV to
0.12 mV at tt and fast and by 0.12 mV (UV) and 0.28 mV (OV) at slow, within
one or two steps of the trip search. Before the sampled inputs the trip
bench read shifts up to 0.7 mV that the model's term did not hold (section
5.4); with the inputs held, what is left of the shift is of the size of the
search's resolution, so the comparison can no longer tell the model's term
from the network's share.

6. Sampled inputs
=================

Each comparator input is now a 0.11 pF hold capacitor behind a minimum
low-threshold NMOS switch from its ladder or replica node
(analog/hold_network.spice). The switches open on the falling edge of
``sample`` just before the tails turn on, and close again once the reset has
returned the integration nodes to ground, so the input pairs' kick lands on
isolated nodes and leaves again with the tail's charge. The clock buffer
makes the comparator clock a pulse from the rising edge of clk_in and the
sampling phase around it, both from one RC delay (analog/clock_buffer.spice).
The figures below come from ``signoff sim signoff/samara_watch.toml BENCH
--corner CORNER`` on commit 6ea70b6 (extracted comparator) unless named
otherwise. Figures of variants that were not kept come from the same
benches on copies of the tree, also with the extracted comparator. Phase
timings come from a copy of the kick deck with the clock buffer's nodes
saved, rail at 0.95 V, which is not kept.

6.1 Phase timing
----------------

The table gives the lead of ``sample`` over clk_n (50% points), the pulse
width of clk, the time that the switches stay open (``sample`` at half
supply) and the time from the integration nodes' reset (50 mV) to the
switches closing, before the delay node's precharge (section 10.1 gives the
pulse and window after it).

.. list-table::
   :header-rows: 1

   * - Corner
     - lead
     - pulse
     - open
     - reset to closing
   * - tt
     - 0.19 ns
     - 10.0 ns
     - 11.9 ns
     - 1.09 ns
   * - slow
     - 0.33 ns
     - 15.8 ns
     - 18.6 ns
     - 1.73 ns
   * - fast
     - 0.16 ns
     - 7.2 ns
     - 8.6 ns
     - 0.59 ns
   * - ss, 1.62 V, -40 C, passives low
     - 0.33 ns
     - 9.8 ns
     - 11.9 ns
     - 1.18 ns

At the trip rail the UV decision, read from clk_in, took 7.8 ns at slow and
7.6 ns at the crossing of slow transistors with low passives, inside the
pulse. The decision bench gives 2.80 ns at tt, 7.27 ns at slow and 1.92 ns at
fast at 1 mV overdrive, against 10 ns. At slow it was 4.68 ns before section 4.7
and 6.42 ns after it. The rest of the rise came with the sampled inputs. A
likely cause, not checked by a separate run, is that the held gates rise
with the kick during the decision instead of being held down by the ladder,
which leaves the pair less overdrive at 1.62 V. The 5 ns stretch row is
missed at slow and stays open.

6.2 Two RC sections drew 4.5 uA
-------------------------------

The first sketch timed the pulse and the closing of the switches with two RC
sections of 0.2 pF and 0.05 pF of MIM. The monitor then drew 14.6 uA at tt
(copy of the kick deck, rail at 0.95 V), against 10.6 uA before. Every RC
capacitor is charged to vdd and discharged once a cycle, so 0.25 pF costs
0.25 pF x 1.8 V x 10 MHz = 4.5 uA. The delay now has one 4 um x 4 um
capacitor (about 40 fF with the resistor's own capacitance) behind a longer
resistor, and the two gates that read it switch at different levels of the
same ramp, so the second section is not needed.

6.3 The pulse ended before a slow decision
------------------------------------------

With a 220 um resistor the pulse lasted 10.7 ns at slow but only 7.6 ns at
ss, 1.62 V and -40 C with low passives, where the UV decision at the trip
rail took 7.4 ns. A decision still open when the pulse ends leaves both
outputs high, so the latch would keep a stale state near the trip point.
The passives' corners spread an RC delay by 1.7 to 1 between high and low,
while the decision follows the transistors, so the delay is set for the
crossing of slow transistors with low passives (9.8 ns pulse, 7.6 ns
decision) and checked against the 20 ns window at slow with high passives
(18.6 ns).

6.4 Crowbar current on the slow ramp
------------------------------------

Lengthening the resistor to 325 um raised the analog current at tt from
11.29 uA to 11.81 uA (current bench), against the 11.5 uA budget. Both
gates that read the RC node conduct from both rails while the ramp passes
between the thresholds, for several nanoseconds a cycle. Their ramp-side
devices are now 0.5 um long, which cuts that current and lengthens the
pulse, so the resistor went back to 200 um. The current bench reads
10.99 uA at tt.

6.5 A standard NMOS switch slowed the taps
------------------------------------------

With a minimum nfet_01v8 as the switch, the taps bench gave 43.8 ns at slow
(UV) against 33.9 ns without switches. At ss, -40 C and 1.62 V the switch
passes 0.63 V with little more than its threshold of overdrive. A 1 um
nfet_01v8 gave 35.7 ns and a minimum nfet_01v8_lvt 35.5 ns. The
low-threshold device was kept, because it injects less charge and loads the
sampling phase less.

6.6 Tap time constant on the 1.41 um unit
-----------------------------------------

The ladders moved to the characterised 1.41 um res_high_po unit (section
6.10), whose model carries twice the body capacitance of the 1.0 um unit.
With the switch, the taps bench then read 40.3 ns at slow against the 40 ns
budget. The hold capacitors went from 0.12 pF to 0.11 pF (7.2 um square),
which gives 38.1 ns. The kick residue and the decision gap did not change.

6.7 The residue row no longer saw a missing reference capacitor
----------------------------------------------------------------

With the hold capacitors on the taps' comparator inputs only (fault
hold_caps_on_taps_only), the kick bench's residue 1 ns before the tenth
decision stayed at -0.66 mV at fast, inside its 2 mV row: both held inputs
return close to their sampled values once the tails turn off, whatever the
kick did during the decision. The kick bench therefore also prints the mean
of each comparator's input difference over the first 2 ns of the tenth
decision, which is what the comparator integrates. Own rows uv_decision_gap
and ov_decision_gap hold it within 2 mV. Under that fault it reads -338 mV at
fast, and with the reference inputs wired to the replica nodes (fault
reference_unsampled) 36 mV to 226 mV. The design reads below 0.1 mV at every
corner.

6.8 Held inputs over a cycle
----------------------------

The kick bench reads the held inputs where ``sample`` crosses 40% of vdd in
its ninth cycle, once as the switches open and once as they close. The table
gives the common-mode return of the tap input, the return of the difference
between tap and reference input, and what reaches the ladder and the vref
pin over the last five cycles.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - UV tap input, closing minus opening
     - 31.9 mV
     - 0.76 mV
     - 92.5 mV
   * - UV difference, closing minus opening
     - -0.01 uV
     - -0.20 uV
     - -2.0 uV
   * - OV difference, closing minus opening
     - -0.67 uV
     - -0.22 uV
     - -3.8 uV
   * - uv_tap swing, peak to peak
     - 33.6 mV
     - 9.8 mV
     - 74.6 mV
   * - vref pin swing, peak to peak
     - 0.33 mV
     - 0.06 mV
     - 0.81 mV
   * - rail source peak current
     - 3.56 uA
     - 3.20 uA
     - 3.94 uA

The held inputs rise by 0.12 V to 0.52 V while the tails are on and do not
return all the way, because the pair's common source ends each reset above
where it started (0.79 V at tt, 0.39 V at fast) and decays through the cut-off
pair. The return is the same on both inputs within 4 uV, so it is common
mode. When the switches close, that charge goes to the ladder and the
replica alike, which is the ladder taps' swing above; the replica ladder
carries only a share of it to the vref pin, 0.81 mV at fast against 12.7 mV
before sampling. The residue 1 ns before the tenth decision is 0.005 mV (UV)
and 0.063 mV (OV) at tt, 0.04 mV and 0.10 mV at fast.

A copy of the kick deck with every node of the clock buffer, the held
inputs, the ladder and replica nodes and the UV comparator's common source
and integration nodes saved (rail at 1.05 V, last two of four cycles, commit
a73a12e's circuit, not kept) stays between -0.07 V (the buffer's third
stage at fast) and vdd + 0.07 V (the same node at slow) at tt, slow and
fast. The nodes inside the two NAND2 stacks are pulled to ground whenever
delay_rc is high, and the held inputs are the only nodes left undriven, while
the switches are open, which is their purpose.

6.9 Device count and CPU
------------------------

The specified monitor had 78 transistors with the comparators extracted.
Sampling adds 12: four switches and eight in the clock buffer (two NAND2
gates on the RC node, against one inverter taken out), with one resistor
and one MIM capacitor. Every transistor costs CPU in every run of every
bench, so the phases share the buffer's input inverter and the filter
clock's chain, and the sampling phase needs no gate beyond its NAND2. One
nominal trip sample at tt took 68.6 s of CPU on commit 6bc665c and 80.1 s on
a first sketch with 14 added transistors and two RC sections (``signoff sim
signoff/samara_watch.toml trip --corner tt --samples 0``, cpu_s). Since the
supply shifts stay below 0.7 mV, the supply-wave search starts from a
bracket of -/+0.8 mV at the rail instead of -/+1.5 mV, which saves one
halving in each of its four searches a sample; a shift beyond the bracket
still falls back to -/+8 mV. The CI run of commit ce549ea took 62.9 s, 65.6 s
and 61.6 s of CPU a trip sample at tt, slow and fast (66.4 s over the 200
samples at fast), and the whole CI 134 CPU minutes against 131 before the
sampled inputs.

6.10 Resistor unit
------------------

The ladders used res_high_po at w = 1.0 um, a width that the kit does not
characterise. Both now use the fixed-width model sky130_fd_pr__res_high_po_1p41
at l = 8.62 um, which is what Magic extracts for a drawn 1.41 um unit (with
l alone, no w) and what netgen matches against the line that
analog/divider.py writes (one unit drawn by a scratch klayout.db script,
extracted and compared, not kept). A w= on the schematic line still matches
but netgen reports it as an unmatched property, so the script writes l
only. In this kit the width models wrap the scalable res_high_po, whose
voltage-coefficient terms are commented out, so the unit's resistance does
not depend on the voltage across it (2263.1 ohm at 10 mV and at 1 V, tt).

The table compares the two units (taps, current, trip and decision benches
at the named corner, extracted comparator, before the sampled inputs; unit
sigma from the model's
mismatch terms, 2.06%/sqrt(w l) for the body and 6.3%/sqrt(w) for the head).

.. list-table::
   :header-rows: 1

   * - Figure
     - 1.0 x 5.8 um
     - 1.41 x 8.62 um
   * - unit at tt, slow, fast
     - 2264, 2483, 2061 ohm
     - 2263, 2488, 2057 ohm
   * - unit mismatch sigma
     - 1.12%
     - 0.74%
   * - rail current at tt
     - 3.322 uA
     - 3.322 uA
   * - tap time constant, tt, slow, fast
     - 27.0, 33.9, 21.9 ns
     - 30.4, 38.5, 24.4 ns
   * - nominal UV and OV trip error, tt
     - -0.113%, -0.121%
     - -0.093%, -0.140%
   * - decision at slow (bench resistors on the same unit)
     - 4.68 ns
     - 4.56 ns

The tap voltages are unchanged (0.631579 V and 0.571429 V at 1.00 V, tt).
The wider body doubles the poly-to-substrate capacitance that the model adds
to each unit (1.60 fF against 0.83 fF), which is what lengthens the time
constant (section 6.6). The 0.69 um width would have kept the capacitance
low but raised the unit's sigma to 1.73%, and the 2.85 um width puts about
7.5 times the capacitance on each unit.

6.11 Trip error and supply shift on two draws
---------------------------------------------

The supply shift has a long tail over samples, so the trip rows were run on
a second fixed draw as well (``signoff sim signoff/samara_watch.toml trip
--corner CORNER --samples 20 --seed 2``, commit 6ea70b6) beside the CI
seed's (CI of commit ce549ea, the same circuit). The table gives the worst
supply shift of 20 samples and the trip error mean -/+ 3 sigma.

.. list-table::
   :header-rows: 1

   * - Corner, draw
     - UV shift
     - OV shift
     - UV error
     - OV error
   * - tt, CI
     - +0.15 mV
     - -0.10 mV
     - -1.47% .. +1.36%
     - -1.30% .. +1.36%
   * - tt, seed 2
     - -0.30 mV
     - -0.30 mV
     - -1.54% .. +1.63%
     - -1.35% .. +1.60%
   * - slow, CI
     - -0.30 mV
     - +0.50 mV
     - -1.47% .. +1.45%
     - -1.25% .. +1.30%
   * - slow, seed 2
     - -0.30 mV
     - +0.94 mV
     - -1.49% .. +1.59%
     - -1.37% .. +1.57%
   * - fast, CI
     - +0.30 mV
     - +0.30 mV
     - -1.61% .. +1.32%
     - -1.54% .. +1.58%
   * - fast, seed 2
     - +0.30 mV
     - +0.50 mV
     - -1.77% .. +1.87%
     - -1.52% .. +1.78%

Every figure is inside the 0.7 mV and 2.0% budgets except one sample of the
second draw at slow, whose OV trip moves by 0.94 mV under the rising supply
edge placed early in the integration (10% of the interval from tail
switching to decision); its other positions and the falling edge give
0.30 mV or less. The same sample read -0.47 mV at worst on the unsampled
network (section 4.7), so the sampled inputs raise the shift at slow for
this sample. A likely cause, not checked by a separate run, is the same
as that of the slower decision (section 6.1): the held gates rise with the
kick, the pair integrates with less overdrive at 1.62 V, and more of the
latch stage's response to the supply edge reaches the input. The figure
stays far inside the 5 mV limit, and the 0.7 mV budget, which holds on the
CI seed at every corner and over 200 samples at fast, is missed on this
draw at slow. No further attempt was made in this work.


7. Hysteresis on channel 1
==========================

With hyst = 1 a comparator whose flag shows the rail outside the window
samples the ladder node one unit inward (unit 83 for UV, unit 77 for OV),
and its reference input the matching replica node. The select is made
beside each latch (analog/select.spice) and is held on the trip nodes while
the filter's rst_n is low. Figures come from ``signoff sim
signoff/samara_watch.toml BENCH --corner CORNER`` with the comparator
extracted unless named otherwise.

7.1 Two sampling switches a side cost 46 devices
------------------------------------------------

Two sampling switches on each comparator input, each gated by the sampling
phase and its select, need a gate pair per comparator (two NOR2 and an
inverter), a NAND3 for the select and, because hyst and rst_n change at any
time, a latch that loads the select only while the switches are open: about
46 transistors for the two comparators. The input network instead places a
select pair of switches ahead of the one sampling switch of each input
(analog/sampler.spice). The select pair is static between decisions and
changes only while the sampling switch is open, because the flags only move
during a decision, so the held node never sees both ladder nodes and no
select latch is needed. The price is a second switch in series with the
held node, so the select switches are twice minimum width. The change adds
24 transistors (eight select switches, two NAND3 and two inverters), from 90
to 114 in the monitor.

The table gives the tap time constant at slow (taps bench, clock held low)
for the variants tried.

.. list-table::
   :header-rows: 1

   * - Input network
     - tap time constant, slow
     - clocked tap lag, slow
   * - one sampling switch (commit 9ce1215, CI)
     - 38.1 ns
     - 38.0 ns
   * - select pair at 0.42 um ahead of it
     - 40.0 ns
     - 40.0 ns
   * - select pair at 0.84 um ahead of it (kept)
     - 39.5 ns
     - 39.3 ns

Only rst_n and hyst can move the select while the sampling switch is closed.
Then the held node follows the newly selected node for the rest of the
track phase, and the two select switches overlap for one inverter delay,
which ties the two ladder nodes of one unit together for some tens of
picoseconds on the tap and replica sides alike.

7.2 Device count and CPU
------------------------

One nominal trip sample at tt took 82.3 s of CPU on the hysteresis netlist
against 65.8 s on commit 9ce1215, both run side by side on the same loaded
machine (``signoff sim signoff/samara_watch.toml trip --corner tt --samples
0``, cpu_s), which is 0.69 s for each of the 24 added transistors. The ripple
bench had a step ceiling of 0.1 ns, which ngspice takes from the print step
when no ceiling is given, so its 100 us transient ran in at least a million
steps. With a 1 ns ceiling the run at tt took 7.5 minutes against 21 minutes
of wall time side by side, with no deassert in either and the closest
approaches 21.84 mV and 19.60 mV against 21.76 mV and 19.36 mV (UV and OV,
the coarser steps miss the extreme of the ripple by up to 0.24 mV). The
window walk at slow took 2.4 minutes against 6.7 minutes with 0 errors in
both, and the step bench at slow 6.6 minutes against about 12 minutes with
every latency equal to 0.001 cycle (the OV reassert of the fifth phase
9.351 against 9.350 cycles), hyst = 1 included, so the window and step
benches and the power-up bench take the 1 ns ceiling too. The threshold
searches keep 0.1 ns: with a 1 ns ceiling the nominal trip at slow moved
from 0.950098 V to 0.951660 V (UV) and the OV supply shift from 0.30 mV to
2.94 mV (``signoff sim signoff/samara_watch.toml trip --corner slow
--samples 0`` on a copy of the tree, not kept).

7.3 The first decision after the operating point is inverted at slow
--------------------------------------------------------------------

The power-up bench (hysteresis/powerup.py) forces each latch state with .ic
and starts from the operating point. At slow the first decision was wrong in
every case: at 1.045 V it set above_uv = 0 and above_ov = 1, at 0.955 V it set
above_ov = 1 with the OV tap 54 mV below the reference. A copy of the power-up
deck with the comparator nodes saved (rail at 1.045 V, not kept) shows the
cause. At the operating point the tails are off and the pair's common source
sits at 0.19 V, below both gates, instead of the 1.2 V that it keeps between
decisions. When the first pulse starts, the common source must charge by
1.4 V through the minimum tail before the pair conducts (1.02 V 3.5 ns after
the clock edge, 1.60 V after 9.5 ns), and the latch stage regenerates from its own imbalance before
the pair has integrated: UV decided with its outp falling against 60 mV of
the other sign. At tt and fast the common source charges fast enough and the
first decision is right, and the second decision is right at every corner.

The same holds after any pause of the clock long enough for the common source
to leak down. The filter ignores the flags while rst_n is low, and the
selects stay on the trip nodes then, so the datasheet asks for rst_n to be
held low for at least two rising edges of clk_in after power-up or a clock
restart. Every bench with the filter holds it for two cycles, and the
power-up row checks the hysteresis case with both latch states forced;
section 10.1 covers a supply that has just arrived.

7.4 The replica check widened by the select switches' leakage
-------------------------------------------------------------

The model's divider block read the held reference inputs against vref, and
their switches' junction leakage at 125 C put uv_inn 1.9 uV low at fast, so
its tolerance had been widened to 20 uV. It now reads the replica's own
nodes, but the select switches sit on them and pulled uv_ref 6.1 uV below
vref at fast against a 1 uV tolerance (``signoff sim signoff/samara_watch.toml
model --corner fast``). The check keeps 1 uV for everything except leakage
and adds the most that the measured leakage can drop at any replica node: the
current that the replica draws from the vref source times a quarter of the
ladder's resistance (both ends at vref) plus the source's 1 kohm. A current
above 1 nA fails as a wiring fault. A replica miswired to ground draws
4.5 uA and fails, and the known-answer tests plant a 100 pA leak (passes,
with the expected drop and bound) and unbalanced leaks that the bound does
not cover (fail).

7.5 The return search compared its settling one cycle early
-----------------------------------------------------------

The return search (hysteresis/bench.py) holds the rail at its start level
for two decisions, steps it, and reads the flag four cycles later, which the
worst clocked tap lag (40 ns at the crossings) sets for a 70 mV step settled
to 10 uV. A run whose flag keeps its start state is checked for settling. A
flat limit of 50 uV on the change of the held difference over the last
cycle failed at slow with 55 uV although the error left at the read was
about 5 uV, because the change over a cycle is the error at its start, not
at its end. The limit is now the change that leaves 10 uV at the read,
10 uV x (e^(T/lag) - 1) = 112 uV.

7.6 clk_in timing
-----------------

The comparator pulse ends at the earlier of its RC delay and clk_in
falling, and the filter reads the flags at clk_in falling, so the high and
low times of clk_in bound the monitor. Scratch copies of the decision, kick
and taps benches with the high time as a parameter (``--at high=...``,
commit 9ce1215, extracted comparator, not kept) gave the figures below at
slow. The decision completes down to a 7 ns high time (6.63 ns, and no
decision at 6.5 ns), with the flag settled 0.33 ns before the filter's
edge at 7 ns and 3.12 ns at 10 ns. The limit is set instead by the
switches. Below the sampling window (18.6 ns at slow, 11.9 ns at tt, 8.6 ns
at fast) ``sample`` rises with clk_in falling, 0.17 ns before clk falls, so
the switches close before the reset and the kick reaches the ladder.

.. list-table::
   :header-rows: 1

   * - clk_in high
     - decision, slow
     - held input's return after reset, slow
     - uv_tap peak to peak, slow
     - held input's return, tt
   * - 50 ns
     - 7.27 ns
     - 0.76 mV
     - 9.8 mV
     - 32 mV
   * - 20 ns
     - 7.28 ns
     - 
     - 
     - 
   * - 10 ns
     - 6.84 ns
     - 124 mV
     - 58 mV
     - 293 mV

At 20 ns high the switches still close 1.4 ns to 2.5 ns after the reset at
tt, slow, fast and the four crossings, and the kick figures equal those at
50%. A short low time leaves the RC node short of its full level at the
next edge and shortens the pulse. At slow the pulse is 15.82 ns at 50 ns
low, 15.13 ns at 30 ns, 13.84 ns at 20 ns and 9.36 ns at 10 ns, where the
switches close 0.68 ns before the reset. The tracking time grows rather than
shrinks, because ``sample`` rises once the RC node has fallen. At 30 ns low
the clocked tap lag (37.6 ns) and the kick residues keep their values. The
datasheet therefore states 20 ns high, 30 ns low and a duty of 20% to 70% at
10 MHz. The filter's constraints had assumed a 50% duty (flags 51 ns to
60 ns after its edge); they now take 31 ns to 90 ns, and the setup slack at
slow falls from 38.42 ns to 8.42 ns (flow bench). benches/decision.sp keeps
the high time as a parameter with a 50% default, and the own rows
decision_shortest_high and decision_shortest_low run it at 20 ns and 70 ns.

7.7 A fault that breaks its bench is not caught
-----------------------------------------------

The OV select fault (tests/faults/ov_select_from_wrong_output.patch) was
first aimed at the power-up row, whose bench stopped with an error when a
case's PGOOD never rose. signoff's fault check wants a row that passes
without the fault to fail with it by value, so CI on a clean clone of commit
e1cd54b reported the fault as not caught (faults 4 of 5). A case whose PGOOD
has not risen by the end of its 14-cycle run now reads the run's length, a
lower bound of its figure, which fails the 12-cycle row: under the fault the
four cases at 1.045 V read 14 cycles and those at 0.955 V 9.61 cycles
(``signoff sim signoff/samara_watch.toml powerup --corner tt`` on a patched
copy).

8. Supply rejection at slow
===========================

The supply shift's worst case moved to slow with the sampled inputs: 0.50 mV
on the CI seed, 0.94 mV on seed 2, and 1.69 mV over 200 samples. The shift
showed as a level effect: the worst samples' quiet OV trip moved by more
than a millivolt between vdd = 1.62 V and 1.72 V. This section separates the
cause and records the attempts. Runs were made on commit 9ce1215 in a copy
of the tree, with the comparator extracted, unless named otherwise.

8.1 Separating runs
-------------------

Each run below is a quiet OV trip search at 0.02 mV resolution on one
sample of seed 2 (sample 20010, the worst of that draw, OV shift 0.94 mV),
at vdd = 1.62 V and 1.72 V, by a scratch copy of the trip search with the
sample's own model header (not kept). One candidate is changed a run.

.. list-table::
   :header-rows: 1

   * - Run
     - trip at 1.62 V
     - trip at 1.72 V
     - move
     - decision at 1.62 V
   * - as built, three cycles a step
     - 1.0520081 V
     - 1.0531189 V
     - +1.111 mV
     - 7.63 ns
   * - comparator inputs driven by ideal buffers from the held nodes
     - 1.0536804 V
     - 1.0537659 V
     - +0.085 mV
     - 5.97 ns
   * - ideal buffers with both inputs lifted by 0.12 V (the headroom loss alone)
     - 1.0535461 V
     - 1.0536804 V
     - +0.134 mV
     - 8.23 ns
   * - hold capacitors ten times larger (1.04 pF)
     - 1.0539612 V
     - 1.0537048 V
     - -0.256 mV
     - 6.32 ns
   * - as built, seven cycles a step
     - 1.0531189 V
     - 1.0532288 V
     - +0.110 mV
     - 7.90 ns

On sample 28 of the 200-sample draw the same search gives +1.477 mV as
built and -0.098 mV with ideal buffers. The headroom loss alone moves the
trip by 0.13 mV, so the bootstrap of the held inputs does not explain the
shift. It does cost decision time: ideal inputs decide in 5.97 ns at slow
against 7.63 ns. What explains the shift is the start of every search step.
The step starts from the operating point, where the comparators' common
source sits at 0.19 V instead of the 1.0 V to 1.15 V that it keeps between
decisions (section 7.3), so the first decision kicks the held inputs far
harder than the later ones. When the switches close, that charge reaches the
tap and replica ladders unequally. The table gives tap minus replica before
each decision of the as-built run, against its DC value, read from the same
scratch runs with the nodes saved.

.. list-table::
   :header-rows: 1

   * - vdd
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
   * - 1.62 V
     - +0.19 mV
     - +6.10 mV
     - +0.83 mV
     - +0.24 mV
     - +0.20 mV
     - +0.20 mV
     - +0.20 mV
   * - 1.72 V
     - +0.19 mV
     - +0.68 mV
     - +0.26 mV
     - +0.20 mV
     - +0.19 mV
     - +0.19 mV
     - +0.19 mV

The third decision, which the search read, still carried 0.57 mV more of
the first kick at 1.62 V than at 1.72 V, about 1.0 mV at the rail, which is
nearly the whole move. The rising supply wave lifts vdd to 1.72 V early in
the first decision, so that decision kicks less, and the quiet search at
1.62 V takes the large kick: the difference was read as a supply shift of
0.94 mV (sample 20010) and 1.69 mV (sample 28). Once the start has settled,
the held common mode rises by 125 mV during a decision at 1.62 V and 151 mV
at 1.72 V, and the held difference moves by 0.19 mV and 0.30 mV.

8.2 Attempts
------------

The first attempt enlarged the hold capacitors from 0.11 pF to 0.15 pF
(8.6 um square) in copies of the cell netlist, screened on the two worst
samples with the three-cycle search. The OV decision improved from 7.63 ns
to 7.22 ns, but the shift grew from 0.94 mV to 1.31 mV (sample 20010) and from
1.69 mV to 1.81 mV (sample 28), because a larger capacitor holds more of the
first kick. It was not kept.

The second attempt reads the fourth decision of each step instead of the
third (trip/bench.py, CYCLES = 4), and ends each run once that decision has
settled, 0.3 of a period after its edge. On the circuit of commit 9ce1215,
rerun sample by sample with the samples' own model headers, samples 28
and 61 went from 1.69 mV and 1.19 mV to 0.10 mV and -0.10 mV, and the six
samples at 0.70 mV to 0.30 mV or less. On seed 2 at slow the worst shift went
from 0.94 mV to 0.10 mV (OV) and the trip error moved by 0.03 points at most.
It is kept. No third attempt was needed.

8.3 Two hundred samples at slow
-------------------------------

``make mismatch-200 MISMATCH_CORNER=slow`` ran the trip bench on 200 samples
of the default draw at slow (ss, 1.62 V, -40 C, passives high) in copies of
the tree, with the comparator extracted and the other blocks as schematics.
A sample's draw depends on every instance before it in the netlist, so the
hysteresis netlist gives each sample number other mismatch than commit
9ce1215 did, and the runs compare as populations. The run on the hysteresis
netlist with the three-cycle search was stopped after 90 samples to free
the machine for the run after the fix. The table gives the supply shift at
the rail (worst edge position and direction of each sample) and the trip
error.

.. list-table::
   :header-rows: 1

   * - Figure
     - commit 9ce1215, three cycles
     - hysteresis, three cycles (commit 6ff26ed, 90 samples)
     - hysteresis, four cycles (commit f9fbdb6)
   * - OV shift, mean
     - +0.242 mV
     - +0.383 mV
     - -0.013 mV
   * - OV shift, sigma
     - 0.234 mV
     - 0.232 mV
     - 0.123 mV
   * - OV shift, worst
     - +1.688 mV (sample 28)
     - +1.062 mV
     - -0.300 mV
   * - OV samples above 0.7 mV, above 1 mV
     - 2, 2
     - 6, 2
     - 0, 0
   * - UV shift, mean and sigma
     - -0.057 mV, 0.152 mV
     - -0.092 mV, 0.118 mV
     - -0.054 mV, 0.127 mV
   * - UV shift, worst
     - -0.500 mV
     - -0.300 mV
     - -0.300 mV
   * - UV trip error, mean -/+ 3 sigma
     - -1.49% .. +1.53%
     - -1.46% .. +1.64%
     - -1.50% .. +1.58%
   * - OV trip error, mean -/+ 3 sigma
     - -1.50% .. +1.39%
     - -1.38% .. +1.50%
     - -1.44% .. +1.51%
   * - CPU a sample
     - 66.6 s
     - 101 s
     - 116 s

With the fourth decision read, no sample of the 200 shifts by more than
0.30 mV, one step of the wave search, against 1.69 mV before, and the OV
shift's mean falls from +0.24 mV to -0.01 mV. The 0.7 mV budget holds over
the 200 samples at slow. On seed 2 (``signoff sim signoff/samara_watch.toml
trip --corner CORNER --samples 20 --seed 2``, commit f9fbdb6) the worst shift
is +0.15 mV (UV) and +0.10 mV (OV) at tt, -0.30 mV and -0.30 mV at slow, and
-0.30 mV and +0.50 mV at fast. The trip error is unchanged within the
scatter of a population: sigma 0.51% (UV) and 0.49% (OV) against 0.50% and
0.48%. The hysteresis netlist with the three-cycle search raised the OV
shift's mean to +0.38 mV. No run separated why; the nominal sample reads
+0.30 mV on both netlists, and with the start read out the rise no longer
shows. Each sample costs 116 s of CPU against 67 s: 0.7 s for each
of the 24 added transistors and a fourth decision in every step of the
search.

8.4 Whole-cycle levels of the new nodes and small bench slips
-------------------------------------------------------------

A scratch deck of the monitor with hyst = 1 and rst_n released at 200 ns,
the rail stepped from 0.95 V to 0.93 V so that the UV select switches, saved
the sampler's inner nodes, both selects, the NAND3 stack and the held inputs
from 100 ns to 800 ns (nominal sample, extracted comparator, not kept). At
fast the sampler nodes stay within 0.52 V to 0.66 V, the selects within
-0.8 mV and vdd + 5 mV, and the held inputs within 0.57 V to 1.11 V; at slow
within 0.52 V to 0.62 V, -14 mV to vdd + 13 mV, and 0.58 V to 0.75 V. No node
floats: the sampler node is always on a ladder node through one select switch.

Two slips of the step bench's hysteresis option were caught by its first
runs: the hyst level was put in the dictionary of files that are checked to
exist, and signoff passes a row's parameter as 1.0, which a check for "1"
refused. The level is now added after the file check and read as a number
that must be 0 or 1. A call of the trip search's deck writer from the model
kept an argument that the shared writer dropped, which the model tests
caught before any run.

9. Second rail
==============

9.1 Trip search from the running state
--------------------------------------

Each step of the trip search started from the operating point and read the
fourth decision (8.1), so a one-channel trip sample cost about 100 s of CPU,
and a two-channel sample would have taken about twice that. The search now
starts each run with both comparators' common sources at the level that
they keep between decisions, and reads the second decision. The level is
read once a side, 1 ns before the third clock edge of a run at the centre of
the bracket, and set through the deck's .ic parameters with ``alterparam``
and ``reset``, which keeps the sample's mismatch draw (a reloaded draw gave
the same held input to 1e-16 V on two seeds, scratch script, not kept). On
the nominal sample the levels read 0.835 V at tt, 1.005 V (UV) and 1.016 V
(OV) at slow, and 0.46 V at fast, where the tail's leakage at 125 C pulls the
common source down between decisions.

The new search was compared with the fourth-decision search on the CI seed,
20 samples at each corner, each in its own copy of the tree (commit 4018a5b
against the same tree with the new search, ``signoff sim
signoff/samara_watch.toml trip --corner C --samples 20``, comparator
extracted). Every quiet trip point agrees within one step of the search
(0.196 mV at most) and every single shift within 0.25 mV. The corner figures
are:

==========  ===================================  ===================================  ==========
Corner      UV error, mean -/+ 3 sigma, old/new  OV error, mean -/+ 3 sigma, old/new  CPU a sample, old/new
==========  ===================================  ===================================  ==========
tt          -1.50..+1.86 / -1.50..+1.86 %        -1.25..+1.67 / -1.26..+1.68 %        96.8 / 46.2 s
slow        -1.45..+1.84 / -1.45..+1.84 %        -1.22..+1.62 / -1.23..+1.63 %        102.8 / 47.4 s
fast        -1.73..+2.02 / -1.73..+2.01 %        -1.42..+1.94 / -1.43..+1.94 %        101.7 / 46.7 s
==========  ===================================  ===================================  ==========

The worst supply shift keeps its size at every corner (UV 0.15, 0.30 and
0.30 mV, OV 0.30, 0.30 and 0.50 mV at tt, slow and fast); at fast the UV
worst changes sign, from +0.30 mV to -0.30 mV. The model's transistor trip
search takes the same start. Its comparator block benches keep four cycles
from the operating point, since they have no ladder to settle.

One two-channel trip sample was timed on a sketch of ``monitor2`` before
the other benches were written: 161.7 s of CPU at tt on the nominal sample
(``signoff sim signoff/samara_watch.toml trip2 --corner tt``, first cut of
the clock gate, comparator extracted). It bisects the rail and rail2 in the
same runs and adds channel 1's quiet search with en2 = 0, so it costs about
3.5 one-channel samples of the new search.

9.2 A cell defined in another cell's file is not supplied
---------------------------------------------------------

The clock buffer was first split into a front end and a final stage as
three subcircuits in analog/clock_buffer.spice. ``monitor2`` instantiates
the front end but not ``clock_buffer``, so signoff, which supplies a deck
with the cells that it instantiates, left the file out, and every deck on
``monitor2`` stopped with "unknown subckt ... clock_front". A deck bench
cannot name its cells either ("does not instantiate sampler, clock_buffer").
The front end and the final stage are now cells of their own
(analog/clock_front.spice, analog/clock_stage.spice), and ``clock_buffer``
is a level above them in analog/monitor.spice. ``monitor``'s devices, sizes
and nodes are unchanged.

9.3 The gated stage was 95 ps to 142 ps late
--------------------------------------------

The first cut of the gated final stage (a NOR2 of pulse_n and the latched
enable in place of the split inverter, the rest of ``monitor``'s stage, the
sampling phase through an inverter and a NAND2) met the pulse count at every
corner but lagged ``monitor``'s clock by 95 ps at tt, 142 ps at slow and
70 ps at fast (clk_n: 106, 164 and 76 ps), against 50 ps (``signoff sim
signoff/samara_watch.toml clock_gate --corner C``). Both channels' NOR inputs
load the shared pulse_n, which thus falls later than in ``monitor``, and the
NOR's two series pull-ups are weaker than the inverter's one. Five sizings
were run at tt in copies of the tree (not kept):

=================================================================  ========  ========
Sizing (W in um)                                                   clk (ps)  clk_n (ps)
=================================================================  ========  ========
NOR pull-ups 3.36 and 1.26                                         61.0      60.7
NOR pull-ups 3.36 and 1.68                                         60.3      57.1
NOR 3.36 / 1.26, clk pull-up 2.52, clk_n pull-down 1.26            46.9      37.7
as above and third-stage pull-down 0.64 (kept)                     28.6      41.4
as above with NOR pull-up 1.68                                     27.3      37.6
=================================================================  ========  ========

The kept sizing gives 28.6, 9.5 and 23.2 ps (clk) and 41.4, 49.0 and 27.8 ps
(clk_n) at tt, slow and fast. The gated sampling phase leads clk_n's fall by
0.16, 0.23 and 0.13 ns, against 0.19, 0.33 and 0.16 ns in ``monitor``,
because the gate's clk_n got faster and its sampling phase has two more
stages; the switch is already off before the sampling phase reaches half
supply, and channel 1's trip shift with channel 2 running is the row that
would show a kick reaching the shared reference. The pulse is 0.4 ns to
0.8 ns (4% to 5%) longer than ``monitor``'s.

9.4 d_cosim stopped on a time reversal
--------------------------------------

The first run of the enable bench at slow stopped at 7.72 us with "time
reversal (7.72069e-06->7.720601138e-06) in Icarus Shim VPI" at both rail2
levels. en2 fell there, inside a comparator pulse, and opened the ladder's
foot. A time step rejected just after the filter's input bridge had passed
the 1 ns en2 edge handed the same edge again at an earlier time, which the
co-simulation cannot take back. The en2 edges of the enable bench now take
10 ps, so the bridge finds each at the same moment on a repeated step, and
both levels ran through (``signoff sim signoff/samara_watch.toml enable
--corner slow``, copy of the tree). The window and step decks move en2 never
or once at time zero.

9.5 Release on the fourth gated decision
----------------------------------------

Releasing channel 2's reset at the end of its third gated decision would
let the filter sample that third decision at the next rising clk_logic edge,
so only two decisions would be discarded, and the selects would see rst2_n
move during the reset that loads them. The enable sequence
(rtl/enable_sequence.sv) counts the falling edges of clk2 whose pulse began
after the last clear, and raises rst2_n on the rising edge of clk2 that
starts the fourth decision: the filter's first sample is that decision, and
the selects move while the sampling switches are open. pgood2 then asserts
on the 11th gated decision, 10.5 to 11.4 cycles after en2 at slow in the
enable bench. The cocotb bench checks the count for en2 rising in each half
cycle and a low pulse shorter than a cycle.

9.6 Window walk read one level early
------------------------------------

The first run of window2 reported 32 wrong states: rail2 left 0.80 V at
9.6 us, one level before the checks expected it, so every rail2 level was
read against the next one's expectation. The rail2 walk now starts at
11.2 us, after the rail's last level.

9.7 Channel 2's unit and foot
-----------------------------

Channel 2's taps have a lower Thevenin resistance than channel 1's, so its
unit was lengthened as far as the 40 ns budget at slow allows with margin
(scratch runs of a channel-2 test top, ``taps`` at slow, not kept):

========  ==========  ==========
l (um)    tau (ns)    lag (ns)
========  ==========  ==========
10.0      35.7        35.6
10.5      37.6        37.3
11.0      39.5        39.1
11.5      41.4        40.8
========  ==========  ==========

At 10.5 um (2.70 kohm at tt) rail2 draws 2.23 uA at tt against 2.66 uA with
channel 1's unit, 0.43 uA saved instead of the 0.7 uA the plan expected,
because the longer unit also adds ladder capacitance. The foot (nfet_01v8,
8 um by 0.15 um) reads 92.6, 94.7 and 115.2 ohm at slow, tt and fast,
0.024% to 0.035% of the ladder against 0.05%. It raises both taps by the
same fraction (+0.007% UV and +0.010% OV at tt), which lowers both trip
points by that much. Its copy in the replica sits at vref with body effect
and reads up to 417 ohm at slow; it carries no current, so it changes the
replica's impedance by about a seventh of a unit at the far end.

9.8 CPU
-------

With the second rail's rows in, CI on a clean clone of commit 763fe79
(``HOME=$(mktemp -d) CI=true bash .ci/run``, 8 cores, the channel-2 record
running beside it on three) took 154.3 CPU minutes of user time and 1.9 of
system time, against 171 on commit ddad146 before the second rail and a
budget of 180. The trip samples fell from about 110 s to 53 to 59 s, and
``monitor2`` added its joint trip search (179 s), channel 2's returns
(375 s), the enable rows at slow (two runs of 27.2 us, about 460 s), the
window walk (about 190 s), the clock-gate deck (about 100 s a corner, and
three more under its fault) and the currents and taps. The record itself,
``make channel2-record JOBS=3``, took 88.6 CPU minutes and 46 minutes of wall
time beside CI.

The final run, on a clean clone of commit 6efc095 with nothing else of the
project running, gave the same figures, row for row, in 141.1 CPU minutes
of user time and 1.6 of system time and 27 min 43 s on 8 cores. A trip
sample took 47.4 s, 49.0 s and 48.0 s at tt, slow and fast, the joint search
164 s and channel 2's returns 357 s.

9.9 Whole-cycle levels of the clock cells
-----------------------------------------

A copy of the clock-gate deck with six offsets instead of 101 and the
gate's and latch's inner nodes saved (commit 3cf2cf3, schematic, not kept)
read every node over whole cycles from 20 ns on, en2 moving in each. All of
them stay within -0.09 V and vdd + 0.05 V at tt, slow and fast, except the
node between the NOR's two pull-ups (split_a), which reaches vdd + 0.24 V at
tt, vdd + 0.25 V at slow and vdd + 0.13 V at fast. While the channel is off
the enable pull-up is off and that node floats, and each fall of pulse_n
couples it up through the pulse device's gate. It stays below a junction's
forward drop and no output moves with it. Putting the enable device on the
output side would hold it at vdd, at the price of the precharge that keeps
the pulse's start fast; the change is left to the drawing of the clock
cells, where the same node is extracted.

9.10 CI CPU on a slower host
----------------------------

CI on a clean clone of commit 920d8f6 (``HOME=$(mktemp -d) CI=true bash
.ci/run``, 8 cores, nothing else running, comparator extracted and the other
cells schematic, as in every CI run) passed with the figures of commit
6efc095's run (the trip and supply-shift rows at every corner and every
``monitor2`` row were compared in values.csv), but took 298.9 CPU minutes of
user time and 2.6 of system time and 49 min 24 s of wall time, against 142.7
and 27 min 43 s before and a budget of 180. Cause: the host. A trip sample
(tt, sample 1, ``python3 -m trip`` in a folder of its own) takes 61 s to
63 s of CPU alone on this host, 65 s to 67 s with two running, 79 s to 91 s
with eight, and 76 s to 154 s (103 s on average) inside CI, where the ripple,
step and model runs share the cores; on the host of commit 6efc095's run a
trip sample at tt took 47.4 s on average inside CI. The joint search took 436 s
against 164 s, and channel 2's returns 801 s against 357 s. The whole-monitor
sign-off alone, ``signoff run signoff/samara_watch.toml -j 2`` on a clean
clone of the same commit, took 210.3 CPU minutes of user time, 1.9 of
system time and 110 min 53 s of wall time (SIGNOFF PASS), close to what a
2-core machine of this host's speed would need for that part of CI, and
also over the budget.

Attempt 1 on the budget: the trip search's transient step is capped at its
print step, 0.1 ns, and 2464 time points of a 240 ns run take 2.8 s, two
thirds of it in device evaluation (ngspice ``rusage``). On sample 1 at tt
(the CI run's cells netlist, comparator extracted, ``python3 -m trip`` in a
scratch copy of commit 920d8f6 with the step cap read from the environment) a
cap of 0.2 ns gave the same quiet trip points to the microvolt and supply
shifts within one search step (0.1 mV) in 41 s of CPU instead of 63 s, and
a cap of 0.05 ns gave the same in 131 s; a cap of 0.5 ns moved the UV trip
point by +6.3 mV and the OV shift to -6.9 mV, and a cap of 1 ns failed the
search's bracket. The quiet trip points are therefore settled at the 0.1 ns
step, but a 0.2 ns step lies within a factor of 2.5 of a cliff, and it would
save about 35 of the 301 minutes on this host; the step stays at 0.1 ns
(scratch copy, not kept). The KLU solver (``.option klu``) gave no gain, since
the matrix is small and device evaluation dominates.

The budget stays open in signoff/pending (ci-cpu-budget) with this run's
figure. CI on a clean clone of commit 7b9040a on the same host took 340.2
CPU minutes of user time, 3.0 of system time and 56 min 59 s (SIGNOFF PASS
on both configurations), the host slower again: the specification check took
2746 s of wall time against 2363 s. What closes it is a cut in transistor-evaluations of the trip
samples, which are a third of CI, or a host as fast as the earlier one; the
drawing of the whole two-rail monitor adds extracted parasitics to every run
and has to be planned against this host's figures. CI on a clean clone of
commit 41b2942, a later session's host, took 177.5 CPU minutes (10531 s of
user time and 120 s of system time) and 31 min 18 s on 8 cores, a trip
sample 53 s on average inside CI: inside the budget by under 2%. On the
edge positions of section 10.2, CI on a clean clone of commit 08613fb took
189.3 CPU minutes (11229 s user, 127 s system) and 34 min 20 s, its trip
samples 65.7, 62.5 and 57.1 s on average at tt, slow and fast against
56.9, 55.0 and 48.5 s, so the budget is missed again and the item stays
open with these figures.

10. Power-up from a dead supply
===============================

10.1 The first rising edge after vdd's arrival gave no pulse
------------------------------------------------------------

The power-up row (section 7.3) starts from the operating point with vdd
present, so the clock buffer's delay node is charged before the first edge.
From a dead supply it is not. A deck with vdd ramping from 0 V in 10 ns,
clk_in, hyst and rst_n driven from vdd, the rail at 1.045 V (inside the OV
band) and rst_n low over the two rising clk_in edges from vdd's arrival,
released 40 ns before the third, kept PGOOD low to the end of the run at
slow whenever vdd arrived 0 ns before an edge (scratch copy of the
commit-f60a029 tree, comparator extracted, the rest schematic, not kept).
The saved waves show the cause. The delay node charges through the
resistor alone, with the section's time constant (34 ns to reach 95% of
vdd at slow after each fall of clk_in in normal running), so when vdd has
just arrived it sits at 0.43 V and holds both NAND gates off: the edge gives
no comparator pulse and no decision. The next edge is then the first
decision after power-up, with the input pair's common source at 0.26 V
against 1.0 V to 1.2 V later, and it comes out inverted (section 7.3): the
OV flag is set with the rail 5 mV below its trip point. That wrong decision
is the only one inside the reset, and once rst_n rises the OV select moves
the comparator to the return node, below the rail, so the flag holds itself.
With vdd 5 ns ahead of the edge the node has charged, the edge gives a
pulse, and the right second decision falls inside the reset.

The ``ramp`` bench (hysteresis/ramp.py) now runs this case with vdd arriving
0, 1 and 3 ns before an edge: at slow with the rail at 1.045 V, with the
corner's high passives and again with low passives (ss, 1.62 V, -40 C), and
at tt on four mismatch samples with the rail 6 mV below each sample's own
quiet OV trip point, which the bench first searches with the trip search's
deck and steps. Its rows powerup_ramp (slow) and powerup_ramp_mismatch (tt,
four samples) count the power-ups that end without PGOOD, against none. On
the tree before the fix (``signoff sim signoff/samara_watch.toml ramp
--corner slow`` and ``--corner tt``, scratch copy) they read 3 of 6 at slow
(lead 0 ns with high passives, 0 and 1 ns with low passives) and 2 and 1
missed cases on samples 3 and 1 at tt.

Attempt 1, which holds: a PMOS from vdd to the delay node with its gate on
clk_in (analog/clock_front.spice, 0.84 um by 0.15 um) precharges the node
while clk_in is low. It is off while clk_in is high, so the pulse still ends
on the resistor's discharge. The node now reaches 95% of vdd about 2 ns
after clk_in falls at slow (1 ns output steps), and it follows vdd up during
the ramp, to 1.56 V when vdd arrives 0 ns before the edge; that edge gives a
pulse of 16.0 ns. Over a scratch sweep at slow (decks of the same sources
on the cells netlist that signoff wrote, comparator extracted, the rest
schematic) of vdd's arrival from 30 ns
before the start of an edge to 51 ns after it, with the two rising edges
that start at or after vdd's arrival counted by the reset, PGOOD asserted
every time, 7.91 cycles after rst_n rose. Where vdd arrives within about
1 ns after an edge has started, that edge still gives a pulse of 14 ns to
15 ns, and the next one a full one. Levels over the whole cycle: the delay
node stays within 0.017 V and vdd + 7.5 mV, the coupling of the PMOS's gate
as clk_in rises.

The same rows on the fixed tree (scratch copy, same commands, comparator
extracted, the rest schematic) read 0 at
slow, 0 at tt on the four samples, and 0 at slow on four mismatch samples
as well. The planted fault tests/faults/delay_node_not_precharged.patch
removes the PMOS again, and the powerup_ramp row catches it.

The new device draws its own mismatch and moves every later device's draw,
so the CI samples are a new draw. Sixteen samples at tt with the old draw
were compared by a scratch variant that puts the same PMOS at the end of the
monitor's netlist, through a port on the clock front, which keeps every
other device's draw (``python3 -m hysteresis.ramp`` on the tt header of the
run before the fix with seeds 1 to 16; the OV trip points of all sixteen
samples matched the old tree's to the microvolt): the old tree missed on
samples 1, 3, 11 and 16, the variant on none. On the new draw the trip rows read
(``signoff sim signoff/samara_watch.toml trip --corner CORNER``, 20 samples,
scratch copy of the fixed tree, comparator extracted) UV -1.31% to +1.25%
and OV -1.03% to
+1.27% at tt, UV -1.26% to +1.21% and OV -1.04% to +1.26% at slow, UV
-1.49% to +1.44% and OV -1.05% to +1.44% at fast, and worst supply shifts
of 0.15 mV (UV) and 0.10 mV (OV) at tt, -0.15 mV and -0.30 mV at slow, and
-0.30 mV and +0.30 mV at fast. The design's 2.0% budget of trip error,
reached at fast on the old draw (UV +2.01%), is met on the new one, and its
item left signoff/pending; the devices that set the offset are unchanged,
so the margin itself is the same.

The precharge lengthens the comparator pulse and the sampling window a
little, since the node now starts each pulse at vdd (it started at 99.5% of
vdd at tt and 98.7% at slow) and the PMOS turns off only as clk_in rises. A
scratch deck with the kick deck's sources and the clock nodes saved at
10 ps steps (comparator extracted, the rest schematic) read, tenth cycle,
before and after:

================================  ==================  ==================
Corner                            pulse               switches open
================================  ==================  ==================
tt                                10.00 to 10.18 ns   11.93 to 12.12 ns
slow                              15.82 to 16.13 ns   18.62 to 18.94 ns
fast                              7.21 to 7.36 ns     8.62 to 8.78 ns
ss, 1.62 V, -40 C, passives low   9.81 to 9.95 ns     11.93 to 12.08 ns
================================  ==================  ==================

The lead of the sampling phase over clk_n did not move (0.19, 0.33 and
0.16 ns), and the sampling phase rises within 0.02 ns of the same delay
after the pulse ends as before. The window stays inside the 20 ns that the
architecture allows at slow.

CI on a clean clone of commit 41b2942 (``HOME=$(mktemp -d) CI=true bash
.ci/run``, comparator extracted, the other cells schematic) ended SIGNOFF
PASS on both configurations, with 62 of 62 rows, 7 of 7 faults and 147
tests passed. Both ramp rows read 0, the trip rows gave the figures of the
scratch runs above, and the other figures of the README's table that moved
against commit 6efc095's CI are the kick residue and decision gap (by
0.001 mV at most), the decision time
at slow (7.29 ns against 7.28 ns), the clocked tap lag (39.4 ns and 22.7 ns
at slow and fast against 39.3 ns and 22.6 ns), the analog current (11.03 uA
against 10.99 uA), ``monitor2``'s enabled current (20.35 uA against
20.37 uA) and the clock-gate delay match (27.9, 7.1 and 23.0 ps against
28.6, 9.5 and 23.2 ps); the datasheet and the README give that run's
figures, except the supply shifts, read again on the edge positions of
section 10.2.

10.2 Edge positions and a second draw after the precharge
---------------------------------------------------------

The precharge changes the clock buffer, so the supply-edge positions were
swept again and both draws read at every corner (comparator extracted, the
rest schematic, scratch copies not kept: the sweep on the tree of commit
43d20a2, the reads on the tree of the commit that adds this section).
``make -j3 edge-sweep`` (fractions 0.1 to 0.9 of the decision, both
edge directions, 3 samples a corner) moved the worst positions: at tt UV
rising 0.9 and falling 0.1 and OV 0.1 and 0.1, at slow UV 0.7 and 0.1 and OV
0.1 and 0.1, at fast UV 0.7 and 0.5 and OV 0.1 and 0.5. No position reached
more than 0.30 mV on the three samples, so most worst positions are ties at
one search step, and the file trip/edge_positions.toml now holds the new
sweep. With it, ``signoff sim signoff/samara_watch.toml trip --corner
tt,slow,fast`` on the CI seed gave the same trip points as CI of commit
41b2942 (the quiet search does not use the positions) and worst supply
shifts of 0.15 mV (UV, either sign) and 0.10 mV (OV) at tt, -0.30 mV (UV)
and 0.10 mV (OV) at slow, and 0.30 mV on both sides at fast; on the old
positions they had been 0.15, 0.10, -0.15, -0.30, -0.30 and +0.30 mV. On
``--seed 2`` (20 samples a corner, new positions) the trip error spans UV
-1.43 .. +1.56% at tt, -1.41 .. +1.51% at slow and -1.62 .. +1.78% at fast,
and OV -1.10 .. +1.02%, -1.01 .. +0.97% and -1.38 .. +1.24%; the worst
supply shifts are 0.15 mV (UV) and -0.30 mV (OV) at tt, -0.30 mV and 0.10 mV
at slow, and -0.50 mV and 0.30 mV at fast, against 5 mV and inside the
design's 0.7 mV budget. The same seed on the old positions gave the same
worst figures. The new positions cost CPU: in CI of commit 08613fb a trip
sample took 65.7, 62.5 and 57.1 s on average at tt, slow and fast, against
56.9, 55.0 and 48.5 s in CI of commit 41b2942 on the old ones, and CI went
from 177.5 to 189.3 CPU minutes, past the 180-minute budget (section 9.10);
a later edge in the decision is where the latch regenerates and the solver
cuts its steps, which is likely, not checked by a separate run. The seed-2 record of commit f9fbdb6 (-1.76 .. +1.81%, 0.50 mV)
was on the netlist before the precharge.

10.3 Whole-cycle levels after the precharge
-------------------------------------------

A copy of the ramp deck (vdd arriving 0 ns and 5 ns before an edge, 1.2 us,
10 ps to 100 ps steps, the cells netlist of the CI run of commit 41b2942,
comparator extracted, the rest schematic, not kept) saved every node of the
clock front and its outputs from time zero, through the ramp and the reset,
over eleven later cycles at tt, slow and fast. Every node stays within
-0.021 V and vdd + 0.056 V of the ramping supply (clk_logic at slow is the
highest, clk the lowest). The only node that both its devices leave
undriven are the NAND stack nodes between the pulse and sampling gates' two
NMOS, while clk_in is low and the delay node has not yet risen past a
threshold: 0.45 ns a cycle at slow, 0.23 ns at tt and none at fast, against
about 30 ns a cycle before the precharge. There they hold the level that the
clk_in device left, 0.64 V to 0.99 V, inside the rails.

A copy of the enable deck at slow (rail2 at 0.836 V, the same netlist, not
kept) saved channel 2's clock, its sampling phase, the enable latch's
outputs, the foot's gate (en2) and the ladder's foot node, rst2_n, and
channel 1's clock. For en2 rising at all ten phases (both halves of the
cycle) and falling after each case, and for the 40 ns low pulse, clk2 gives
169 pulses of 17.09 ns to 17.17 ns and none while en2 is low, and rst2_n
rises at the start of the fourth gated pulse after en2 rises in every case
(the sequence restarts after the short pulse). Channel 2's clock and latch
nodes stay within -0.050 V and vdd + 0.079 V. Two things stand out and are
not mended here. The foot node is kicked to -0.37 V for about 0.5 ns at
each fall of en2, through the foot device's gate overlap; the bench drives
en2 with 10 ps edges (design review N3), and the dip stays short of a
junction's forward drop. Channel 1's comparator pulse is 16.92 ns wide while
channel 2 is off and 17.16 ns while it runs, the load of channel 2's gated
stage on the shared front; channel 1's trip points do not move with it (own
row channel1_shift_with_channel2, 0.00 mV) and no channel-1 flag or PGOOD
moves (own row enable_channel1_undisturbed).

10.4 A stand-in monitor with a step-function clock stopped the co-simulation
----------------------------------------------------------------------------

A first test of the ramp bench's mismatch path ran the whole bench on the
trip search's stand-in monitor (tests/cases/offset_monitor.spice) with the
filter in the loop, and ngspice stopped with a time reversal in the Icarus
shim at the first clk_logic edge after the reset: the stand-in's clock is a
step function of clk_in, and a rejected step after the filter had taken the
edge went back in time. The OV search is now tested on its own on the
stand-in, and the band rail from a given trip point, so the filter loop only
runs on the hysteresis stand-in, whose clock follows clk_in.
