The extracted core slowed the calibrated transient 2.3 times
============================================================

With the drawn input pair in place of its schematic, one calibrated
transient at tt took 1061 CPU seconds against 452 s for the schematic
(signoff sim, bench calibrated, tt, no mismatch samples, 2026-12-24, the
first cut's circuits with the input pair resized to 160 um).

Cause. Magic writes one transistor a finger, so the input pair alone became
182 PSP instances in place of 6, and the transient's cost follows the number
of device evaluations. The transconductor pair would add 336 more.

Fix. The benches simulate Magic's extraction with the parallel fingers of
each device merged into one multi-finger instance (python3 -m
qtank.extraction, run by make extract). Every extracted capacitor is kept,
and the junction areas and perimeters of the merged fingers are summed, with
drain and source swapped for fingers drawn the other way round. Shorted
dummies are dropped. signoff checks the merged netlist against the schematic
as it checks its own extraction. The same transient then took 502 s.

Note that the merged device is a PSP instance with nf set to the finger
count, as the schematic writes it, while the one-finger instances count the
gate overlap and fringe of every finger on its own. At a bias of 0.7 V on
the gate a pair of fingers showed 0.8 fF less drain capacitance merged, and
at each tank the drawn input pair shows 178 fF merged against 211 fF
unmerged (94 fF for the schematic without wire loads), about 1% of the tank
capacitance. Drain current and gm agree to the last digit.
