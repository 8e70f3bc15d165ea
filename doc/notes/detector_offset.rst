Detector offset against the trip level
======================================

The detector compares the hold of two source followers on the tanks with a
replica of those followers at the tanks' filtered average, raised by an
iref-derived current through an rppd. The comparator trips when the hold
rises above that threshold, which must happen near 37 mV of tank swing (see
the note "Oscillation near the threshold is too small for a 100 mV
detector"). The first cut's followers, replica and sinks ran on small
devices, and in a tt mismatch sample the comparator read "oscillates" with
the tanks quiet.

Testbench
---------

The detector testbench holds the bias block, the detector, the comparator
and the IP's logic buffers. Each tank is a passive primary (1.6 nH, 4.83 ohm,
Q 5) driven by a 2.4 GHz tone current in phase on both tanks, because the
common mode is the mode that the search finds. The input pair's 1.7 mA runs
through each coil except while the tail is open, as in a trial. One run is
one trial: the previous trial ends oscillating at 150 mV, the quench lasts
50 ns, the tail opens 25 ns into it and closes 25 ns after the release, and
the strobe comes 100 ns after the kick. A bisection of six trials between 0
and 74 mV, with alterparam and reset inside the control block so that one
mismatch sample is kept, gives the trip swing to about 1.2 mV. The swing is
measured on outp. The testbench prints:

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - margin_mv
     - thr less det just before the strobe, tanks quiet
   * - trip_mv
     - tank swing at which the comparator trips, the middle of the last bracket
   * - trip_ratio
     - trip_mv over 37 mV

Rows detector_trip_spread (each of 30 fixed seeds at tt between 0.5 and 1.5
of 37 mV) and detector_trip_level (18.5 to 55.5 mV at every corner) judge
these figures.

First cut
---------

Run ``signoff sim signoff/qtank.toml detector -j 2`` on the first cut's
detector and comparator (tt and 30 seeds, 2026-12-24). The nominal trip
swing was 52.6 mV, above the 37 mV that the earlier estimate
gave, because the followers sit in moderate inversion at 1 uA and rectify
less than in weak inversion.

.. list-table::
   :header-rows: 1

   * - Result at tt, 30 seeds
     - First cut
     - Fixed
   * - trip within 18.5 to 55.5 mV
     - 6 of 30
     - 30 of 30
   * - trip with the tanks quiet
     - 7
     - none
   * - no trip at 74 mV
     - 8
     - none
   * - trip_ratio, lowest and highest measured
     - 0.002 to 2.0
     - 0.84 to 1.49
   * - margin_mv, mean and standard deviation
     - 7.95 mV, 2.07 mV
     - 1.35 mV, 1.32 mV

Cause. Two terms add. The comparator's offset was about 9 mV (standard
deviation), far above the trip level. A scratch ramp of the comparator alone
over 16 seeds, with mismatch left on one group of devices at a time, gave
about 12 mV from the cross-coupled nmos pair (1u/0.13u), 2 mV from the input
pair and about 1.4 mV from each of the rest. Its tail switch passed so much
current that the input pair integrated in strong inversion and gave the
latch little to work with. The detector's own offset, thr less det with
the tanks quiet, had a standard deviation of 2.1 mV, from the followers and
replica (4 um2 each) and from the replica current, which was the difference
of two mirrored currents (6 uA less 4 uA).

Fix
---

Comparator. The tail is a weak 1u/4u device, so the input pair integrates in
weak inversion. The input pair has 16 um2 of gate per side and the
cross-coupled pairs 2 um2 per device. The same scratch ramp gave 1.5 mV over
16 seeds, and no systematic offset.

Detector. The followers keep their size, because they load the tanks. The
replica has eight copies of a follower at 1 uA each, so it adds little to
the followers' own mismatch. Every mirror is built of 1u/8u units, and the
pmos of the offset current has 16 um2 per device. The offset current is
2 uA through 0.3 kohm, and the replica carries 8 uA of the 10 uA in its
sink, so an error in the difference moves the replica far less. The quiet
margin is small because the ripple that the strobe meets and the
comparator's kickback add about 5 mV to it, which the runs at every corner
hold steady.

Run ``signoff sim signoff/qtank.toml detector -j 2`` (all corners and 30
seeds at tt, 2026-12-24) gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - margin_mv
     - trip_mv
   * - tt
     - 1.20
     - 38.3
   * - ss_cold
     - 1.46
     - 37.1
   * - ss_hot
     - 1.18
     - 39.5
   * - ff_cold
     - 1.09
     - 38.3
   * - ff_hot
     - 0.74
     - 39.5

The same run took 703 CPU seconds for 35 runs, about 20 s a
run, so the 30-seed row costs about 600 CPU seconds in every CI run.

Sampled threshold
-----------------

Cancelling the offset during the quench was tried first. The quench tied
thr to det through a pmos switch and stored det less the replica on a
capacitor, and the offset current was steered through the rppd only after
the release. Every static offset of the followers, replica and sinks
cancelled, but thr became a floating node. At the strobe the comparator's
kickback pulled it 53 mV down while the followers held det within 15 mV,
so every trial read as oscillating. Resistors in front of both inputs
balance the kickback, but a capacitor to ground on a floating thr then
divides the replica's response to the tail's dc step, and a store large
enough to avoid that cannot settle at the followers' 2 uA within the
quench. The sizes above were kept instead.

Margin
------

The highest seed at tt (seed 18) trips at 55.0 mV, 0.5 mV below the upper bound
of the row and less than one step of the bisection,
so a change in the bias block or the comparator can move it out. The
followers' mismatch (1.4 mV for the pair, fixed by their load on the tanks)
and the comparator's (1.5 mV) are now comparable, so a larger comparator
alone gains little. Sampling the threshold with inputs of equal impedance
remains the next step.

A trip near 20 mV was tried with the threshold offset reversed, and 12 of
30 seeds at tt fell outside 0.5 to 1.5 of it (note "A lower trip level for
the oscillation detector"). The present trip level of about 38 mV is kept.

Later change. A cascode gain stage now sits ahead of each follower, and the
rows judge a nominal trip of 12 mV of tank swing (note "A gain stage ahead
of the oscillation detector").
