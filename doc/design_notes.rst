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
(separate per-device mismatch runs of the comparator, schematic).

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

None is kept. The row stays in signoff/pending with 2.11 mV. A fix at the
cause has to stop the other comparator's differential charge from reaching
the tap: separate ladders for the two taps (twice the divider current, past
the analog current limit at the present resistance), or time-interleaved
decisions of the two comparators. The trip rows themselves are measured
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
