Where the search decides, and a strobe one clock after the kick
===============================================================

A trial decides "oscillates" when the common-mode swing at the strobe lies
above the detector's trip level. The search is valid when the lowest
oscillating trial lies within one code of the zero-damping code that AC
finds. Because the zero's fractional part can take any value, that holds at
every corner and seed only when the decision point, the code at which the
swing at the strobe equals the trip level, lies between one code below the
zero and the zero itself. A decision point a fraction of a code above the
zero fails whenever the zero's fractional part is larger than one less that
fraction.

Common-mode envelopes
---------------------

The common-mode swing after each kick was read from the calibrated
transients of ``signoff sim signoff/qtank.toml calibrated --corner
tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0`` on commit 0548140
(2026-12-24), as the half peak-to-peak of (outp + outn)/2 less its running
mean over 2 ns. Times are from the closing of the tail.

.. list-table::
   :header-rows: 1

   * - Corner, code against the zero
     - 0 ns
     - 10 ns
     - 100 ns
   * - tt, -0.90
     - 67.7 mV
     - 23.5 mV
     - 0.9 mV
   * - tt, +0.10
     - 70.6 mV
     - 37.4 mV
     - 15.3 mV
   * - ss_cold, +0.41
     - 39.1 mV
     - 36.6 mV
     - 25.5 mV
   * - ss_hot, +0.54
     - 34.8 mV
     - 37.1 mV
     - 33.1 mV
   * - tt, +1.10
     - 72.5 mV
     - 57.2 mV
     - 55.6 mV

The kick rings the common mode at 35 to 75 mV. One code below the zero the
ring decays with a time constant near 10 ns, so the trials there are quiet
long before any strobe. Near the zero the transconductors compress, and the
kicked ring falls to about 15 mV in 100 ns. Above the zero the swing settles
at a limit cycle that grows roughly as the square root of the excess, about
25 to 35 mV half a code past it and 50 to 60 mV a code past it.

Cause. With the strobe two clocks after the tail closed and a trip level
near 38 mV, the decision point lay 0.4 to 0.9 codes above the zero, and four
of the five corners missed validity. No kick size helps near the zero,
because the compression sets the swing that is left after a given time.

Fix
---

Each trial now takes three clocks instead of four. The code and the quench
come on a falling edge, the tail opens for the second clock while the quench
is released half-way through it, the closing tail kicks the tanks, and the
strobe comes at the start of the next trial, one clock after the tail closed
and two clocks after it opened, with the next quench half a clock after the
strobe as before. The calibration takes 20 clocks from start to done instead
of 25.

The same command on the commit that brought the three-clock logic, with the
detector unchanged, gave the same trials and codes at all five corners
(2026-12-24), as the table leads one to expect. At the strobe the
common-mode swing was 14.0 mV at 0.14 codes below the zero (ff_hot), 8.5 mV
at 0.59 below (ss_cold), 1.0 mV at 0.90 below (tt), 26.8 mV at 0.10 above
(tt) and 31.7 mV at 0.54 above (ss_hot), so a trip level near 10 to 12 mV of
tank swing puts the decision point 0.2 to 0.5 codes below the zero. The
detector cannot reach that level with its own offsets (note: a lower trip
level for the oscillation detector), so it gains an amplifier ahead of its
followers (note: gain ahead of the oscillation detector).

Margin
------

With the decision point at or just below the zero, the lowest oscillating
trial lies about half a code lower on average than before, and a margin of
4 codes would leave the fast corners short of gain. The final AC of the
calibrated bench, run by hand at fixed codes in the ff_hot and ff_cold
folders of the three-clock run above (2026-12-24), gave 11.51 dB at code 10
and 12.59 dB at code 11 at ff_hot (band 5, zero 14.14), and 10.95, 12.08
and 13.34 dB at codes 5, 6 and 7 at ff_cold (band 5, zero 9.79), about
1.1 dB a code. The margin is therefore 3 codes, which puts the final code
2.1 to 3.1 codes below the zero, as the margin of 4 did with the decision
point above it.

Result
------

With the gain stage ahead of the detector, the three-clock trial and a
margin of 3 codes, ``signoff sim signoff/qtank.toml calibrated --corner
tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0`` (commit f8ccb27,
2026-12-24) found a valid code at every corner.

======= ==== ===== ======================== ====== ====
Corner  Band Zero  Trials (code:oscillates) Lowest Code
======= ==== ===== ======================== ====== ====
tt      9    15.23 16:1 8:0 12:0 14:0 15:0  16     13
ss_cold 14   16.71 16:0 24:1 20:1 18:1 17:1 17     14
ss_hot  13   24.01 16:0 24:1 20:0 22:0 23:0 24     21
ff_cold 5    10.02 16:1 8:0 12:1 10:1 9:0   10     7
ff_hot  5    14.61 16:1 8:0 12:0 14:0 15:1  15     12
======= ==== ===== ======================== ====== ====

The trial 0.23 codes below the zero at tt read quiet, and those 0.01 and
0.02 codes below it at ss_hot and ff_cold read oscillating, so the
decision point lies near 0.1 code below the zero.
