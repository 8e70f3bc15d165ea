Output offset from the input pair's gate length
===============================================

Each output sits at vdd through its primary (4.83 ohm at 27 C). The only DC
current in a primary is the drain current of its input device, about 1.8 mA,
because the transconductor's current returns through the secondary and the
detector and the varicaps draw only gate current. A difference between the
drain currents of M1 and M2 therefore appears at the outputs as a
differential offset of 4.83 ohm times that difference, and v(outp) - v(outn)
is negative when M1 carries more. The gain code does not move it (codes 0,
12 and 31 give the same value to 0.1 uV).

The calibrated bench prints the offset as offset_mv, the time average of
v(outp) - v(outn) over the 100 ns before the burst, in mV and signed. It is
printed with the figures measured after a valid calibration, because only
the idle check of a valid calibration shows that the tanks are quiet in that
window. No row judges it.

Ring-down residual at the mismatch seeds
----------------------------------------

The ringdown_mismatch row takes the peak of the differential output 150 to
350 ns after the burst, and at the mismatch seeds the offset makes up most of
it. The runs below are ``signoff sim signoff/qtank.toml calibrated --samples
3`` on commit 857214a, 2026-12-25.

==========  =====  ====  ====  ===========  ==========  =======
Corner      Seed   Band  Code  residual_mv  offset_mv   gain_db
==========  =====  ====  ====  ===========  ==========  =======
tt          none   9     13    0.043        -0.000      14.35
tt          1      9     13    0.171        -0.117      13.90
tt          2      10    13    0.548        -0.437      14.27
tt          3      9     12    0.144        -0.110      13.88
ss_hot      none   13    21    0.044        -0.000      14.16
ss_hot      1      13    22    0.239        -0.145      14.45
ss_hot      2      13    22    0.642        -0.482      14.51
ss_hot      3      13    21    0.184        -0.130      14.85
==========  =====  ====  ====  ===========  ==========  =======

Cause
-----

The operating point of the AC deck's analog top (band 10, code 12, done
high), run with ``ngspice -b`` against the corner headers that signoff writes
for each seed, gives the same offsets as the transient to about 1 uV. With the
mismatch of M1 and M2 alone turned off (mm_ok=0 on both instances) the offset
is 0.000 mV at seeds 1 to 3, so every other device's draw leaves it
unchanged.

Over seeds 1 to 30 at tt the offset has a standard deviation of 0.30 mV and
reaches 0.73 mV (seed 19). A fit of the drain current difference against the
differences of the two devices' draws leaves 1.6 uA unexplained:

====================  ==================  ==================  ============
Draw (M1 less M2)     Sensitivity         Standard deviation  Share of the
                                          of its current      variance
====================  ==================  ==================  ============
threshold (delvto)    -20.7 uA/mV         27.7 uA             20%
gate length           +18.2 uA/nm         55.1 uA             79%
mobility (factuo)     +2.2 uA per 0.001   2.5 uA              below 1%
====================  ==================  ==================  ============

The kit draws the length of each instance with a standard deviation of 2 nm,
whatever its width or finger count, while the threshold draw scales with the
gate area (0.86 mV for 160/0.13). At 0.13 um and 1.8 mA the input device
needs 1.08 mV less gate voltage for each nm of added length, so the length
draw alone is worth about 3.1 mV at the input against 1.2 mV for the
threshold. At seed 2 the threshold draw (-3.76 mV) gives 78 uA and the
length draw (+0.62 nm) 11 uA of the 90.5 uA.

The merged extraction holds each side of the pair as one instance of 40
fingers, which takes one length draw. In Magic's extraction each finger is
its own instance with its own draw. With that netlist in place of the merged
one, the same 30 seeds give a standard deviation of 0.15 mV and at most
0.32 mV.

Remedy
------

Nothing outside the input pair sets the offset. The coil's resistance is the
tank's loss, and a loop that nulls the offset at the gates would need a sense
amplifier with an input offset well under 0.1 mV at inputs that sit within
10 mV of vdd. The remedy is a longer input device, and the input pair is a
drawn cell that has not been changed.

The sensitivity to length falls as the device lengthens. The gain, noise
figure and code below come from the project's band choice and zero-damping
sweep run outside signoff at the nominal ff_hot models, with the pair's
length changed by hand in a copy of the merged extraction (junction areas
and wiring capacitances kept), 2026-12-25. The offset is the operating point
above over seeds 1 to 30 at tt.

======  ===========  ============  ============  ==========  =====  ========
Length  Gate per nm  Offset s.d.   Largest of    Gain at     NF     Code
(um)    of length    (30 seeds)    30 seeds      ff_hot      (dB)
======  ===========  ============  ============  ==========  =====  ========
0.13    -1.08 mV     0.30 mV       0.73 mV       13.11 dB    5.98   12
0.20    -0.45 mV     0.17 mV       0.48 mV       12.78 dB    6.55   12
0.25    -0.20 mV     0.11 mV       0.35 mV       12.49 dB    6.93   12
0.30    -0.07 mV     0.08 mV       0.27 mV       12.16 dB    7.34   12
======  ===========  ============  ============  ==========  =====  ========

The width stays 160 um, and the gate voltage per nm is that of one device at
1.8 mA at tt. Its gate capacitance grows from 47 fF at 0.13 um to 174 fF at
0.25 um. The gain falls by 0.62 dB at 0.25 um, while the calibrated gain at
ff_hot seed 1 cleared the 12 dB row by 0.72 dB in the CI run of commit
e4e6d33.

The input pair now has a split tail instead, and keeps its 0.13 um devices
(note: Split tail of the input pair). Each device's current is set by its
own 0.5 um tail source, and over the same 30 seeds the offset has a
standard deviation of 0.043 mV and reaches 0.099 mV.
