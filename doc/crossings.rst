.. ------------------------------------------------------------------------------
.. crossings.rst       block benches at the crossings of the ranges
.. ------------------------------------------------------------------------------

=====================================
samara-watch: crossings of the ranges
=====================================

The sign-off corners pair the fast process with high supply and heat and the
slow process with low supply and cold, and move the passives with the
transistors. The crossings break those pairings. The shortest bench of each
block (decision, taps, kick, current and window) is run once at each crossing,
outside CI, and every figure it prints is recorded here with its limit, met or
missed.

The figures of sections 3 and 4 are from the drawn comparator, extracted
(capacitance only), with the other blocks as schematics with their estimated
wire loads. Section 5 keeps the first run, made before the comparator was
drawn.

1. Crossing corners
===================

Each crossing keeps the bench parameters of the sign-off corners (vrail =
1.0 V, vref = 0.6 V, fclk = 10 MHz). The four crossings are listed below.

=========================  =======  ======  =======  ====  ====  ==============================================
Corner                     Process  vdd     Temp     res   cap   Crossing
=========================  =======  ======  =======  ====  ====  ==============================================
ff_hot_low_supply          ff       1.62 V  125 C    low   low   fast and hot at low supply
ss_hot_high_supply         ss       1.98 V  125 C    high  high  slow and hot at high supply
ss_cold_passives_low       ss       1.62 V  -40 C    low   low   passives against transistors, slow
ff_hot_passives_high       ff       1.98 V  125 C    high  high  passives against transistors, fast
=========================  =======  ======  =======  ====  ====  ==============================================

2. Method
=========

The configuration crossings/crossings.toml lies outside signoff/, so CI never
runs it. It includes signoff/samara_watch.toml, so it has the same leaf
blocks (the comparator with its layout), benches and rows, and adds only the
four crossing corners. The figures of sections 3 and 4 were made on commit
6333d82 in a copy of the tree with ``make crossings``, which runs the command
below; at that commit the configuration held copies of the blocks, benches
and own rows instead of the include, and the decision bench at
ss_cold_passives_low gives the same 6.685 ns through the include.

.. code-block:: sh

   signoff sim crossings/crossings.toml decision taps kick current window \
       --corner ff_hot_low_supply,ss_hot_high_supply,ss_cold_passives_low,ff_hot_passives_high \
       --out build/crossings -j 3

The run took 266 s of wall time and 722 s of CPU time (user) on three cores,
and ``make`` ends with an error because signoff sim exits nonzero on the
missed rows below. Each run's deck and log are left in build/crossings/spec,
with the judged rows in spec/table.md and spec/values.csv. Note that
``--corner`` takes the place of each row's own corners, so the rows kept to
tt in the specification (analog_current, window_function_typical) are judged
at the crossings too. The analog current is stated at typical only, so at
the crossings it is recorded and not held to its limit.

3. Results
==========

3.1 Decision
------------

The decision bench gives the comparator 1 mV of overdrive of either sign and
prints the slower of the two decisions. Its figures are listed below.

=========================  ================  ==============  ==========  ==================
Corner                     time_ns           loser_low_frac  lowest_v    highest_over_vdd_v
=========================  ================  ==============  ==========  ==================
ff_hot_low_supply          2.392             0.662           -0.031      0.078
ss_hot_high_supply         2.328             0.674           -0.029      0.088
ss_cold_passives_low       6.685             0.662           -0.045      0.057
ff_hot_passives_high       1.652             0.661           -0.032      0.090
Limit                      10 (5)            0.5 min         -0.2 min    0.2 max
Status                     met (5 missed)    met             met         met
=========================  ================  ==============  ==========  ==================

The decision time is held to the specification's 10 ns and to its 5 ns
stretch row (in parentheses), which is missed at ss_cold_passives_low, as it
is at the slow corner (design notes 4.4). The three other columns are the
project's own rows: the losing output's lowest level over vdd, and the lowest
and highest levels of outp, outn and the latch-stage tail over a whole cycle.

3.2 Tap time constant
---------------------

The taps bench steps the rail from 1.00 V to 1.05 V with the clock held low
and prints the 63% time of each tap. Its figures are listed below.

=========================  =========  =========  ==========  ======
Corner                     uv_tau_ns  ov_tau_ns  tau_ns      Status
=========================  =========  =========  ==========  ======
ff_hot_low_supply          19.36      22.02      22.02       met
ss_hot_high_supply         31.50      35.83      35.83       met
ss_cold_passives_low       17.99      20.46      20.46       met
ff_hot_passives_high       32.28      36.70      36.70       met
Limit                                            50 max
=========================  =========  =========  ==========  ======

The budget of 43 ns for high passives at 125 C holds with 6.3 ns to spare.

3.3 Kick residue and source disturbance
---------------------------------------

The kick bench prints tap minus reference 1 ns before the tenth decision,
with the rail at each trip point, and the peak-to-peak swing of the vref pin
behind its 1 kohm and the largest current of the rail source over the last
five cycles. The residue limits are the project's own rows. The figures are
listed below.

=========================  =============  =============  ==========  ============  ===============
Corner                     uv_residue_mv  ov_residue_mv  vref_pp_mv  rail_peak_ua  Status
=========================  =============  =============  ==========  ============  ===============
ff_hot_low_supply          0.645          1.718          8.75        6.77          met
ss_hot_high_supply         0.063          1.934          6.00        4.96          met
ss_cold_passives_low       0.257          0.862          4.75        6.05          met
ff_hot_passives_high       0.175          2.081          6.73        5.08          missed (OV)
Limit                      -2 to 2        -2 to 2
=========================  =============  =============  ==========  ============  ===============

3.4 Current
-----------

The current bench averages both supplies over 20 clock cycles after 20
cycles of settling. The figures are listed below.

=========================  =========  =======  ========  ===============
Corner                     supply_ua  rail_ua  total_ua  Status
=========================  =========  =======  ========  ===============
ff_hot_low_supply          8.176      3.648    11.824    recorded
ss_hot_high_supply         9.380      2.805    12.185    recorded
ss_cold_passives_low       5.338      4.025    9.363     recorded
ff_hot_passives_high       11.306     2.744    14.050    recorded
Limit at typical                               12 max
=========================  =========  =======  ========  ===============

The specification states the current at typical, where the row is judged.
At the two hot crossings with 1.98 V the total exceeds 12 uA, by 0.19 uA with
the slow process and 2.05 uA with the fast one. The supply current at 1.98 V
and 125 C is about 2.5 uA higher than on the schematic run of section 5,
from the extracted wiring (about 100 fF in each comparator) that the clocks
and the integration nodes charge every cycle.

3.5 Window walk
---------------

The window bench walks the rail through seven levels with the deglitch filter
in the loop. Its figures are listed below.

=========================  ======  ======  ==================  ======
Corner                     checks  errors  filter_clock_edges  Status
=========================  ======  ======  ==================  ======
ff_hot_low_supply          80      0       20                  met
ss_hot_high_supply         80      0       20                  met
ss_cold_passives_low       80      0       20                  met
ff_hot_passives_high       80      0       20                  met
Limit                              0 max   exactly 20
=========================  ======  ======  ==================  ======

PGOOD took the expected state at the end of every level at every crossing.

4. Misses
=========

The following rows are missed at the crossings (extracted comparator).

=====================  ======================  =========  ========  ===============================================
Row                    Corner                  Figure     Limit     Cause
=====================  ======================  =========  ========  ===============================================
ov_kick_residue        ff_hot_passives_high    2.081 mV   2 mV      the comparator's kick at 125 C and 1.98 V with
                                                                    the fast process, as at the fast corner, where
                                                                    the row is pending (design notes 2.3)
decision_time_fast     ss_cold_passives_low    6.685 ns   5 ns      stretch row, gates nothing; the extracted
                                                                    integration nodes carry 18 fF of wiring
                                                                    (design notes 4.4)
=====================  ======================  =========  ========  ===============================================

The OV residue rises with temperature and supply and is largest with the fast
process (0.86 mV at ss_cold_passives_low, 1.72 mV at ff_hot_low_supply,
1.93 mV at ss_hot_high_supply and 2.08 mV at ff_hot_passives_high). The
passives move it little. The residue is therefore set by the comparator's
kick at the hot, high-supply corners rather than by the ladder. The miss is
listed in signoff/pending with the row of the fast corner. The current at the
hot 1.98 V crossings is recorded above; the specification holds it at
typical only.

4.1 After the decision-time changes
-----------------------------------

The comparator changes of design notes 4.6 (drain strips on li, stronger
latch-stage tail, shorter pull-ups, pair tail of 0.65 um) came after the run
above. The decision and kick benches were run again at the four crossings on
commit 41665f1, one ``signoff sim crossings/crossings.toml BENCH --corner
CROSSING`` at a time, extracted. The taps, current and window benches were
not run again. The figures are listed below.

=========================  ============  ===============  ==============  ==============
Crossing                   decision      lowest, highest  uv residue      ov residue
=========================  ============  ===============  ==============  ==============
ff_hot_low_supply          1.951 ns      -0.016, +0.039   0.64 mV         1.72 mV
ss_hot_high_supply         1.830 ns      -0.014, +0.043   0.06 mV         1.95 mV
ss_cold_passives_low       5.119 ns      -0.021, +0.033   0.21 mV         0.84 mV
ff_hot_passives_high       1.346 ns      -0.016, +0.046   0.18 mV         2.09 mV
=========================  ============  ===============  ==============  ==============

The lowest and highest levels are those of outp, outn and the latch-stage
tail over a cycle, in V below ground and above vdd. The stretch decision
time is still missed at ss_cold_passives_low, by 0.12 ns (6.69 ns before),
and the OV kick residue at ff_hot_passives_high, 2.09 mV against 2 mV.

4.2 Sampled inputs
------------------

The sampled inputs, the re-centred comparator and the 1.41 um resistor unit
(design notes 4.7 and 6) came next. The decision, taps, kick and current
benches were run again at the four crossings on commit 6ea70b6 with ``signoff sim
crossings/crossings.toml decision taps kick current --corner
ff_hot_low_supply,ss_hot_high_supply,ss_cold_passives_low,ff_hot_passives_high``,
extracted. The first table gives the comparator and the input network.

=========================  ==========  ===============  ==========  ==========
Crossing                   decision    lowest, highest  tau         tap lag
=========================  ==========  ===============  ==========  ==========
ff_hot_low_supply          2.713 ns    -0.035, +0.070   24.1 ns     22.4 ns
ss_hot_high_supply         2.645 ns    -0.029, +0.078   40.0 ns     37.4 ns
ss_cold_passives_low       7.173 ns    -0.044, +0.057   22.8 ns     18.7 ns
ff_hot_passives_high       1.905 ns    -0.033, +0.080   40.2 ns     38.0 ns
=========================  ==========  ===============  ==========  ==========

The second table gives the kick bench's residues and decision gaps, the vref
pin's swing and the analog current.

=========================  ===============  ===============  ==========  ==========
Crossing                   residue uv, ov   gap uv, ov       vref pin    current
=========================  ===============  ===============  ==========  ==========
ff_hot_low_supply          0.038, 0.099 mV  0.038, 0.092 mV  0.72 mV     11.74 uA
ss_hot_high_supply         -0.007, 0.049    -0.006, 0.046    0.26 mV     13.03 uA
ss_cold_passives_low       0.007, 0.039     0.007, 0.038     0.20 mV     8.88 uA
ff_hot_passives_high       -0.012, 0.078    -0.008, 0.072    0.40 mV     15.10 uA
=========================  ===============  ===============  ==========  ==========

Every row is met except the stretch decision time, 7.17 ns at
ss_cold_passives_low against 5 ns, which is missed at slow as well and
listed in signoff/pending. The OV kick residue, missed here before, is now
below 0.1 mV. The pulse at ss_cold_passives_low is the shortest against the
decision that it must hold (design notes 6.3). The tap time constant, 40.2 ns
at ff_hot_passives_high, is inside its 50 ns limit and at the 40 ns budget
that holds at the sign-off corners. The current is stated at typical only.
The window bench was run at the four crossings in the same way (``signoff
sim crossings/crossings.toml window``): 0 wrong PGOOD states and 20 filter
clock edges in the first 20 cycles at each of them.

4.3 Hysteresis
--------------

Hysteresis on channel 1 added a select pair ahead of every sampling switch
and a select gate beside each latch (design notes 7). The decision, taps,
kick, current and window benches were run again at the four crossings on
commit f9fbdb6 with ``make crossings`` in a copy of the tree, extracted.
With those corners named, the window walk ran with hyst = 1 as well, and the
decision bench with clk_in high for 20 ns and for 70 ns. The first table
gives the comparator and the input network.

=========================  ==========  ===============  ==========  ==========
Crossing                   decision    lowest, highest  tau         tap lag
=========================  ==========  ===============  ==========  ==========
ff_hot_low_supply          2.712 ns    -0.035, +0.070   25.2 ns     23.3 ns
ss_hot_high_supply         2.644 ns    -0.029, +0.078   41.4 ns     38.6 ns
ss_cold_passives_low       7.172 ns    -0.044, +0.057   23.9 ns     20.1 ns
ff_hot_passives_high       1.904 ns    -0.033, +0.080   41.4 ns     39.0 ns
=========================  ==========  ===============  ==========  ==========

The second table gives the kick bench's residues and decision gaps, the vref
pin's swing and the analog current.

=========================  ===============  ===============  ==========  ==========
Crossing                   residue uv, ov   gap uv, ov       vref pin    current
=========================  ===============  ===============  ==========  ==========
ff_hot_low_supply          0.035, 0.098 mV  0.035, 0.092 mV  0.68 mV     11.90 uA
ss_hot_high_supply         -0.008, 0.048    -0.008, 0.045    0.25 mV     13.05 uA
ss_cold_passives_low       0.005, 0.039     0.006, 0.039     0.19 mV     8.88 uA
ff_hot_passives_high       -0.013, 0.076    -0.010, 0.071    0.39 mV     15.39 uA
=========================  ===============  ===============  ==========  ==========

Every row is met except the stretch decision time, 7.17 ns at
ss_cold_passives_low, which is listed in signoff/pending. The decision with
clk_in high for 20 ns reads 7.172 ns there and with it low for 30 ns
7.169 ns. The window walk gives 0 wrong PGOOD states at every crossing with
hyst = 0 and with hyst = 1, and 20 filter clock edges. The select pair in
series with each sampling switch lengthens the tap time constant by 1.2 ns
at the two hot crossings with high passives, to 41.4 ns against the 50 ns
limit. The current is stated at typical only, so its row, which signoff
judges at these corners too, reads above 12 uA at the two hot crossings at
high supply, as it did before (section 4.2).

5. First run, schematic comparator
==================================

The crossings were first run on commit 14ef06b, before the comparator was
drawn, with its estimated wire loads already removed from its schematic. All
its figures are schematic. They are kept below because they show which
changes come from the layout.

5.1 Decision
------------

The figures of the first run are listed below.

=========================  ==========  ==============  ==========  ==================
Corner                     time_ns     loser_low_frac  lowest_v    highest_over_vdd_v
=========================  ==========  ==============  ==========  ==================
ff_hot_low_supply          1.649       0.708           -0.054      0.101
ss_hot_high_supply         1.623       0.721           -0.050      0.118
ss_cold_passives_low       4.388       0.766           -0.083      0.073
ff_hot_passives_high       1.150       0.697           -0.056      0.120
Limit                      10 (5)      0.5 min         -0.2 min    0.2 max
Status                     met (met)   met             met         met
=========================  ==========  ==============  ==========  ==================

5.2 Tap time constant
---------------------

The figures of the first run are listed below.

=========================  =========  =========  ==========  ======
Corner                     uv_tau_ns  ov_tau_ns  tau_ns      Status
=========================  =========  =========  ==========  ======
ff_hot_low_supply          18.42      20.95      20.95       met
ss_hot_high_supply         30.35      34.53      34.53       met
ss_cold_passives_low       17.10      19.45      19.45       met
ff_hot_passives_high       31.04      35.30      35.30       met
Limit                                            50 max
=========================  =========  =========  ==========  ======

5.3 Kick residue
----------------

The kick bench prints tap minus reference 1 ns before the tenth decision, with
the rail at each trip point. The limits are the project's own rows. The
figures are listed below.

=========================  ==============  ==============  =============================
Corner                     uv_residue_mv   ov_residue_mv   Status
=========================  ==============  ==============  =============================
ff_hot_low_supply          0.602           1.620           met
ss_hot_high_supply         0.046           1.900           met
ss_cold_passives_low       0.172           0.760           met
ff_hot_passives_high       0.174           2.032           missed (OV)
Limit                      -2 to 2         -2 to 2
=========================  ==============  ==============  =============================

5.4 Current
-----------

The figures of the first run are listed below.

=========================  =========  =======  ========  ===============
Corner                     supply_ua  rail_ua  total_ua  Status
=========================  =========  =======  ========  ===============
ff_hot_low_supply          6.222      3.648    9.869     recorded
ss_hot_high_supply         6.979      2.804    9.783     recorded
ss_cold_passives_low       3.796      4.025    7.820     recorded
ff_hot_passives_high       8.811      2.744    11.555    recorded
Limit at typical                               12 max
=========================  =========  =======  ========  ===============

On the schematic every total lay below the 12 uA that the specification states at typical,
the highest with 0.45 uA to spare.

5.5 Window walk
---------------

The figures of the first run are listed below.

=========================  ======  ======  ==================  ======
Corner                     checks  errors  filter_clock_edges  Status
=========================  ======  ======  ==================  ======
ff_hot_low_supply          80      0       20                  met
ss_hot_high_supply         80      0       20                  met
ss_cold_passives_low       80      0       20                  met
ff_hot_passives_high       80      0       20                  met
Limit                              0 max   exactly 20
=========================  ======  ======  ==================  ======

5.6 Waveforms
-------------

Copies of the decision deck at ss_cold_passives_low and ff_hot_passives_high
saved the inner nodes of the comparator from time zero through the fourth
decision and the reset that follows it. A copy of the kick deck at
ff_hot_passives_high ran 19 clock cycles. The observations below are not
covered by any row.

- The kick moves the comparator inputs by several hundred millivolts in common
  mode over each cycle (0.30 V to 0.88 V at ff_hot_passives_high). The inputs
  have not recovered when the next decision starts, so the common mode at the
  rising edge is 0.526 V at ff_hot_passives_high and 0.592 V at
  ss_cold_passives_low, not the 0.6 V that the decision row names. The
  differential input stays between 0.67 mV and 1.08 mV through the decision.
- At ss_cold_passives_low the winning foot node (foot_p or foot_n) falls to
  -0.19 V for about 0.5 ns when clk falls. The foot nodes are outside the
  excursion rows, which cover outp, outn and the latch-stage tail.
- At ff_hot_passives_high the outputs of the second comparator, which has no
  differential input, reach 2.13 V, that is 0.15 V above vdd. Its outputs
  are outside the excursion rows too.
- The OV kick residue at ff_hot_passives_high is periodic from the fourth
  decision on (2.031 mV at every later edge), so the tenth decision is
  representative.

5.7 Comparator wire loads
-------------------------

The comparator's estimated wire loads (3 fF on each integration node, 2 fF on
the common source, 0.5 fF on the tail and each foot, 1 fF on each output) and
the 24 fF of the pair's n-well were removed from its schematic in commit
14ef06b. The decision and kick benches were run again at the four crossings
in a copy of the tree with that block restored. The figures that move are
listed below.

=========================  =======================  ===============  ==================
Corner                     time_ns with loads       ov_residue_mv    highest_over_vdd_v
=========================  =======================  ===============  ==================
ff_hot_low_supply          1.995                    1.638            0.081
ss_hot_high_supply         1.939                    1.910            0.094
ss_cold_passives_low       5.016 (stretch missed)   0.759            0.066
ff_hot_passives_high       1.376                    2.043 (missed)   0.095
=========================  =======================  ===============  ==================

With the loads, the decision time at ss_cold_passives_low misses the 5 ns
stretch row by 0.016 ns, and the 10 ns row is still met. The other rows keep
their status.
