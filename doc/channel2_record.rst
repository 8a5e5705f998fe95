Channel 2 record
================

Written by doc/channel2_record.py from the runs of ``make channel2-record``, with the
comparator extracted and the other blocks schematic. Shifts are in mV at rail2,
errors in percent of the nominal threshold, and each table is read from the run
logs of its bench.

Channel 2 trip on 20 mismatch samples at fast (joint search, trip2).

===================  ======  =====  ==============  ==============
Figure               Mean    Sigma  Mean - 3 sigma  Mean + 3 sigma
===================  ======  =====  ==============  ==============
uv2_error_pct        +0.082  0.527  -1.499          +1.663
ov2_error_pct        -0.036  0.571  -1.749          +1.676
uv_error_pct         +0.060  0.430  -1.231          +1.350
ov_error_pct         +0.109  0.497  -1.383          +1.600
uv2_supply_shift_mv                                 worst -0.280
ov2_supply_shift_mv                                 worst -0.280
channel2_effect_mv                                  worst -0.195
===================  ======  =====  ==============  ==============

Joint search on the nominal sample at slow and fast (trip2).

===================  =======  =======
Figure               slow     fast
===================  =======  =======
uv2_error_pct        -0.0103  -0.0103
ov2_error_pct        -0.0093  -0.0093
uv2_supply_shift_mv  +0.0800  +0.0800
ov2_supply_shift_mv  -0.0800  -0.0800
channel2_effect_mv   +0.0000  -0.1950
===================  =======  =======

Channel 2 return thresholds and widths on the nominal sample, hyst = 1 (returns2).

====================  =======  =======
Figure                slow     fast
====================  =======  =======
uv2_return_error_pct  -0.0001  +0.0001
ov2_return_error_pct  +0.0001  -0.0148
uv2_width_error_pct   +0.8470  -0.8470
ov2_width_error_pct   -0.7220  -0.7370
====================  =======  =======

Channel 2 latencies at slow, worst of four clock phases (step2).

===================  ======  =====
Figure               Cycles  Limit
===================  ======  =====
uv2_deassert_cycles  5.114   6
uv2_reassert_cycles  9.114   12
ov2_deassert_cycles  5.114   6
ov2_reassert_cycles  9.114   12
===================  ======  =====
