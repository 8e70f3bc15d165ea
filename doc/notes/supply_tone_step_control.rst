Step control of the supply-tone bench
=====================================

The supply_tone bench calibrates under a 20 mVpp 10 MHz supply tone, turns
on a -40 dBm carrier at the end of the idle window, waits 100 ns and reads
the 10 MHz sidebands of the carrier over one period of the supply tone
(100 ns, two periods of the clock). The transient runs under the step
control of the calibrated transient (50 ps, reltol 2e-3, abstol 1e-10,
vntol 1e-5) until 20 ns before the window. From there on it runs under
reltol 1e-4, abstol 1e-12 and vntol 1e-6, and a step pacer in the deck holds
the steps below about 20 ps. Calibration therefore sees the step control of
the calibrated bench, and the window sees the steps of the first cut's
spectral step control (20 ps, reltol 1e-4), which the bench kept through its
whole run before. The two_tone bench uses the same switch (note: the
two-tone levels).

Switching the tolerances
------------------------

The calibrated deck stops at spectral_from (``stop when time``), sets the
new tolerances with ``option`` and resumes. ngspice 45 applies them only to
a run of the deck's own ``.tran`` line started with ``run``. A run started
with the ``tran`` command keeps the options that it began with when it
resumes. No command changes the step limit of a paused run, because ngspice
takes it from the analysis again when the run resumes.

A small deck showed both: a 2.4 GHz tank fed by a 1 mA current and a 10 MHz
RC node, 400 ns with a 50 ps limit, reltol 2e-3 switched to 1e-4 at 200 ns
(``ngspice -b``, 2026-12-25).

==========================  ============  ==========================================
Run                         0 to 200 ns   200 to 400 ns
==========================  ============  ==========================================
``run``, switch at 200 ns   4,010 steps   8,664 steps, mean 23.1 ps, longest 43.9 ps
``tran``, switch at 200 ns  4,010 steps   4,003 steps, mean 50.0 ps, longest 50.0 ps
reltol 1e-4 throughout      8,697 steps   8,641 steps, mean 23.2 ps, longest 43.4 ps
same with a 20 ps limit     10,575 steps  10,561 steps, mean 18.9 ps, longest 20.0 ps
==========================  ============  ==========================================

Without a switch, ``run`` and ``tran`` gave the same time points on the
small deck, and the calibrated bench at tt gave the same step counts and
figures on commit eaf3cc5 as on 7dc9424. In the calibrated deck the steps
under the tight tolerances are shorter than in the small deck, because
ngspice lowers trtol to 1 in a circuit with XSPICE devices (the log says
so). Under a single carrier they stayed below 19 ps, but at the beat nulls
of the two-tone test they grew to the 50 ps limit, past the 41.3 ps that the
spectral read accepts.

The step pacer takes the place of the step limit. From spectral_from on,
two 5 mA sines at 3 GHz in quadrature drive two 1 pF capacitors of their
own, biased to 1 V through 1 kohm, and the truncation error of their charge
holds every step below about 20 ps. The bias keeps the charge, and so the
tolerance, nearly constant over the period. Without it the steps scattered
by 1.7 to 1. The pacer is left out of the netlist when spectral_from is 0.
On a small deck with two tones 10 MHz apart in a 2.4 GHz tank and an XSPICE
bridge (reltol 1e-4, 50 ps limit, 200 ns) the steps were:

=====================  ========  ========
Run                    Mean      Longest
=====================  ========  ========
no pacer               10.89 ps  26.74 ps
pacer                  10.90 ps  18.97 ps
pacer alone, no tones  16.43 ps  19.30 ps
=====================  ========  ========

The switch needs a lead. Under the calibrated step control the tanks are
detuned, so the carrier at the output is 41.0 mV at tt against 45.6 mV under
the spectral control, and after the switch the output takes about 10 ns to
reach the amplitude of the spectral run. With the switch at the window's
start the sideband figure came out 0.67 dB high. From 10 ns after the switch
on, the carrier envelope of that run agreed with the spectral run within
0.01%, so the switch leads the window by 20 ns.

Runs
----

Every run below is ``signoff sim signoff/qtank.toml supply_tone --corner
CORNER --samples 0 -j 1`` on 2026-12-25, on a shared 8-core machine. On the
same machine and day the calibrated transient at tt took 187 s of CPU for
52,641 steps (5,779 rejected) on commit 7dc9424, and the table gives each
transient's CPU in those units as well. Every run was valid, and at each
corner every run gave the same trials and code:

=======  ============================  ====
Corner   Trials                        Code
=======  ============================  ====
tt       16:1, 8:0, 12:0, 14:0, 15:0   13
ss_cold  16:0, 24:1, 20:1, 18:1, 17:1  14
ss_hot   16:0, 24:1, 20:0, 22:0, 23:0  21
ff_cold  16:1, 8:0, 12:1, 10:1, 9:0    7
ff_hot   16:1, 8:0, 12:0, 14:0, 15:1   12
=======  ============================  ====

=======  =======  ========================  ==========  ===============  ==================  ==========
Commit   Corner   Step control, window      CPU s       Steps, rejected  Window steps        Sideband
=======  =======  ========================  ==========  ===============  ==================  ==========
7dc9424  tt       spectral, 400 ns          642 (3.43)  169,151, 32,178  10.44 ps, 18.21 ps  -41.27 dBc
7dc9424  ss_cold  spectral, 400 ns          811 (4.33)  188,145, 42,724  10.32 ps, 17.13 ps  -39.67 dBc
7dc9424  ss_hot   spectral, 400 ns          722 (3.86)  169,541, 34,836  10.20 ps, 18.88 ps  -37.72 dBc
7dc9424  ff_cold  spectral, 400 ns          732 (3.91)  175,311, 35,403  11.01 ps, 18.84 ps  -45.22 dBc
7dc9424  ff_hot   spectral, 400 ns          750 (4.01)  166,387, 31,467  10.71 ps, 20.00 ps  -43.52 dBc
056c5d6  tt       calibrated, 400 ns        264 (1.41)  62,111, 12,735   29.97 ps, 50.00 ps  none
056c5d6  ss_hot   calibrated, 400 ns        254 (1.36)  62,106, 13,853   29.67 ps, 50.00 ps  none
61874cb  tt       switch at window, 400 ns  359 (1.92)  88,337, 18,252   10.44 ps, 18.64 ps  -40.60 dBc
abeb5d6  tt       switch 20 ns ahead        351 (1.88)  89,577, 18,472   10.44 ps, 18.41 ps  -41.27 dBc
abeb5d6  ss_hot   switch 20 ns ahead        357 (1.91)  90,417, 21,352   10.20 ps, 18.93 ps  -37.73 dBc
19a01ff  tt       same, 100 ns              242 (1.29)  60,832, 10,275   10.45 ps, 18.41 ps  -41.30 dBc
eaf3cc5  tt       same with pacer, 100 ns   239 (1.28)  60,854, 10,165   10.43 ps, 18.18 ps  -41.25 dBc
eaf3cc5  ss_cold  same with pacer, 100 ns   327 (1.75)  65,094, 14,275   10.32 ps, 17.07 ps  -39.60 dBc
eaf3cc5  ss_hot   same with pacer, 100 ns   253 (1.35)  61,042, 11,672   10.17 ps, 18.52 ps  -37.74 dBc
eaf3cc5  ff_cold  same with pacer, 100 ns   249 (1.33)  62,188, 10,851   10.96 ps, 18.63 ps  -45.25 dBc
eaf3cc5  ff_hot   same with pacer, 100 ns   234 (1.25)  60,337, 10,671   10.72 ps, 19.42 ps  -43.51 dBc
=======  =======  ========================  ==========  ===============  ==================  ==========

The window steps are the mean and the longest step from the switch to the
end of the run (over the 400 ns window for the runs of 7dc9424 and 056c5d6).
Under the calibrated control throughout, the bench gave no sideband figure,
because the spectral read refuses steps longer than a tenth of the shortest
period that it reads (41.5 ps at 2.41 GHz), which its spline resampling
needs. Read by hand with that check left out, the same windows give -41.36
dBc at tt and -38.11 dBc at ss_hot, with the carrier 10% low.

The window of 400 ns was longer than the figure needs. Sub-windows of the
runs of 7dc9424 read by hand give the same figure within 0.01 dB over 100
and 200 ns from the window's start at every corner, so the window is now
one period of the supply tone. With the switch, the pacer and the shorter
window the figure stays within 0.08 dB of the runs of 7dc9424 at every
corner, and the transient takes 1.25 to 1.75 times the CPU of the calibrated
transient at tt, against 3.43 to 4.33 times before.
