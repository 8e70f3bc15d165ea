A lower trip level for the oscillation detector
===============================================

The comparator decides a trial by comparing the hold of the envelope
followers (det) with the replica threshold (thr) at the strobe. A
common-mode tone of amplitude A raises det by a rectified shift that grows
as the square of A, so the trip swing is the square root of the margin that
the tone must overcome. Every offset of the followers, the replica, the
sinks and the comparator adds to that margin or takes from it. The design
trips near 38 mV of tank swing at every corner (note "Detector offset
against the trip level", section Fix). A trip near 20 mV would put the
lowest oscillating trial within about a quarter code of the zero-damping
code (note "A trial just past the zero stays quiet at ff_hot"). It was
tried and is not in the design, because the 30-seed row
detector_trip_spread fails by a wide margin at that level. The detector,
the comparator, the detector testbench and both detector rows are
unchanged.

Rectified shift
---------------

The shift was read from the tt deck of the detector testbench, run with
``ngspice -b`` and a control block that steps the bench's swing parameter
and averages det less thr from 225 to 233 ns (2026-12-24). The second
column is the present follower (4u/1u, two fingers). The third is a
follower of the same gate area with four times the aspect ratio (8u/0.5u,
four fingers), with the replica changed alike.

.. list-table::
   :header-rows: 1

   * - Swing
     - Shift, 4u/1u
     - Shift, 8u/0.5u
   * - 10 mV
     - 0.33 mV
     - 0.03 mV
   * - 20 mV
     - 1.43 mV
     - 2.01 mV
   * - 30 mV
     - 3.33 mV
     - 4.63 mV
   * - 40 mV
     - 6.02 mV
     - 8.17 mV

The wider follower runs closer to weak inversion and rectifies about 35%
more. Its gate capacitance at the deck's operating point (quench asserted,
6.8 uA in each follower) is 11.9 fF against 21.5 fF, so a follower of twice
the present area would load the tanks no more than today. The low shift of
the wider follower at 10 mV was not looked into.

Threshold offset reversed
-------------------------

With the wider followers the explicit offset was turned around, so that
thr sits below the replica. The 2 uA mirror sinks from thr through the
rppd, the pmos offset pair is removed, and the replica sink is cut to
6 uA so that each replica follower still carries 1 uA. Each row below is
``signoff sim signoff/qtank.toml detector --corner tt --samples 0`` on a
copy of the project with that change (2026-12-24).

.. list-table::
   :header-rows: 1

   * - rppd, w=0.5u
     - margin_mv
     - trip_mv
   * - l=0.4u
     - -0.12
     - 28.8
   * - l=1.3u
     - -1.19
     - 20.5
   * - l=1.4u
     - -1.31
     - 19.3
   * - l=2.0u
     - -2.02
     - 12.0
   * - l=2.7u
     - -2.84
     - trips with quiet tanks

The same command at the other corners, with l=1.3u, gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - margin_mv
     - trip_mv
   * - tt
     - -1.19
     - 20.5
   * - ss_cold
     - -0.76
     - 21.7
   * - ss_hot
     - -0.97
     - 22.4
   * - ff_cold
     - -1.52
     - 18.5
   * - ff_hot
     - -1.66
     - 16.2

Mismatch
--------

``signoff sim signoff/qtank.toml detector --corner tt --samples 30 -j 2``
on the same copy, with the testbench's nominal set to 20 mV (2026-12-24),
gave trip ratios from 0.002 to 1.67, with 12 of 30 seeds outside 0.5 to
1.5. Ten seeds tripped with the tanks quiet and two tripped above 30 mV
(31.5 and 33.4 mV). The quiet margin had a standard deviation of 1.1 mV,
and the trip follows it only loosely, so the comparator's own offset (about
1.5 mV, note "Detector offset against the trip level", section Fix) takes a
large share.

Cause. Over the rows of the rppd table the square of the trip swing falls
by about 350 mV² for each mV of margin and reaches zero near -2.4 mV. At a
20 mV trip the tone has to overcome only about 1.2 mV, and the row's band
of 0.5 to 1.5 times the nominal then allows offsets, referred to det less
thr, from about -0.9 mV to +1.5 mV. At 38 mV the tone overcomes about
4.1 mV, which the present offsets fit. Thirty seeds reach about 2.5
standard deviations, so a 20 mV trip needs a total offset below about
0.35 mV, five times less than the followers and the comparator give
together. Sizing alone would need about 25 times the area, which the
followers' load on the tanks does not allow.

A larger comparator was run on the same copy with the same command
(input pair 32u/2u and cross-coupled devices 8u/1u, four times the area).
The nominal then did not trip up to 40 mV, and neither did 16 of 30 seeds.
In the other 14 the trip rose steadily from 28 to 40 mV as the quiet margin
went from -3.35 to -0.89 mV, so the comparator's random share had become
small. The larger comparator had added several mV to the margin that the
tone must overcome, most likely through the kickback of its larger input
pair (not checked), and the threshold offset would have to take that back
before the spread could be judged.

Next step. The offset must be cancelled rather than sized down. Sampling
the threshold during the quench with inputs of equal impedance (note
"Detector offset against the trip level", section Sampled threshold) or an
auto-zeroed preamplifier ahead of the latch would do this. The wider
follower is worth keeping in either case.

Later change. A gain stage of about 3 ahead of each follower, AC-coupled on
both sides, lowered the trip to about 12 mV of tank swing with the
followers still deciding near 37 mV, and the wider follower is now in the
design (note "A gain stage ahead of the oscillation detector").

Run time
--------

.. list-table::
   :header-rows: 1

   * - Run (2026-12-24)
     - Runs
     - CPU
   * - detector at tt, present design
     - 1
     - 22.9 s
   * - detector at tt with 30 seeds, l=1.3u, ``-j 2``
     - 31
     - 435 s
   * - detector at one other corner, l=1.3u
     - 1
     - 15.6 to 16.5 s
   * - detector at tt with 30 seeds, l=1.3u, larger comparator, ``-j 2``
     - 31
     - 505 s

CPU is the user time of the whole command, on a shared machine.
