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
