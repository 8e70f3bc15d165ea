Pole fit of the probe response fails under mismatch
===================================================

The first mismatch samples of the calibrated bench at tt stopped with a
pole-fit residual of 0.116 against the 0.05 allowed.

Cause. With mismatch the two tanks differ, so the in-phase probe excites the
differential mode as well, and the response at one tank holds two close
resonances that one biquad cannot fit.

Fix. The zero-damping code is now read from the net conductance of the tank
at its resonance, Re(1/Z) where Im(1/Z) rises through zero, taken at the
resonance nearest the peak of |Z|. On the nominal circuit both methods gave
the same zero (code 18.2 at tt).
