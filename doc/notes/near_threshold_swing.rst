Oscillation near the threshold is too small for a 100 mV detector
=================================================================

In the first calibrated run at tt (signoff sim, bench calibrated, 2026-12-23)
the search settled four codes above the AC zero-damping code (trials 16:0,
24:1, 20:0, 22:1, 21:0 against a zero at 18.2), so valid was 0.

Cause. The transconductor's current is fixed by the DAC, so its large-signal
gm falls with swing and an oscillation settles where the compressed gm just
cancels the loss. One to three codes past the threshold that swing is only
70 to 95 mV on each tank, while the detector tripped at about 85 mV. Trials
at codes 20 and 21 oscillated steadily and read as quiet. The kick itself
rings at about 190 mV, far more than planned, and a code just below the
threshold decays only by half in the two clocks before the strobe.

Fix. The threshold offset was cut from 33 mV to 8.6 mV (rppd 2.1 kohm at
4 uA), which trips near 37 mV of tank swing. A code two or more below the
threshold decays from the kick to a few mV by the strobe, and one just
below it may still read as oscillating, which leaves the result within the
one code that the bench allows. The cost is a smaller margin against
comparator and follower offset, which the mismatch runs must show.
