Transient integration and run time
==================================

The first calibrated transient at tt used Gear integration with a 10 ps
step limit and took 987 s of CPU for 2.3 us of simulated time.

Gear integration damps a 2.4 GHz ring numerically, more at larger steps,
which would shift the oscillation threshold that the search finds. Trapezoidal integration adds no such damping, so the
calibrating transients use it with a 20 ps step limit, which also halved
the CPU time of a 200 ns slice (80 s to 38 s). The AC and noise runs are
unaffected.
