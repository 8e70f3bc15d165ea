The two-tone levels
===================

The stretch row iip3 asks for the input intercept from a two-tone test at
typical, with two tones after calibration, now at 2.39 and 2.41 GHz (at
2.395 and 2.405 GHz in the runs before the section Tone spacing). The bench
prints an intercept only when both tones' levels lie in the linear region:
the fundamental rises 1 dB/dB within 0.1 and IM3 3 dB/dB within 0.3, with
IM3 at least 20 dB above the transient's numerical floor (read in empty bins
between the products).

Attempts, each at tt:

1. -50 and -45 dBm a tone (first cut): IM3 rose 0.72 dB/dB. The products
   stood near the numerical floor of the transient's step control of the
   time.
2. -50 and -45 dBm again on commit a467bb2, the spectral windows on the
   first cut's step control (20 ps, reltol 1e-4): IM3 rose 0.25 dB/dB and
   the bench gave no figure. It did not yet read the floor, so the products
   were taken to be in it.
3. -40 and -35 dBm a tone (``signoff sim signoff/qtank.toml two_tone
   --corner tt`` on commit e4e6d33): IM3 stands 64 to 69 dB above the floor,
   but the fundamental rises 0.90 dB/dB and IM3 2.43 dB/dB, so -35 dBm is
   past the linear region. The intercept read at -40 dBm alone is
   -40 + (-37.98 + 75.35) / 2 = -21.3 dBm; the transient took 1844 s of CPU.

Fix: the levels move to -45 and -40 dBm, below the onset of compression
(``signoff sim signoff/qtank.toml two_tone --corner tt`` on commit 3ca5cd8).
There the fundamental rises 0.96 dB/dB and IM3 stands 49 dB above the floor,
but IM3 rises only 1.89 dB/dB (-84.81 to -75.35 dBm at the output), so the
bench still gives no IIP3; the intercept read at -45 dBm alone is -24.0 dBm.
IM3 rising slower than 3 dB/dB at low levels and faster near compression
points to a product that is not purely third order, such as the Q-enhanced
tank's damping moving with the swing; this was not simulated apart. The
stretch row iip3 (at least -20 dBm) stays in signoff/pending with these
figures, and its results stand in the datasheet's stretch section.

Step control and windows
------------------------

Each level is now read over 200 ns, two periods of the tone spacing and four
of the clock. The empty bins used to sit 2.5 MHz from a tone or product
(2.3875, 2.3925, 2.4075 and 2.4125 GHz), which needs windows of 400 ns. They
now sit at 2.38, 2.39, 2.41 and 2.42 GHz, 5 MHz from the nearest tone or
product. Every product of the tones and of the 20 MHz logic ripple lies an
odd multiple of 5 MHz from 2.4 GHz, so these bins stay empty. Read by hand
over 200 ns sub-windows, the run of 7dc9424 below gives the same fundamental
and IM3 within 0.01 dB as over 400 ns, with the floor 7 to 13 dB higher.

The calibration and the first settle run under the calibrated step control.
The spectral tolerances and the step pacer take over 20 ns before the first
window and hold to the end of the run, as described in the note on step
control of the supply-tone bench. Without the pacer the steps at the beat
nulls grew to the 50 ps limit, and the spectral read refused them.

Runs at tt (``signoff sim signoff/qtank.toml two_tone --corner tt --samples
0 -j 1``, 2026-12-25), with CPU also in units of the calibrated transient at
tt on the same machine (187 s on 7dc9424):

=======  ========================  ==========  ====  =================  ==========  ===================
Commit   Step control, windows     CPU s       Code  Fundamental slope  IM3 slope   IM3 above the floor
=======  ========================  ==========  ====  =================  ==========  ===================
7dc9424  spectral, 400 ns          804 (4.30)  12    0.962 dB/dB        1.89 dB/dB  49.3 dB
abeb5d6  switch, 200 ns, no pacer  409 (2.19)  13    none               none        none
eaf3cc5  switch and pacer, 200 ns  404 (2.16)  13    0.948 dB/dB        2.34 dB/dB  42.8 dB
=======  ========================  ==========  ====  =================  ==========  ===================

The figures moved because the code moved. Under the spectral step control
through the whole run, the trial at code 15, 0.31 code below the zero
damping at 15.31, was read as oscillating (trials 16:1, 8:0, 12:0, 14:0,
15:1), and the logic settled at code 12. Under the calibrated control it is
read as quiet, as in the calibrated bench, and the code is 13. The validity
rule accepts either, so the run of 7dc9424 and the earlier figures of this
note measured the stage one code below the code that calibration gives in
the calibrated bench. At code 13 the fundamental at -45 dBm a tone is 0.97
dB higher (-41.82 against -42.79 dBm into 5 kohm), within 0.2 dB of what
the AC gain at that code gives. IM3 rises 2.34 dB/dB (-83.95 to -72.25 dBm),
and the intercept read at one level is -23.9 dBm at -45 dBm and -22.4 dBm at
-40 dBm. The bench still gives no IIP3, and the stretch row iip3 stays unmet
and pending.

The second level now settles for one clock period (50 ns) in place of
100 ns, because that settle runs under the spectral step control and the
tank's envelope settles within a few ns. With the powered start (note: the
powered start of the benches after calibration) and the shorter settle the
bench at tt (``signoff sim signoff/qtank.toml two_tone --corner tt``,
2026-12-25, the circuits of commit a500676 with the split tail) gave code
13, a fundamental slope of 0.945 dB/dB and an IM3 slope of 2.380 dB/dB
against 0.945 and 2.379 with the 100 ns settle, IM3 40.7 dB above the floor
in both, and 81,046 steps (17,903 rejected) in 366 s of transient CPU on a
shared machine.

Both settles were then shortened again on the circuits of commit 49a5375
(``signoff sim signoff/qtank.toml two_tone --corner tt``, 2026-12-25, shared
machine). The second level settles for 25 ns, half a clock period and still
over 15 time constants of the envelope, and the first level for 50 ns after
the tones start, under the calibrated step control, ahead of the 20 ns lead
of the spectral switch.

=====================  ====================  =======  =======  ========  ========
First settle, second   Steps (rejected)      Fund.    IM3      IM3 at    Floor at
                                             slope    slope    -45 dBm   -45 dBm
=====================  ====================  =======  =======  ========  ========
100 and 50 ns [1]      81,046 (17,903)       0.9447   2.3798   -83.50    -124.23
100 and 25 ns          79,018 (17,406)       0.9447   2.3779   -83.50    -124.23
50 and 25 ns           76,892 (16,586)       0.9447   2.3744   -83.49    -124.54
=====================  ====================  =======  =======  ========  ========

[1] the clean-clone CI run of commit 4ac654f, the same circuits.

The powers are in dBm into 5 kohm. The figures stay within 0.01 dB and
0.005 dB/dB, and the transient takes 5.5% fewer steps. A tolerance of 2e-4
in the windows, tried in the same series, took 10% less CPU but moved the
IM3 slope to 2.29 dB/dB, so the windows keep 1e-4.

Numerical convergence of the windows
------------------------------------

The pacer holds the steps of the spectral windows below about 20 ps, and
the truncation error of the tanks sets them near 11 ps. With the pacer at
9 GHz instead of 3 GHz, which holds every step below 9 ps (mean 7.7 ps),
the same bench at tt on commit 0a559e4 (2026-12-25, shared machine) gave
IM3 at -45 dBm a tone of -85.57 dBm against -83.49 dBm, at -40 dBm -72.11
against -71.61 dBm, an IM3 slope of 2.69 against 2.37 dB/dB, a fundamental
slope of 0.942 against 0.945 dB/dB and a floor 8 dB lower. The fundamentals
stayed within 0.03 dB. The IM3 figures of this bench are therefore not
converged by 2 dB at the lower level, and the intercept read from them is
uncertain by about 1 dB. The run took 95,147 steps (25,448 rejected), 21%
more than with the 3 GHz pacer, so the bench keeps the 3 GHz pacer in CI and
the stretch row stays unmet with this caveat. The supply_tone bench with the
same 9 GHz pacer gave a sideband of -41.044 dBc against -41.079 dBc at tt,
so its figure is converged within 0.04 dB.

Tone spacing
------------

The tones now lie 20 MHz apart, at 2.39 and 2.41 GHz, and each level is read
over 100 ns, two periods of the spacing and of the clock, in 10 MHz bins.
The products of the tones and of the 20 MHz logic ripple then lie an odd
multiple of 10 MHz from 2.4 GHz (IM3 at 2.37 and 2.43 GHz), and the empty
bins sit at 2.36, 2.38, 2.42 and 2.44 GHz. With 10 MHz spacing the products
lay an odd multiple of 5 MHz away and needed 200 ns windows, and the
spectral windows cost more than the calibration. In both forms the lower
IM3 product coincides with a ripple sideband of a tone (2.385 GHz was
2.405 GHz less 20 MHz, 2.37 GHz is 2.39 GHz less 20 MHz).

The same bench at tt on the circuits of commit c093640
(``signoff sim signoff/qtank.toml two_tone --corner tt``, 2026-12-25,
machine otherwise idle) gave:

==========================  ==================  =======  =======  ========  ========  ========
Tones, windows              Steps (rejected)    Fund.    IM3      IM3 at    Floor at  Transient
                                                slope    slope    -45 dBm   -45 dBm   CPU s
==========================  ==================  =======  =======  ========  ========  ========
2.395/2.405 GHz, 200 ns     93,478 (16,586)     0.9447   2.374    -83.49    -124.54   352 [1]
2.39/2.41 GHz, 100 ns       70,325 (11,557)     0.9455   2.390    -83.90    -109.45   261
==========================  ==================  =======  =======  ========  ========  ========

[1] the run of 50 and 25 ns settles above, on a loaded machine; the
clean-clone CI run of commit c093640 gave the same steps in 410 s.

The spectral part fell from 53,581 to 30,433 steps. The fundamentals moved
by 0.03 dB and IM3 by 0.4 dB, which the products' distance from the centre
(30 MHz against 15 MHz) and the unconverged IM3 above can each explain. The
empty bins no longer read the numerical floor alone. At 2.38 and 2.42 GHz
they read -132.5 and -132.8 dBm at -45 dBm a tone, but at 2.36, 2.40 and
2.44 GHz about -110 dBm at both levels, and so do 2.34 and 2.46 GHz. These
are harmonics of the 20 MHz logic activity on the differential output,
which the former bins between the harmonics did not see. The floor that the
bench takes is the largest empty bin, so IM3 now stands 25.5 dB above it
against 40.7 dB, still above the 20 dB that the intercept needs. The
stretch row stays unmet on its slopes.
