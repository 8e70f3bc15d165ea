CI time budget
==============

A CI run's bench CPU is counted in units of the reference job, the
calibrated transient at tt of commit ced256f run alone on the same host
(README, section CI time). The spec check must stay within 40 units, every
bench run within 2 and every planted fault within 1.

Where the units go
------------------

The clean-clone CI run of commit 6ee2143 (2026-12-25, started 16:02 UTC,
alone on the 8-core host) summed 7,874 s of bench CPU in its spec check.
The reference job took 194.8 s alone on that host just before it, so the
spec check counts 40.4 units.

===========  ====  ==========  ======  =====  =====  =======================
Bench        Runs  Transient   AC      Other  Units  Transients
===========  ====  ==========  ======  =====  =====  =======================
calibrated   20    3,701 s     351 s   34 s   20.97  20, 5 of them from the
                                                     hardest start
band_edges   5     1,227 s     106 s   8 s    6.89   10, two calibrations a
                                                     corner
supply_tone  5     1,034 s     108 s   8 s    5.91   5
detector     35                        757 s  3.89
two_tone     1     214 s       13 s    1 s    1.18   1
model        1     115 s       14 s    20 s   0.77   1
dac          5                 71 s    3 s    0.38
band         5                 67 s    4 s    0.36
tank         5                 13 s    3 s    0.08
===========  ====  ==========  ======  =====  =====  =======================

Transient and AC are the benches' transient_cpu_s and ac_cpu_s, and Other
is the rest of cpu_s (the Python driver, and the detector's whole runs).
The 37 calibrated-type transients hold 32.3 units. They took 5.14 million
Newton iterations, 33 times the reference job's 156,319, and every one of
them runs a whole calibration of 20 clocks under the 50 ps step limit, which
sets 63% of the steps of the calibrated transient at tt (33,389 of 52,677 in
the run above). The note on transient step control shows why neither the
limit nor the tolerances can move without moving the last trial.

The host's speed scatters the count. The run of commit c093640 an hour
earlier did the same work but for the two-tone windows, with the same
iteration counts bench for bench, and summed 8,484 s against a reference of
181.9 s, 46.6 units. Its band_edges transients took 1,659 s against 1,228 s
here for the same 1,150,672 iterations. A single run's count is therefore
good to about 15%. Counted in the run's own calibrated transient at tt, the
two runs give 43.6 units (180.8 s) and 45.7 units (185.8 s), which scatter
less.

Attempts
--------

==========  ============  =====================================================
Commit      Spec check    Change
==========  ============  =====================================================
ced256f     about 71      the first run of this budget (the issue's host)
4ac654f     54.7          spectral tolerances only around the windows, searches
                          for the damping, band and zero, powered start after
                          calibration, faults on AC rows (notes: supply-tone
                          step control, two-tone levels, searches, powered
                          start)
c093640     46.6          AC runs set with ``alter`` (note: cost of the AC
                          runs), detector trials without reloads, without the
                          previous trial's tone and its quench cycle (note:
                          detector bench cost), shorter two-tone settles,
                          band_edges without the empty burst slot
6ee2143     40.4          two-tone tones 20 MHz apart, read over 100 ns
                          (note: two-tone levels)
==========  ============  =====================================================

The runs of 4ac654f, c093640 and 6ee2143 are clean-clone CI runs alone on
the same 8-core host, each with its reference job run alone just before.
Further levers were measured and not kept: looser transient tolerances and
a 100 ps limit (note: transient step control), trials of the detector in
one transient and step pacers on its tone (note: detector bench cost),
other operating-point paths for the AC runs (note: cost of the AC runs), a
tighter pacer for the spectral windows (note: two-tone levels) and a shorter
settle of the supply-tone carrier, which moved the sideband by 0.06 dB
(supply_tone at tt on commit 49a5375, -41.021 against -41.079 dBc).

What the bar needs
------------------

The bar of 40 units is missed by 0.4 in the run above and by 6.6 in the run
before it, within the scatter of the host. With the calibrated-type
transients at about 32 units, the rest of the spec check has about 8 units
of room, and the detector and the AC runs take 7.7 of them. A count that
stays below 40 on any host needs fewer calibrated transients, for example
judging the band edges, the supply tone and the two-tone test after one
calibration a corner, which benches that share no results do not allow
today.
