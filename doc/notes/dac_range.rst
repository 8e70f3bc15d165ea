DAC range over the corners
==========================

Each side of the gain DAC is a base of 2 units and binary groups of 1 to 16
units of 24/0.5 pmos mirror, each group switched in its drain. The mirrors
share dacref, an eight-unit diode fed by the DAC reference. The reference is
a pmos constant-gm core (four to one, 1 kohm of rppd in the source of the
wide device) whose nmos mirror sinks 5.2 times its current from dacref, about
61 uA per unit at tt. A start-up branch injects current into the core while
its nmos gate line sits low and is held off once the loop runs.

The first cut had a fixed 100 uA reference from iref and a base of 6 units of
50 uA, and its threshold code lay beyond 31 at ss_hot and at 7.7 at ff_cold.

Threshold codes
---------------

The dac bench (``signoff sim signoff/qtank.toml dac --corner X``, each corner,
2026-12-24) gave these zero-damping codes at the middle band 8. The unit
current is the lsb_ua figure of the dac_recovery bench of the same day.

=========  ===========  ============  ==========  =================
Corner     Common mode  Differential  Unit (uA)   Units at threshold
=========  ===========  ============  ==========  =================
tt         19.9         26.5          60.8        21.9
ss_cold    25.2         beyond 31     39.5        27.2
ss_hot     beyond 31    beyond 31     50.1        beyond 33
ff_cold    10.2         13.9          70.4        12.2
ff_hot     16.8         21.7          87.8        18.8
=========  ===========  ============  ==========  =================

At every corner but ss_hot the common-mode code lies between the margin plus
3 (8) and 28, with at least 2.2 codes to spare. At ss_hot no code reaches
zero damping (see the note on ss_hot).

Calibrated state
----------------

The project's band choice, zero-damping sweep at the chosen band and AC run
at the operating code (the same functions that the calibrated bench calls,
run outside signoff on 2026-12-24 with the margin of 5) gave the following.
Gain and bandwidth are referred to the differential EMF of the 100 ohm
source.

=========  ====  ===================  ====  ==========  ===============
Corner     Band  Threshold at band    Code  Gain (dB)   Bandwidth (MHz)
=========  ====  ===================  ====  ==========  ===============
tt         9     19.4                 15    15.8        153
ss_cold    14    22.0                 18    17.6        128
ff_cold    5     10.9                 6     13.3        219
ff_hot     4     18.6                 14    14.7        170
=========  ====  ===================  ====  ==========  ===============

Both ends of the span stay inside 60 to 300 MHz and above 12 dB. The low end
(ff_cold) has the least gain, because the back-off of 5 codes removes 38% of
the current there, against 20% at ss_cold.

Calibration with the logic in the loop
--------------------------------------

The calibrated bench as it stands (``signoff sim signoff/qtank.toml
calibrated --corner X``, 2026-12-24) judges validity against the zero of the
middle band, not of the chosen band. It gave the following. Gain is from the
pins in this bench.

=========  ========================  ====  =====  ==========  =========  ======
Corner     Trials                    Code  Valid  Gain (dB)   BW (MHz)   mW
=========  ========================  ====  =====  ==========  =========  ======
tt         16:0 24:1 20:1 18:0 19:0  15    1      16.8        142        7.49
ss_cold    16:0 24:1 20:0 22:0 23:1  18    0      18.8        117        5.63
ff_cold    16:1 8:0 12:1 10:0 11:0   7     0      15.3        179        7.45
=========  ========================  ====  =====  ==========  =========  ======

At ss_cold the lowest oscillating trial, 23, lies 2.2 codes from the middle
band's zero (25.2) but within one code of the zero at the chosen band 14
(22.0). At ff_cold the trial at 11 lay 0.1 code past the zero of band 5
(10.9) and did not grow to the detector's trip level within two clocks, so
the lowest oscillating trial, 12, lies 1.1 codes from it. The transient at tt
took 412 s of CPU, and the whole bench with its three mismatch samples about
1960 s.

Span budget
-----------

The needed gm rises by about 30% from -20 to 85 C with the coil loss, and the
locked corners put the wcs rppd (about +10%) on ss and the bcs rppd on ff.
The constant-gm core gives gm per code as 1/R, so in units of the DAC the
need at ss_hot against ff_cold is at least 1.3 times 1.1/0.9, about 1.6 in
gm. A band step moves the common-mode zero by about half a code, and the
chosen bands move ss_cold down by 3 codes and ff_cold up by 0.7. Extraction
adds about 0.16 code per 10 fF on a cascode drain, which the 2.8 codes left
below 28 at ss_cold allow for about 170 fF.

The measured span is wider than that budget. Per unit of current the kit's
pmos needs about 25% more current at ss_cold (1.07 mA, 1.08 V, wcs
capacitors) than at ff_cold (0.86 mA), while the constant-gm core gives 44%
less current per unit there (39.5 against 70.4 uA). The reference therefore
widens the process part of the span, and the four corners that calibrate
need 2.2 times as many units at ss_cold as at ff_cold. A fixed current would
have needed 1.9 times over the same corners. With a base of 2 units that
span just fits between 8 and 28.

Status
------

The row dac_threshold_code is met at tt, ss_cold, ff_cold and ff_hot and
missed at ss_hot, where the transconductor runs out of headroom before it
reaches the gm needed. Mismatch seeds have not been run on this DAC.
