Transconductor headroom at 1.08 V
=================================

Each transconductor is a stack of three pmos devices from vdd to the
secondary, which returns to vss: a DAC mirror and its drain switch, the gm
device (XMP, XMN) and its cascode (XCP, XCN). At the lowest supply the stack
reads vdd = V_DAC + V_SD(gm) + V_SG(cascode) + V(casc). The first cut put the
cascode gate at vss and its bulk at vdd, and at ss_cold, 1.08 V, band 13 and
code 13 the gm device had V_SD = 0.180 V against a saturation voltage of
0.157 V, 23 mV of margin.

Design
------

The stack was rebuilt at ss_cold as follows.

* Each cascode sits in its own n-well tied to its source. Without body
  effect its V_SG is about 50 mV lower, and that margin goes to the gm
  device.
* The cascode gate (casc) comes from an rppd divider around an 80/0.13
  cascode replica whose n-well is tied to its source (26 kohm from vdd,
  2 kohm to vss, about 20 uA). It rests at 44 mV at ss_cold and 1.08 V and
  rises with vdd to 77 mV at ff_hot. A 10 pF pmos gate capacitor to vdd holds
  it against the cascodes' drain-gate coupling and makes it follow vdd at the
  10 MHz supply tone.
* The gm-device gate bias (gbias) is an rppd divider around a 1/8 replica of
  the gm device (7.8 kohm from vdd, 5.2 kohm to vss, about 50 uA at tt). It
  rises by only about 40% of any rise in vdd, so the extra supply at the fast
  corners goes to the DAC as headroom.
* The DAC mirrors are 24/0.5 per unit, and each drain switch is 20 um of
  pmos per unit, about 10 mV at ss_cold.

Wider gm devices and cascodes were first tried for a lower current density
and failed on tuning range (see the note on wide transconductors). Both are
now 320/0.13 with a smaller fixed tank capacitor, and casc rests near 15 mV
(see the note on transconductor headroom at ss_hot). The table below is the
160/0.13 stack.

Results
-------

The saturation margin is read from the PSP operating point of the gm device.
In ngspice the vectors are ``@n.xdut.xgm.xmp.nsg13_lv_pmos[vds]`` (V_SD, taken
positive for a pmos), ``@n.xdut.xgm.xmp.nsg13_lv_pmos[vdss]`` (V_dsat) and
``@n.xdut.xgm.xmp.nsg13_lv_pmos[vsat]``, which the model itself computes as
vds less vdss. The path above holds where qtank_analog is instantiated as
xdut. With the whole IP as xdut it becomes
``@n.xdut.xana.xgm.xmp.nsg13_lv_pmos[vsat]``, and XMN gives the other side.

The table gives operating points of qtank_analog at the band and code that
calibration reaches at each corner (done high, no input), run outside signoff
on the same corner models on 2026-12-24. The first row is the first cut.
Band and code come from the band choice and zero-damping sweep of the project
at that corner.

=====================  ====  ====  =======  =========  ==========  =======  ==========
Corner                 Band  Code  I (mA)   V_SD (V)   V_dsat (V)  Margin   DAC margin
=====================  ====  ====  =======  =========  ==========  =======  ==========
ss_cold, first cut     13    13    0.84     0.180      0.157       23 mV    28 mV
ss_cold                14    18    0.83     0.214      0.155       58 mV    51 mV
tt                     9     15    1.07     0.278      0.185       93 mV    121 mV
ff_cold                5     6     0.58     0.329      0.149       179 mV   275 mV
ff_hot                 4     14    1.45     0.345      0.222       124 mV   183 mV
ss_hot, no valid code  13    28    1.60     0.231      0.226       5 mV     -37 mV
=====================  ====  ====  =======  =========  ==========  =======  ==========

Every corner that calibrates keeps at least 50 mV. At ss_hot no code reaches
zero damping (see the note on ss_hot), and at code 28 both the gm device and
the DAC are out of headroom.

The supply current of the analog top in the tt operating point above is
6.26 mA, 7.5 mW at the pin.
