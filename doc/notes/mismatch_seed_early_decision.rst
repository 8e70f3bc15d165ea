Early decision at one mismatch seed
===================================

The mismatch record on commit 4ac654f (``signoff sim signoff/qtank.toml
calibrated --corner tt --samples 20``, outside CI, 2026-12-25) found a valid
code at 19 of 20 seeds. At seed 4 the search read a trial well below the
zero damping (15.54 at band 9) as oscillating, so its code is not valid:

=============================  ==============================  ====
Run of seed 4                  Trials                          Code
=============================  ==============================  ====
powered start, carrier         16:1 8:1 4:0 6:0 7:0            5
hardest start, carrier         16:1 8:0 12:1 10:0 11:1         8
powered start, no carrier      16:1 8:0 12:0 14:1 13:0         11
=============================  ==============================  ====

The second and third rows are the same deck run by hand with ``ngspice -b``
in a copy of the seed's run folder, with the start or the carrier changed.
Without the carrier the lowest oscillating trial is 14, 1.5 codes below the
zero, so the carrier is not the cause, although it moves the decision
further down. At trial 2 of the first row the tanks were quiet at the
strobe (common mode about 1 mV) and the comparator still read oscillation,
while the same trial with the ramp read quiet. The seed's detector and
comparator therefore decide early on a damped ring, so its trip in the IP
lies well below the nominal. The detector testbench's 30 seeds (0.60 to
1.41 of the nominal) draw the detector apart from the IP and did not show
this seed.

Cause: not found. The comparator's offset is the largest part of the
detector's trip spread, and the comparator is still a schematic. Fix: none
yet. The seed stands in signoff/pending (mismatch_seed_4), and the work on
the drawn comparator is to read its in-circuit offset at this seed first.
None of the 15 seeds of the CI run (three at each corner) was invalid.
