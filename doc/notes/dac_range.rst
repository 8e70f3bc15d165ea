DAC range over the corners
==========================

Each side of the gain DAC is a base of 1 unit and binary groups of 1 to 16
units of 24/0.5 pmos mirror, each group switched in its drain. The mirrors
share dacref, an eight-unit diode fed by the DAC reference. The reference is
a pmos constant-gm core (four to one, 1 kohm of rppd in the source of the
wide device) whose nmos mirror sinks 4.8 times its current from dacref. A
start-up branch injects current into the core while its nmos gate line sits
low and is held off once the loop runs.

The first cut had a fixed 100 uA reference from iref and a base of 6 units of
50 uA, and its threshold code lay beyond 31 at ss_hot and at 7.7 at ff_cold.
The next version (base of 2 units, sink of 5.2 times the core, 160/0.13
transconductor) met every corner but ss_hot. The present base and sink
follow the wider transconductor of the note on transconductor headroom at
ss_hot, which needs fewer units at every corner.

Threshold codes
---------------

The dac bench (``signoff sim signoff/qtank.toml dac --corner X``, each corner,
2026-12-24, both drawn cells extracted) gave these zero-damping codes at the
middle band 8. The unit current is the lsb_ua figure of the dac_recovery
bench of the same day, and the units at threshold count the base.

=========  ===========  ============  ==========  ==================
Corner     Common mode  Differential  Unit (uA)   Units at threshold
=========  ===========  ============  ==========  ==================
tt         15.1         21.2          57.5        16.1
ss_cold    17.8         25.2          37.8        18.8
ss_hot     25.5         beyond 31     50.7        26.5
ff_cold    9.4          13.6          66.0        10.4
ff_hot     13.4         18.5          82.7        14.4
=========  ===========  ============  ==========  ==================

Every corner lies between the margin plus 3 (8) and 28. The least room is
1.4 codes at ff_cold and 2.5 codes at ss_hot. The sink ratio was set to
balance the two ends. With 5.0 times the core the same sweep, run outside
signoff, gave 8.9 at ff_cold and 24.4 at ss_hot.

Calibrated state
----------------

The project's band choice, zero-damping sweep at the chosen band and AC run
at the operating code (the same functions that the calibrated bench calls,
run outside signoff on 2026-12-24 with the margin of 5) gave the following.
The threshold is the lower of the two modes' zeros at the chosen band. Gain
is given both from the pins and referred to the differential EMF of the
100 ohm source, and the bandwidth is that of the EMF-referred response.

=========  ====  =========  ====  ===========  ==========  ===============
Corner     Band  Threshold  Code  Pins (dB)    EMF (dB)    Bandwidth (MHz)
=========  ====  =========  ====  ===========  ==========  ===============
tt         7     15.4       11    13.0         12.2        255
ss_cold    11    16.9       12    14.0         13.2        239
ss_hot     12    23.9       19    13.7         12.9        228
ff_cold    3     10.1       6     12.4         11.7        288
ff_hot     4     14.4       10    12.0         11.3        285
=========  ====  =========  ====  ===========  ==========  ===============

The gain has fallen at every corner against the 160/0.13 transconductor
(15.8 dB at tt, 14.7 dB at ff_hot, EMF-referred). The wider gm device runs
nearer weak inversion, where gm follows the current almost linearly, and the
threshold now needs only 11 to 25 units at the chosen bands. The back-off
of 5 codes removes 31% of the current at ff_hot and 42% at ff_cold, and with
it nearly as much gm. The fast corners are at the specification's 12 dB from the pins, and the
calibrated bench with the logic in the loop has not been run on this DAC.

Calibration with the logic in the loop
--------------------------------------

The calibrated bench at tt (``signoff sim signoff/qtank.toml calibrated
--corner tt``, 2026-12-24) tried codes 16, 8, 12, 14 and 15, found 16 the
lowest oscillating and settled on code 11 at band 7 after 25 cycles, valid.
Gain from the pins was 13.0 dB, bandwidth 244 MHz, noise figure 5.0 dB and
supply power 6.79 mW. The nominal transient took 314 s of CPU. Of its three
mismatch samples, one was judged invalid and the lowest gain was 12.0 dB.
In that sample (the third) the zero lay at 14.59, the trial at 15 did not
grow to the detector's trip level within two clocks, and the lowest
oscillating trial, 16, lay 1.41 codes from the zero.
The other corners have not been run with the logic in the loop.

Span budget
-----------

The needed gm rises by about 30% from -20 to 85 C with the coil loss, and the
locked corners put the wcs rppd (about +10%) on ss and the bcs rppd on ff.
The constant-gm core gives gm per code as 1/R, so its unit current is 44%
lower at ss_cold than at ff_cold, while the kit's pmos needs more current
per unit of gm there. The reference therefore widens the process part of the
span. In units of the DAC, ss_hot needs 2.5 times as many as ff_cold at band
8, and 20 codes between 8 and 28 hold that span only with units of at least
0.8 of the present size. Smaller units, which would soften the back-off at
the fast corners, would need a narrower span (a reference that tracks the
needed gm over process) or a smaller margin.

Status
------

The row dac_threshold_code is met at every corner on the dac bench. The
calibrated rows have been rerun at tt alone since the transconductor was
widened, and one of its three mismatch samples fails the validity check.
