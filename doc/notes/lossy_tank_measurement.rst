A lossy tank stopped the calibrated bench before it gave a gain
===============================================================

In the clean-clone CI run (``.ci/run``) of commit 5a18347, started on
2026-12-24 at 00:25 UTC, the planted fault
secondary_reversed was not caught: the calibrated bench stopped with
"lower -3 dB crossing lies below the sweep" and printed no gain, so the row
gain_typ had no value instead of a failing one.

Cause. With the secondary reversed, the transconductor adds loss, and the
tank's response over 1.9 to 2.9 GHz is a broad hump (about -1.3 dB at its
top, near 2.4 GHz at band 3, read from that run's band sweep at code 28).
The band choice and the final AC used the peak-and-bandwidth measurement,
which raises when a half-power point lies off the sweep, although the band
choice needs only the peak and the gain row only the gain at 2.4 GHz.

Fix. The measurement code has a peak-only function, which the band sweep and
the idle check use. The bandwidth is measured on its own: when a half-power
point lies off the sweep, the bench says so in a note and prints no
bandwidth, so that the bandwidth row fails as not measured while the gain
and the other figures are still printed.

The CI run above also stopped two transient reads (ss_cold mismatch sample 2
of calibrated, ff_cold of supply_tone) with "t: not strictly increasing":
ngspice writes a point twice at a breakpoint. The table reader now keeps the
later of two rows with equal time, and still fails on a time that falls.
