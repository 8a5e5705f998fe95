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
