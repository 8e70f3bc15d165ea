The two-tone levels
===================

The stretch row iip3 asks for the input intercept from a two-tone test at
typical, with tones at 2.395 and 2.405 GHz after calibration. The bench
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
