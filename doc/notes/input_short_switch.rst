A gate-side switch does not short the input during calibration
===============================================================

The calibration judges each trial with the input pair's tail closed, so the
pair amplifies whatever reaches its gates. To keep a carrier at the pins out
of the trials, the first fix put an nmos switch (100 um, gate at vdd until
done) across the two input gates.

The run ``signoff sim signoff/qtank.toml cal_with_carrier --corner tt``
(2026-12-24, -30 dBm carrier at 2.4 GHz from time zero to the end of
calibration) gave trials 16:1, 8:1, 4:1, 2:0, 3:0, code 0, 7.5 dB and
414 MHz, not valid. The same run without the switch (the planted fault,
applied to a copy) gave trials 16:1, 8:1, 4:1, 2:0, 3:1 and the same code.
In the first run the differential swing at the outputs was 47 mV during
the quenches (switch on) and 63 mV after done (switch off): 2.6 dB apart,
though the two states differ in more than the switch, and far from the 22 dB
planned.

Cause. The gates sit at about 0.78 V (tail near 0.3 V plus the pair's vgs).
An nmos with its gate at vdd then has 0.42 V of vgs against a threshold
raised by 0.78 V of source-to-bulk bias. A dc operating point of the switch
alone at tt gave 3.3 kohm at 0.78 V (384 ohm at 0.70 V, 29 kohm at 0.85 V);
a pmos of the same size gave 53 ohm, and the same nmos with both ends at
0 V gave 6.2 ohm.

Fix. The switch moved to the pins, which now sit at vss dc through 20 kohm
each (an AC-coupled source leaves them there). There the nmos has the full
vdd of vgs and 6.2 ohm, about 25 dB below the 100 ohm source, and off it
adds only its junctions to a 50 ohm node. The gates keep their own common
bias, so the kick is still a common-mode step. The README states that the
pins are to be driven from 0 V dc or through coupling capacitors.

The same run with the switch on the pins (2026-12-24) gave trials 16:0,
24:1, 20:1, 18:0, 19:1, code 14, 17.4 dB and 131 MHz, valid: the same code as
without a carrier. The planted fault input_short_dropped removes the switch
in a copy, and the row cal_carrier_valid must then fail; without the switch
the run gave code 0, 7.7 dB and 414 MHz.
