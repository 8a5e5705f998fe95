.. ------------------------------------------------------------------------------
.. datasheet.rst       samara-watch power-good window monitor
.. ------------------------------------------------------------------------------

===========================================
samara-watch: power-good window monitor IP
===========================================

1. Description
==============

samara-watch asserts PGOOD while a 1.0 V core rail lies between 0.95 V and
1.05 V. It is built for a power-management chip on SKY130 and runs from the
1.8 V supply that the chip's switching logic shares. A res_high_po ladder
divides the rail onto two taps, each equal to the 0.6 V reference exactly at
its trip point (84/133 = 0.6/0.95 and 76/133 = 0.6/1.05). Two double-tail
dynamic comparators compare each tap with the reference on every rising edge
of a 10 MHz clock. The reference reaches them through a replica of the
ladder, so both inputs of a comparator see the same impedance. Every
comparator input is sampled onto its own 0.11 pF hold capacitor through an
NMOS switch, which opens just before the comparator's tails turn on and
closes after its reset. The kick of the input pairs therefore lands on the
isolated held nodes, alike on both inputs of a comparator, and only its
common-mode remainder reaches the ladder and the reference pin. Cross-coupled
NAND latches hold each decision, and a synchronous deglitch filter deasserts
PGOOD on the 4th consecutive out-of-window sample and asserts it on the 8th
consecutive in-window sample.

With the hyst pin high, a comparator whose flag shows the rail outside the
window samples the ladder node one unit inward, and its reference input the
matching replica node, so the rail must come back past a return threshold
before the flag changes again (section 4.4). Each comparator input picks
its node through a select pair ahead of its sampling switch, which changes
only while that switch is open.

.. code-block:: text

    rail --49u-- uv_tap --1u-- uv_return --6u-- ov_return --1u-- ov_tap --76u-- vss    divider
    vref --49u-- uv_ref --1u-- (return)  --6u-- (return)  --1u-- ov_ref --76u-- vref   replica

    trip   --P(select_n)--+
                          +-- S(sample) --+--C-- held input --> comparator
    return --P(select)----+

    uv inputs --> comparator --> sr_latch --> above_uv --+
    ov inputs --> comparator --> sr_latch --> above_ov --+--> deglitch --> PGOOD
    uv_select = hyst . rst_n . above_uv_n      ov_select = hyst . rst_n . above_ov
    clk_in --> clock_buffer --> clk, clk_n (pulse), sample (switches S), clk_logic

    P: nfet_01v8_lvt, 0.84 um by 0.15 um     S: nfet_01v8_lvt, 0.42 um by 0.15 um
    C: cap_mim_m3_1, 0.11 pF                 u: res_high_po_1p41, l = 8.62 um, 2.26 kohm at tt

The clock buffer turns each rising edge of clk_in into a comparator pulse
timed by one RC section of the kit's resistor and MIM capacitor, whose node
is precharged while clk_in is low, so that the first edge after vdd arrives
gives a pulse too. The sampling phase falls 0.2 ns to 0.3 ns ahead of the
tails and rises 0.6 ns to 1.7 ns after the integration nodes have been
reset. The table gives the timing (extracted, a scratch deck with the kick
deck's sources and the buffer's nodes saved, design notes 10.1).

=============================  =======  =======  =======  ================================
Figure                         tt       slow     fast     ss, 1.62 V, -40 C, passives low
=============================  =======  =======  =======  ================================
comparator pulse               10.2 ns  16.1 ns  7.4 ns   10.0 ns
switches open                  12.1 ns  18.9 ns  8.8 ns   12.1 ns
=============================  =======  =======  =======  ================================

The comparator is drawn (layout/comparator.py) with its input pair in
two-dimensional common centroid. Every figure below names the run that made
it and its source:

- extracted: a transistor-level run in which the comparator is simulated from
  its layout extraction (capacitance only) and the divider, hold network
  with its switches, clock buffer and latches from their schematics with
  estimated wire loads;
- schematic: every block from its schematic;
- model: model/trip_model.py, whose parameters come from block benches that
  it runs on the extracted comparator at the same corner;
- layout and flow: the drawn comparator and the routed filter.

Unless named otherwise, the runs are ``signoff run
signoff/samara_watch.toml`` and ``signoff run signoff/comparator.toml`` of
CI on a clean clone of commit 41b2942, with hyst = 0 and 20 fixed-seed
mismatch samples at each corner for the trip rows.

.. image:: comparator_layout.png
   :alt: comparator layout

The picture shows the drawn comparator (layout/plot.py). The input pair is
the tall block at the top, in its own n-well with its n-tap ring and a p-tap
guard ring, and the latch stage lies below it.

2. Pins
=======

The analog top level is the subcircuit ``monitor`` in analog/monitor.spice,
and the filter is rtl/deglitch.sv. Its pins are listed below.

============  =========  ===================================================================
Pin           Direction  Description
============  =========  ===================================================================
rail          in         monitored 1.0 V rail, loaded by the ladder (about 300 kohm at tt)
vref          in         0.6 V reference, source impedance 1 kohm or less
clk_in        in         10 MHz sample clock, 0 V to vdd
above_uv      out        1 while the rail is above the UV trip point (the UV return threshold
                         once cleared, with hyst = 1)
above_ov      out        1 while the rail is above the OV trip point (the OV return threshold
                         once set, with hyst = 1)
clk_logic     out        filter clock, rises at the falling edge of clk_in
vdd, vss      supply     1.62 V to 1.98 V, shared with switching logic
hyst          in         static mode pin at vdd levels, 1 turns on hysteresis
rst_n         in         filter reset, active low, released on clk_logic; while low the
                         comparators sample the trip nodes; hold it low over two rising
                         clk_in edges after start and until vref has settled at 0.6 V
                         (section 5.4)
pgood         out        filter output, 0 in reset
============  =========  ===================================================================

3. Operating conditions
=======================

Every figure is given at the three corners below. The rail is 1.00 V, the
reference 0.6 V behind 1 kohm and the clock 10 MHz with 1 ns edges behind
1 kohm. Each flag, clk_logic and PGOOD carries 5 fF.

======  =======  ======  =======  =================
Corner  Process  vdd     Temp     Resistors, MIM
======  =======  ======  =======  =================
tt      tt       1.80 V  27 C     typical
slow    ss       1.62 V  -40 C    high
fast    ff       1.98 V  125 C    low
======  =======  ======  =======  =================

The crossings of these ranges (fast and hot at low supply, slow and hot at
high supply, passives against transistors) were run outside CI and are
recorded in doc/crossings.rst.

4. Electrical characteristics
=============================

4.1 Trip points
---------------

The trip error is referred to the rail, against 0.95 V and 1.05 V, as the
mean and -/+ 3 sigma of the mismatch run with divider mismatch included
(extracted, trip bench).

==========================  ===============  ===============  ===============  =======
Figure                      tt               slow             fast             Limit
==========================  ===============  ===============  ===============  =======
UV trip error               -1.31 .. +1.25%  -1.26 .. +1.21%  -1.49 .. +1.44%  2.5%
OV trip error               -1.03 .. +1.27%  -1.04 .. +1.26%  -1.05 .. +1.44%  2.5%
==========================  ===============  ===============  ===============  =======

The 20 samples that CI draws have means of -0.03% (UV) and +0.11% to
+0.19% (OV) and sigmas of 0.38% to 0.49%, lower than the wider runs give:
over 200 samples at slow (``make mismatch-200 MISMATCH_CORNER=slow``, commit
f9fbdb6, extracted, on the netlist before the clock front's precharge of
design notes 10.1, whose new device gave every sample another draw) the
means are +0.04% and +0.03% and the trip error spans -1.50 .. +1.58% (UV)
and -1.44 .. +1.51% (OV), with sigmas of 0.51% and 0.49%. A second fixed
draw of 20 samples a corner (``--seed 2``, design notes 10.2) stays within
-1.62 .. +1.78%.
The 200-sample run at fast (UV -1.65 .. +1.66%, OV -1.71 .. +1.66%) was made
on commit 6ea70b6, before hysteresis, and was not repeated.

.. image:: trip_error.png
   :alt: trip error over corners and samples

The nominal trip points of the model and of the transistors agree as the
next table shows (model bench, nominal sample, quiet supply). The model's
terms are the measured tap ratio, the comparator's offset, and the kick
term, all at the comparator input.

==============================  ==========  ==========  ==========  ========
Figure                          tt          slow        fast        Limit
==============================  ==========  ==========  ==========  ========
tap ratio, UV                   0.631578    0.631577    0.631573
tap ratio, OV                   0.571428    0.571427    0.571422
comparator offset               0.068 mV    0.010 mV    0.146 mV
kick term, UV                   -0.008 mV   +0.005 mV   -0.024 mV
kick term, OV                   -0.062 mV   -0.002 mV   -0.079 mV
UV trip, model                  0.95010 V   0.95003 V   0.95020 V
OV trip, model                  1.05001 V   1.05002 V   1.05013 V
UV trip, transistors            0.95010 V   0.95010 V   0.95010 V
OV trip, transistors            1.05010 V   1.05010 V   1.05010 V
UV trip, model minus trans.     -0.00 mV    -0.07 mV    +0.10 mV    2 mV
OV trip, model minus trans.     -0.08 mV    -0.08 mV    +0.03 mV    2 mV
==============================  ==========  ==========  ==========  ========

The transistor trip points come from the same bisection as the trip bench,
to 0.2 mV at the rail. The comparator's offset is read with its inputs behind
the cells' own sampling switches and hold capacitors, so the kick term holds
only what the network adds; both are a few tens of microvolts now that the
inputs are sampled.

4.2 Supply rejection
--------------------

A 100 mV square wave with 1 ns edges on vdd, one edge inside each decision,
shifts each trip point by the amount below (extracted, trip bench on the CI
seed with the edge positions regenerated after the clock front's precharge,
design notes 10.2, worst edge position and direction, largest over 20
samples; a sign of -/+ means both signs reach it).

====================  ===========  ===========  ===========  ======
Figure                tt           slow         fast         Limit
====================  ===========  ===========  ===========  ======
UV supply shift       -/+0.15 mV   -0.30 mV     -/+0.30 mV   5 mV
OV supply shift       -/+0.10 mV   -/+0.10 mV   -/+0.30 mV   5 mV
====================  ===========  ===========  ===========  ======

The shift is read in steps of the search, 0.05 mV to 0.2 mV at the rail.
Over 200 samples at slow (``make mismatch-200 MISMATCH_CORNER=slow``, commit
f9fbdb6) no shift exceeds 0.30 mV, against 1.69 mV before the trip search
read the fourth decision of each step (design notes 8). On a second draw of
20 samples a corner (``--seed 2``, design notes 10.2) the worst is -0.50 mV
(UV, fast). The
model's supply term, the comparator alone under the same wave, is 0.015 mV
to 0.017 mV at the rail at every corner (model bench).

4.3 Supply current
------------------

The analog current from vdd and the rail, divider included, is 11.03 uA at
tt and 10 MHz (extracted, current bench), against 12 uA. The divider draws
3.32 uA of it from the rail.

4.4 Hysteresis
--------------

With hyst = 1 each comparator returns on the ladder node one unit inward of
its trip tap while its flag shows the rail outside the window. The trip
points do not move. The thresholds below are searched on the nominal
sample, each trip search step starting inside the window and each return
search step outside it, with enough cycles after the step for the held
input to settle to 10 uV at the rail (extracted, returns bench).

==========================  ==========  ==============  ==============  ==============  =========
Threshold                   nominal     tt              slow            fast            Limit
==========================  ==========  ==============  ==============  ==============  =========
UV trip, rail falling       0.95000 V   0.95008 V       0.95008 V       0.95023 V       2.5%
UV return, rail rising      0.96145 V   0.96145 V       0.96145 V       0.96161 V       2.5%
UV width                    11.446 mV   11.369 mV       11.369 mV       11.370 mV       10%
OV trip, rail rising        1.05000 V   1.04992 V       1.05008 V       1.05008 V       2.5%
OV return, rail falling     1.03636 V   1.03636 V       1.03636 V       1.03652 V       2.5%
OV width                    13.636 mV   13.557 mV       13.716 mV       13.559 mV       10%
==========================  ==========  ==============  ==============  ==============  =========

The width is read in steps of the search (0.2 mV at the rail, 1.4% of the
width). While rst_n is low both selects stay on the trip nodes, so the first
decisions after power-up set every flag from the trip points, and a flag
that starts wrong inside a hysteresis band is corrected. With the rail at
1.045 V and at 0.955 V and every combination of latch states forced at time
zero, PGOOD asserts 9.61 cycles after time zero at worst, against 12
(extracted, powerup bench, rst_n low for two cycles). From a dead supply,
with vdd ramping from 0 V in 10 ns and arriving 0, 1 or 3 ns before a rising
clk_in edge, rst_n low over the two rising edges from vdd's arrival and the
rail inside the OV band, PGOOD asserts in every case, 7.91 cycles after
rst_n rises (extracted, ramp bench, own rows powerup_ramp at slow with high
and low passives and the rail at 1.045 V, and powerup_ramp_mismatch at tt on
four mismatch samples with the rail 6 mV below each sample's own OV trip
point). With hyst = 1 the latencies at slow are 5.31 and 9.44 cycles (UV
deassert and reassert) and 5.36 and 9.49 cycles (OV), against 6 and 12 (step
bench), and the window walk at tt gives no wrong PGOOD state (window bench).

5. Timing
=========

5.1 Decision time
-----------------

Decision time runs from the clock's 50% point at the monitor's pin to the
latch-stage output crossing half supply, at 1 mV overdrive and 0.6 V common
mode (extracted, decision bench).

=================  =======  =======  =======  ==================
Figure             tt       slow     fast     Limit
=================  =======  =======  =======  ==================
decision time      2.80 ns  7.29 ns  1.92 ns  10 ns (stretch 5)
=================  =======  =======  =======  ==================

.. image:: decision_time.png
   :alt: decision time over corners

5.2 Deassert and reassert
-------------------------

PGOOD deasserts after a 100 ns rail step to 0.90 V or 1.10 V and reasserts
after the return to 1.00 V, counted in 100 ns clock cycles from the start of
the ramp, worst of five clock phases (extracted, step bench).

=============  ============  ============  ============  ========
Figure         tt            slow          fast          Limit
=============  ============  ============  ============  ========
UV deassert    5.26          5.31          5.21          6
OV deassert    5.29          5.36          5.24          6
UV reassert    9.26          9.31          9.21          12
OV reassert    9.29          9.36          9.24          12
=============  ============  ============  ============  ========

.. image:: pgood_step.png
   :alt: PGOOD against the rail for a step out of the window and back

A 30 mV peak-to-peak, 1 MHz ripple on a 1.00 V rail deasserts PGOOD no time
over 100 ripple cycles at every corner (extracted, ripple bench). With the
clock held low, so that the switches stay closed, the later held input
reaches 63% of a rail step from 1.00 V to 1.05 V in 30.9 ns at tt, 39.5 ns at
slow and 24.8 ns at fast, against 50 ns. With the clock running, the held
input's error falls each cycle as a time constant of 28.9 ns, 39.4 ns and
22.7 ns would give (clocked tap lag, taps bench, extracted).

5.3 Filter timing
-----------------

The two-channel filter (rtl/filter2.sv, both deglitch filters and channel
2's enable sequence) is routed by the kit's stock OpenROAD flow on sky130hd
and timed at the slow and fast Liberty corners with a 5% derate, clk_logic
at 10 MHz (flow bench). The flags are taken to arrive 31 ns to 90 ns after
the filter's clock edge, which covers a clk_in duty of 20% to 70% (section
5.4). clk2 is a second clock, 55 ns to 62 ns after clk_logic with 26 ns of
uncertainty for the duty range. The worst setup path is rst2_n, launched on
clk2's rising edge with 2 ns left for the select gates before the shortest
pulse ends; the filter's own setup slack is 8.20 ns at slow.

=====================  ==================  ==================  =======
Figure                 slow (ss, 1.60 V)   fast (ff, 1.95 V)   Limit
=====================  ==================  ==================  =======
setup slack            2.80 ns             4.14 ns             0
hold slack             0.79 ns             0.21 ns             0
violations             0                   0                   0
=====================  ==================  ==================  =======

5.4 Clock and reset
-------------------

The comparator pulse ends at the earlier of its RC delay and the falling
edge of clk_in, and the sampling switches close at the later of the
comparator's reset and clk_in falling. The filter samples the flags at the
falling edge of clk_in. The limits below follow from runs of the decision,
kick and taps benches with the clk_in high time as a parameter, at tt, slow
and fast and at the four crossings (schematic scratch decks, extracted
comparator).

==================  =============  ========================================================
Figure              Value          Basis
==================  =============  ========================================================
high time, minimum  20 ns          below it the switches close before the comparator's
                                   reset and the kick reaches the ladder (at 10 ns high the
                                   held input returns 124 mV high at slow, against 0.8 mV)
low time, minimum   30 ns          held by the decision row decision_shortest_low at every
                                   corner; found before the RC node's precharge, when the
                                   node recovered within 5% of its pulse width and below
                                   15 ns the switches closed before the reset at slow; the
                                   node now recovers in about 2 ns at slow (extracted,
                                   scratch deck, design notes 10.1), and the minimum was
                                   not searched again
duty at 10 MHz      20% to 70%     from the two minimums
rst_n after start   two rising     the first decision after power-up or a clock restart
                    clk_in edges   comes out inverted at slow (design notes 7.3); every
                                   rising edge from vdd's arrival gives a decision, since
                                   the RC node is precharged while clk_in is low (design
                                   notes 10.1)
rst_n and vref      low until      rst_n must stay low until vref has settled at 0.6 V: with
                    vref has       hyst = 1 a flag decided against a low reference holds
                    settled        itself inside a hysteresis band until the next reset
==================  =============  ========================================================

With clk_in high for 20 ns the decision at 1 mV takes 7.29 ns at slow, and
with it low for 30 ns 7.29 ns (extracted, decision bench, own rows
decision_shortest_high and decision_shortest_low at every corner). The
filter's constraints take the flags 31 ns to 90 ns after its clock edge,
which covers the duty range (section 5.3).

6. Noise
========

ngspice has no periodic noise analysis and its devices are silent in
transient, so the trip figures above hold no noise. The model estimates it
instead. The comparator's input-referred noise is the .noise of its input
stage (the drawn pair and tail, drains held at their mean level over the
integration window), integrated from fclk/1000 to 1/(2 T), where T is the
integration window from the tail switching to the decision. The input
network's noise is the .noise of the two held inputs' difference at each
comparator with the switches closed, over the whole band, which is the kT/C
of both inputs with the ladder's resistors; the switches freeze it when they
open. Both are estimates (model).

=======================================  =========  =========  =========  ==============
Figure                                   tt         slow       fast       Limit
=======================================  =========  =========  =========  ==============
comparator input-referred noise, rms     126 uV     91 uV      170 uV     300 uV stretch
upper band edge 1/(2 T)                  209 MHz    75 MHz     328 MHz
input network, each comparator, rms      227 uV     187 uV     273 uV
UV trip spread at the rail, rms          0.41 mV    0.33 mV    0.51 mV
OV trip spread at the rail, rms          0.45 mV    0.36 mV    0.56 mV
=======================================  =========  =========  =========  ==============

A 3 sigma noise spread of 1.7 mV at the rail (OV, fast) is 0.16% of the
trip point, inside the margin left by the mismatch figures of section 4.1.
The integration window T of the model's comparator bench, whose inputs come
from 1 kohm, is shorter than the decision time of section 5.1, whose inputs
come through the ladder's impedance.

7. Reference-pin disturbance
============================

While the comparators decide, their inputs are isolated from the ladder.
What reaches the reference pin behind its 1 kohm and the rail source is the
common-mode charge that the held inputs keep after each reset, handed to the
ladder and its replica alike when the switches close (extracted, kick bench,
last five of ten cycles with the rail at 0.95 V or 1.05 V). A reference
shared with the buck's control loop sees this swing.

===============================  =======  =======  =======
Figure                           tt       slow     fast
===============================  =======  =======  =======
vref pin, peak to peak           0.31 mV  0.05 mV  0.77 mV
uv_tap, peak to peak             31 mV    8 mV     69 mV
held input after reset           +32 mV   +0.7 mV  +92 mV
held difference after reset      -2.1 uV  +0.4 uV  -4.0 uV
rail source, peak current        3.6 uA   3.2 uA   3.9 uA
===============================  =======  =======  =======

The held-input rows give the tap input's level, and the worse side's
difference of tap and reference input, when the switches close, against
their levels when the switches opened. Before the inputs were sampled the
vref pin moved by 12.7 mV at fast.

8. Area
=======

Only the comparator is drawn, so its area is the figure of sign-off
(comparator.area_um2). The rest is an estimate from device areas, with the
pitch named in the table, and is not a layout.

=========================  =================  ============================================================
Block                      Area               Basis
=========================  =================  ============================================================
two comparators            1212 um2           2 x 606 um2, drawn (layout)
divider and replica        9200 um2           266 res_high_po units of 1.41 um by 8.62 um at a 2.6 um by 13.3 um pitch, estimate
hold capacitors            280 um2            4 cap_mim_m3_1 of 7.2 um square at 8.4 um pitch, estimate
sampling and select        30 um2             4 minimum and 8 twice-minimum nfet_01v8_lvt, estimate
clock buffer, latches      190 um2            about sixteen gates of standard-cell size (the two selects among them), and the pulse delay's 200 um resistor and 16 um2 capacitor, estimate
deglitch filter            3025 um2           die of the routed two-channel filter, 708 um2 of cells (flow)
total, monitor             about 14000 um2    estimate
channel 2 in monitor2      about 12000 um2    two drawn comparators, 266 units of 1.41 um by 10.5 um at a 2.6 um by 15.2 um pitch, the same capacitors and switches, and two latched gates, estimate
=========================  =================  ============================================================

The hold capacitors can sit above the ladder on metal 3, which would take
their area off the total.

9. Second rail
==============

9.1 Design
-----------

``monitor2`` (analog/monitor2.spice) is the two-rail monitor. Channel 1 is
``monitor``'s channel, and channel 2 watches rail2, a 0.8 V rail, with the
same cells: a 133-unit ladder in spans of 28, 1, 8, 1 and 95 units
(105/133 = 0.6/0.76 and 95/133 = 0.6/0.84), its replica, four sampled
comparator inputs, two comparators, two latches and two selects. Channel 2's
unit is 10.5 um long (2.70 kohm at tt) against channel 1's 8.62 um, since its
taps see a lower resistance. An NMOS foot switch (8 um by 0.15 um, 93 ohm at
slow, 0.024% of the ladder) opens channel 2's ladder while en2 is low, and an
identical device, always on, sits at the foot of its replica. Both channels
share the reference pin, clk_in, the supply and the clock buffer's front end.
Each channel's comparator pulse, complement and sampling phase come from a
gated final stage whose enable is latched while the front end's sampling
phase is low, so en2 changing at any moment gives channel 2 either no pulse
or a whole one. Channel 1's gate has its enable tied on, so both channels
see one delay.

The two-channel filter (rtl/filter2.sv) holds two deglitch filters with the
same counts. Its enable sequence counts channel 2's gated decisions on clk2
and clears the count at once when en2 or rst_n is low. rst2_n rises as the
fourth gated decision starts, so the first three, taken while the held
inputs recover from the open foot and the comparators' common sources from
the pause, are discarded. rst2_n resets channel 2's filter and holds its
selects on the trip nodes.

9.2 Pins
---------

``monitor2`` has ``monitor``'s pins and the pins below.

==========  =============  ===================================================================
Pin         Direction      Description
==========  =============  ===================================================================
rail2       in             monitored 0.8 V rail, loaded by its ladder (about 360 kohm at tt)
                           while en2 = 1
en2         in             1 runs channel 2; 0 stops its clock (clk2 low, clk2_n and sample2
                           high) and opens its ladder's foot
rst2_n      in, from the   channel 2's reset, low while rst_n or en2 is low and until the
            filter         fourth gated decision after en2 rises
above_uv2   out            1 while rail2 is above the UV2 trip point
above_ov2   out            1 while rail2 is above the OV2 trip point
clk2        out            channel 2's gated comparator pulse, counted by the filter
pgood2      out, filter    channel 2's PGOOD, 4-out and 8-in counts, 0 while rst2_n is low
==========  =============  ===================================================================

9.3 Thresholds
---------------

The table gives both channels' nominal thresholds. Channel 1 in ``monitor``
is specified in sections 4.1 and 4.4.

========================  ============  ============
Threshold                 Channel 1     Channel 2
========================  ============  ============
UV trip, rail falling     0.95000 V     0.76000 V
UV return, rail rising    0.96145 V     0.76731 V
OV trip, rail rising      1.05000 V     0.84000 V
OV return, rail falling   1.03636 V     0.83125 V
========================  ============  ============

Measured on ``monitor2`` at tt on the nominal sample with both channels
running (extracted, CI, trip2 and returns2 benches), channel 2 trips at
0.75992 V (-0.010%) and 0.83992 V (-0.009%), and returns at 0.76731 V
(-0.000%) and 0.83113 V (-0.015%), with widths of 7.370 mV (+0.85%) and
8.686 mV (-0.74%). Under the supply wave its trip points move by 0.08 mV
at rail2, against 4 mV. Channel 1's trip points are the same with channel 2
running as with en2 = 0, to the search's 0.2 mV step. The tap time constant
of channel 2 at slow is 37.6 ns, against 50 ns.

Beyond CI, ``make channel2-record`` (commit 763fe79, extracted comparator,
doc/channel2_record.rst) ran the joint search on 20 mismatch samples at
fast: channel 2's trip error spans -1.50 .. +1.66% (UV) and -1.75 .. +1.68%
(OV) as mean -/+ 3 sigma, its worst supply shift is 0.28 mV at rail2, and
channel 1 moves by at most 0.195 mV, one step of the search, when channel 2
runs. On the nominal sample at slow and fast channel 2's returns lie within
0.015% of nominal and its widths within 0.85%, and at slow its PGOOD2
deasserts 5.11 cycles and reasserts 9.11 cycles after 100 ns steps of rail2
to 0.72 V and 0.88 V and back, against 6 and 12.

9.4 Enable timing
------------------

pgood2 asserts 10.5 to 11.4 cycles after en2 rises at slow with hyst = 1,
rail2 at 0.836 V or 0.764 V, for en2 rising at ten phases 10 ns apart after
1 us low, against 13 (enable bench, extracted). After an en2 low pulse of
40 ns the sequence restarts and pgood2 is back 10.96 cycles after the
pulse. PGOOD and channel 1's flags do not move while en2 changes.

9.5 Current
------------

The analog current at tt and 10 MHz from vdd, rail and rail2 is given in the
table (current2 bench, extracted).

=========  ============  ============  ==========
Mode       Current       rail2 share   Limit
=========  ============  ============  ==========
en2 = 0    11.66 uA      0.01 nA       12 uA
en2 = 1    20.35 uA      2.23 uA       21 uA
=========  ============  ============  ==========

9.6 Clock gate
---------------

en2 was stepped across both clk_in edges in 50 ps steps, over -2 ns to
+3 ns around each edge and in both directions, on the clock cells alone
(clock_gate bench, 404 cycles a corner, schematic). Each clock output there
carries its 10 fF of route and the charge that two comparators or four
sampling switches take at tt (13 fF, 16 fF and 1.5 fF) in place of the
devices, which keeps the deck near 100 s of CPU a corner. No channel-2 pulse came out
shorter than 90% of a full one at any corner, and channel 1's clock in
``monitor2`` rises 27.9 ps, 7.1 ps and 23.0 ps later than ``monitor``'s at tt,
slow and fast, against 50 ps. A full pulse is 10.6 ns at tt, 16.9 ns at slow
and 7.6 ns at fast.


10. Open rows
=============

Every limit of the specification is met at every corner, and every part of
it is built. Two items stand in signoff/pending: a stretch row, below, and
the project's CI budget of CPU time, which no circuit figure bears on
(README section 5).

===========================================  ====================  ========================================
Row                                          Result                Reason
===========================================  ====================  ========================================
decision time, stretch                       7.29 ns at slow       the comparator is centred on supply
                                                                   rejection, which ranks above it
===========================================  ====================  ========================================

The stretch decision time was met at slow (4.68 ns) by the comparator
changes of design notes 4.6, which raised the supply shift to 1.56 mV at
fast on the CI seed. Design notes 4.7 undid them for a shift below 0.7 mV,
and the sampled inputs added the rest (design notes 6.1).
