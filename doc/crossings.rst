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

All figures are schematic. The comparator is not drawn yet, and its estimated
wire loads were removed from its schematic because the extraction will replace
them, so the comparator is simulated with its junction areas but without route
or well capacitance (section 5).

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
runs it. It includes the specification's locked limits, holds the four
crossing corners, the same leaf blocks as signoff/samara_watch.toml and the
five deck benches, and repeats the project's own rows of that file. The
figures were made on commit 14ef06b in a copy of the tree with the following
command (``make crossings`` from crossings/Makefile.inc).

.. code-block:: sh

   signoff sim crossings/crossings.toml decision taps kick current window \
       --corner ff_hot_low_supply,ss_hot_high_supply,ss_cold_passives_low,ff_hot_passives_high \
       --out build/crossings -j 3

The run took 210 s of wall time and 575 s of CPU time (user) on three cores.
Each run's deck and log are left in build/crossings/spec, with the judged rows
in spec/table.md and spec/values.csv. Note that ``--corner`` takes the place of
each row's own corners, so the rows kept to tt in the specification
(analog_current, window_function_typical) are judged at the crossings too. The
analog current is stated at typical only, so at the crossings it is recorded
and not held to its limit.

3. Results
==========

3.1 Decision
------------

The decision bench gives the comparator 1 mV of overdrive of either sign and
prints the slower of the two decisions. Its figures are listed below.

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

The decision time is held to the specification's 10 ns and to its 5 ns
stretch row (in parentheses). The three other columns are the project's own
rows: the losing output's lowest level over vdd, and the lowest and highest
levels of outp, outn and the latch-stage tail over a whole cycle.

3.2 Tap time constant
---------------------

The taps bench steps the rail from 1.00 V to 1.05 V with the clock held low
and prints the 63% time of each tap. Its figures are listed below.

=========================  =========  =========  ==========  ======
Corner                     uv_tau_ns  ov_tau_ns  tau_ns      Status
=========================  =========  =========  ==========  ======
ff_hot_low_supply          18.42      20.95      20.95       met
ss_hot_high_supply         30.35      34.53      34.53       met
ss_cold_passives_low       17.10      19.45      19.45       met
ff_hot_passives_high       31.04      35.30      35.30       met
Limit                                            50 max
=========================  =========  =========  ==========  ======

The budget of 43 ns for high passives at 125 C holds with 7.7 ns to spare.

3.3 Kick residue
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

3.4 Current
-----------

The current bench averages both supplies over 20 clock cycles after 20
cycles of settling. The figures are listed below.

=========================  =========  =======  ========  ===============
Corner                     supply_ua  rail_ua  total_ua  Status
=========================  =========  =======  ========  ===============
ff_hot_low_supply          6.222      3.648    9.869     recorded
ss_hot_high_supply         6.979      2.804    9.783     recorded
ss_cold_passives_low       3.796      4.025    7.820     recorded
ff_hot_passives_high       8.811      2.744    11.555    recorded
Limit at typical                               12 max
=========================  =========  =======  ========  ===============

Every total lies below the 12 uA that the specification states at typical,
the highest with 0.45 uA to spare.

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

4. Waveforms
============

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

5. Comparator wire loads
========================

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

6. Misses
=========

The following rows are missed at the crossings.

=====================  ======================  =========  ========  ===============================================
Row                    Corner                  Figure     Limit     Cause
=====================  ======================  =========  ========  ===============================================
ov_kick_residue        ff_hot_passives_high    2.032 mV   2 mV      the comparator's kick at 125 C and 1.98 V with
                                                                    the fast process, as at the fast corner, where
                                                                    the row is pending with 2.11 mV
decision_time_fast     ss_cold_passives_low    5.016 ns   5 ns      with the comparator's wire loads restored
                                                                    (section 5); met at 4.388 ns without them
=====================  ======================  =========  ========  ===============================================

The OV residue rises with temperature and supply and is largest with the fast
process (0.76 mV at ss_cold_passives_low, 1.62 mV at ff_hot_low_supply,
1.90 mV at ss_hot_high_supply and 2.03 mV at ff_hot_passives_high). The
passives move it little, since the fast corner, with low passives and a
shorter tap time constant, gives 2.11 mV. The residue is therefore set by the
comparator's kick at the hot, high-supply corners rather than by the ladder.
