A gain stage ahead of the oscillation detector
==============================================

Each tank now drives its envelope follower through a cascode common-source
stage with a gain of about 3.1 at 2.4 GHz, so the followers and the
comparator still decide on a swing of about 37 mV at the follower gates
while the trip referred to the tank falls to about 12 mV.

Cause
-----

The search decides a trial by the common-mode swing at the strobe, one
clock after the kick. Near the zero-damping code the transconductors'
compression leaves about 15 to 25 mV of the kicked ring by then, and a
trial a code below the zero has decayed to a few mV (note "Where the search
decides, and a strobe one clock after the kick"). With a trip near 38 mV of
tank swing the decision point lay 0.4 to 0.9 codes above the zero, so
whenever the zero's fractional part was large the lowest oscillating trial
fell more than a code above it. The decision point must sit at or just
below the zero, which needs a trip of about 10 to 14 mV of tank swing at
every corner. A lower trip on the follower detector alone failed the
30-seed spread (note "A lower trip level for the oscillation detector"),
because the followers' and the comparator's offsets are too large against
the rectified shift of a 12 mV tone.

Design
------

The gain stages sit inside qtank_detector, one per tank.

.. list-table::
   :header-rows: 1

   * - Part
     - Size
     - Reason
   * - Input coupling
     - cap_cmim 12/12 (0.22 pF)
     - a 0.85 divider against the amplifier gate, about 32 fF seen by the tank
   * - Gate feed
     - rhigh 18 kohm to gain_bias
     - 5 ns with the input coupling
   * - Amplifier
     - nmos 20/0.13, 10 fingers, 330 uA at tt
     - one twentieth of it is the bias diode
   * - Cascode
     - nmos 8/0.13, 4 fingers
     - keeps the Miller load off the tank
   * - Load
     - rppd 1/7 (1.87 kohm)
     - 0.62 V drop at tt
   * - Output coupling
     - cap_cmim 10/10 (0.15 pF)
     - a 0.92 divider against the follower gate
   * - Follower feed
     - rhigh 100 kohm to its own tank
     - about 30 ns with the output coupling, and 0.04 mS on the tank

The amplifiers take their current from the constant-gm DAC reference. A
pmos of one finger of the DAC diode mirrors about 19 uA from dacref into an
nmos diode, and an rppd of 18.4 kohm above that diode sets the cascode
gates about 0.35 V above the amplifier gates. The diode node carries 1 pF
and the cascode gate line 0.5 pF. The amplifiers' gm then follows 1/R of
the reference's rppd and their gain follows the ratio of two rppd, so the
corners move the gain much less than a fixed current from ib would.

Each follower gate is AC-coupled from its stage and held through rhigh at
its own tank's DC level, as the follower gates were before the stages came
in, while the replica takes the tanks' filtered average. A DC difference
between the two stages therefore never reaches det less thr.

The followers and the eight replica copies are now 8/0.5 with four fingers,
the same gate area as before. That device rectifies about 35% more than the
4/1 follower (note "A lower trip level for the oscillation detector",
section Rectified shift), and it no longer loads a tank. The threshold
offset is 2.9 kohm of rppd at 2 uA (5.8 mV), which puts the quiet margin
near 6 mV at every corner.

The two stages stay on at all times and draw about 0.68 mA at tt (0.82 mW),
which the operating point of the detector testbench's tt deck gave. The
same deck run with ``ngspice -b`` and a 12 mV tone (2026-12-24) gave
36.98 mV at the follower gate for 12.02 mV on the tank, a gain of 3.08. The
dividers in the table come from scratch AC decks of one stage.

Testbench
---------

The detector testbench follows the shorter trial. The quench is released
75 ns before the strobe, the tail closes 50 ns before it, and the tone
starts 30 ns before it. The DAC reference and the DAC at code 0 are in the
deck, because the stages take their bias from dacref and the DAC's release
kicks it. The ratio and the bisection use a nominal trip of 12.5 mV.

Results
-------

The first form of the design held each follower gate at average through
27 kohm. Corners, ``signoff sim signoff/qtank.toml detector --corner
tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j 3`` (2026-12-24):

.. list-table::
   :header-rows: 1

   * - Corner
     - margin_mv
     - trip_mv
   * - tt
     - 6.17
     - 12.06
   * - ss_cold
     - 6.12
     - 12.82
   * - ss_hot
     - 5.93
     - 14.87
   * - ff_cold
     - 6.38
     - 10.45
   * - ff_hot
     - 6.04
     - 13.52

Mismatch of the first form, ``signoff sim signoff/qtank.toml detector
--corner tt --samples 30 -j 3`` (2026-12-24): every seed trips between
8.06 and 16.54 mV, ratios 0.672 (sample 24) to 1.378 (sample 27) against
12 mV and the row's 0.5 to 1.5. No
seed trips with the tanks quiet. The quiet margin runs from 3.75 to 8.30 mV
(standard deviation 1.05 mV), and sample 4, which tripped with quiet tanks
before, trips at 11.95 mV.

Loading of the tanks, ``signoff sim signoff/qtank.toml tank --corner tt``
and ``signoff sim signoff/qtank.toml dac --corner tt`` (and ``--corner
ff_hot`` for the dac bench), before (commit 0548140) and after
(2026-12-24):

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - After
   * - tt, zero-damping code of the common mode at band 9
     - 14.90
     - 15.16
   * - tt, zero-damping codes at band 8, common and differential
     - 15.12, 21.19
     - 15.38, 21.55
   * - tt, peak of band 9 at code 12
     - 2403.3 MHz
     - 2394.6 MHz
   * - tt, Re(Zin) of one active inductor at codes 0 and 28
     - 4.737, -2.820 ohm
     - 4.730, -2.829 ohm
   * - ff_hot, zero-damping code of the common mode at band 5
     - 14.14
     - 14.51
   * - ff_hot, zero-damping codes at band 8, common and differential
     - 13.44, 18.54
     - 13.80, 19.00
   * - ff_hot, peak of band 5 at code 10
     - 2403.5 MHz
     - 2394.1 MHz

The stages move the zeros up by 0.26 code at tt and 0.37 code at ff_hot,
where the cascode leaves saturation, and the peaks down by about 9 MHz,
less than half a band step. The band chosen at both corners is unchanged.

Follower gates held at their tanks
----------------------------------

The first form failed the calibrated bench at four corners before any
trial was judged (``signoff sim signoff/qtank.toml calibrated --corner
tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0``, 2026-12-24). The check that
the AC and the transient netlists hold the same circuit found thr before
start 7.61 mV below its AC operating point at ss_cold, 2.90 mV at ss_hot,
0.65 mV at tt and 0.55 mV at ff_hot, against 0.5 mV allowed.

Cause. The stages draw no current until the DAC reference has started,
about 250 ns into the run at ss_cold. Each drain then falls by 0.42 V, and
through the output coupling and the follower feed that step pulled average
down by 51 mV. Average recovered with a time constant near 45 ns, so at
start, 500 ns after the supply ramp, thr was still settling. A scratch
copy of the ss_cold run (``ngspice -b``, 2026-12-24) showed that a smaller
average capacitor (0.25 and 0.12 pF against 1 pF) left the same time
constant, because the coupling capacitors and the feeds set it.

Fix. Each follower gate is held at its own tank through 100 kohm of rhigh,
a stiff node that takes the stages' turn-on without moving average. In the
same scratch run thr lay within 0.05 mV of its AC value from 500 ns on.
The feed carries the tank's swing less the inverted stage output, about
3.8 times the swing, so it adds about 0.04 mS of loss to each tank. The
follower gate now settles with about 30 ns after a step, and the testbench's
quiet margin rose by about 2.6 mV at tt, because the release and the kick
still leave part of their step on the follower gates at the strobe. The
trip at tt rose from 12.1 to 14.1 mV, and the nominal of both rows is now
14 mV. A higher trip moves the decision point only a little, because below
the zero the kicked ring falls by a factor of about 1.7 for each tenth of a
code by the strobe (note "Where the search decides, and a strobe one clock
after the kick").

Corners, ``signoff sim signoff/qtank.toml detector --corner
tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j 3`` (commit f8ccb27,
2026-12-24):

.. list-table::
   :header-rows: 1

   * - Corner
     - margin_mv
     - trip_mv
   * - tt
     - 8.78
     - 14.30
   * - ss_cold
     - 7.45
     - 14.36
   * - ss_hot
     - 8.13
     - 17.34
   * - ff_cold
     - 8.77
     - 12.27
   * - ff_hot
     - 7.90
     - 15.71

Mismatch, ``signoff sim signoff/qtank.toml detector --corner tt --samples
30 -j 4`` (commit f8ccb27, 2026-12-24): every seed trips between 0.774 and
1.329 times 14 mV, and none with the tanks quiet.

The calibrated bench then found a valid code at all five corners (README,
Results).

Replica path
------------

A supply tone tripped the comparator of the design above with the tanks
quiet. The tanks follow vdd through their coils, while each stage's gate is
held at gain_bias, which does not, so about a quarter of a 10 MHz tone
passed the input coupling, was amplified 5.7 times and reached the follower
gates. The replica gates followed average, which follows vdd, and det less
thr moved by up to 11.7 mV each way over a period of the tone.

A third stage, identical to the other two, now takes its input from
average and drives the replica gates through 1.2 pF, the couplings of eight
followers for the eight replica gates, with 25 kohm from each tank holding
them at the tanks' mean level. A move of the supply then reaches the
followers and the replica alike. The stage draws another 0.33 mA at tt.

The detector testbench now also runs the quiet tanks under a 20 mVpp
10 MHz supply tone, strobed at four phases of the tone 90 degrees apart,
and prints the worst quiet margin (tone_margin_mv) and the number of
strobes that trip (tone_trips, row detector_tone_quiet, none allowed).
``signoff sim signoff/qtank.toml detector --corner tt,ss_cold --samples 0
-j 2`` (2026-12-24) gave:

.. list-table::
   :header-rows: 1

   * - Design
     - Corner
     - margin_mv
     - tone_margin_mv
     - tone_trips
     - trip_mv
   * - commit f8ccb27, replica at average
     - tt
     - 8.78
     - -3.16
     - 1
     - 14.14
   * - commit f8ccb27, replica at average
     - ss_cold
     - 7.45
     - -6.23
     - 1
     - 14.48
   * - commit a467bb2, replica path
     - tt
     - 7.26
     - 4.88
     - 0
     - 12.58
   * - commit a467bb2, replica path
     - ss_cold
     - 7.23
     - 4.56
     - 0
     - 13.64

The first two rows come from a copy of commit f8ccb27 with the new
testbench. With the replica path the trip at tt fell to 12.6 mV, and the
nominal of both rows is now 12.5 mV. ``signoff sim signoff/qtank.toml
detector --corner tt --samples 30 -j 8`` on that nominal (2026-12-24) gave
ratios from 0.597 to 1.415, and no seed tripped with the tanks quiet. In
``signoff run signoff/qtank.toml`` on commit a467bb2 the trip ran from
10.4 mV (ff_cold) to 15.9 mV (ss_hot) over the corners. The tone still moves det less thr by about 2.5 mV, because the
replica's coupling loads its stage a little more than a follower's does.
The logic's ripple reaches the tanks through the supply in the same way,
and the calibrated bench, which holds the package and the ripple, judges
that case.

The replica gates now carry the supply's ripple amplified, as the follower
gates do, and the replica rectifies it. In ``signoff run
signoff/qtank.toml`` on commit a467bb2 (2026-12-24) thr before start lay
0.38 to 0.51 mV below its AC operating point at ss_cold, over the nominal
run and three seeds, and 0.14 to 0.26 mV above it at tt, ff_cold and
ff_hot, where the circuit's operating point has no ripple. The calibrated
bench's check that its AC and transient netlists hold the same circuit
therefore compares the gain stages' bias node instead of thr (third review
of the design review, case T3). Across seeds that node moves by more than
thr does, and it carries no ripple.

Attempts
--------

These figures are from scratch AC decks of one stage loaded by a follower,
run with ``ngspice -b`` at the five corners (2026-12-24), and are not part
of the project.

* A plain common-source stage without cascode loaded each tank at tt with
  0.07 to 0.26 mS and 35 to 60 fF through the Miller capacitance, and gave
  at most 2.8 from tank to follower gate.
* A cascode gate referred to vdd (vdd less 0.2 V) left too little headroom
  at 1.08 V. The gain was 2.33 at ss_hot and 2.51 at ss_cold against 3.16
  at tt.
* A fixed current from ib gave gains from 2.25 (ff_hot) to 3.32 (ss_cold),
  a ratio of 1.48 over the corners, against 1.21 for the same stage fed
  from the DAC reference.
* The first threshold offset (0.3 kohm) left a quiet margin of 0.4 mV and
  a trip of 9.6 mV at tt. At 2.4 kohm the 30 seeds gave ratios from 0.558
  to 1.36 against 12 mV, too close to the lower bound, and the offset was
  raised to 2.9 kohm.

Open points
-----------

At ff_hot the reference's current is highest (447 uA in each amplifier)
and the load drops 0.88 V, so the cascode runs with 0.19 V across it
against a saturation voltage of 0.30 V. The gain there is about 10% lower
than at tt, which the trip of 13.5 mV shows, and the tank sees a little
more loss.

Run time
--------

One run of the detector testbench now takes about 38 CPU seconds against
23 s before, because of the stages and the DAC in the deck. The 30-seed
row costs about 1200 CPU seconds (31 runs, 1204 s of user time with
``-j 3``) and the five corners 186 s.
