Transconductor headroom at ss_hot
=================================

Each transconductor is a stack from vdd to the secondary: a DAC mirror and
its drain switch, the gm device and its cascode. The cascode source sits at
V(casc) + V_SG(cascode), and the DAC and the gm device share what is left of
the supply above it. The stack now uses a 320/0.13 gm device, a 320/0.13
cascode and a cascode gate that rests near 15 mV at 1.08 V.

Cause of the first failure
--------------------------

With 160/0.13 devices and casc at 50 mV, the dac bench at ss_hot
(``signoff sim signoff/qtank.toml dac --corner ss_hot``, 2026-12-24) found
no zero-damping code in either mode. At 85 C the coil loss is 17% above tt
and the pmos gm per unit of current is lowest, so about 16 to 17 mS was
needed. At band 13 and code 28 the gm device carried 1.6 mA with V_SD 5 mV
above V_dsat and gave 13.3 mS, and the DAC mirror was 37 mV into triode.

The operating point showed where the supply went. The cascode source sat at
0.66 V (V_SG 0.61 V), and the cascode itself had 0.65 V of V_SD against a
V_dsat of 0.21 V. Only 0.41 V was left for the DAC and the gm device
together.

Attempts
--------

Every attempt below was run at ss_hot with the project's zero-damping sweep
and band choice (the functions that the dac and band benches call), outside
signoff on the corner's models on 2026-12-24. The wider devices were
simulated on a copy of the merged extraction whose device sizes and wiring
capacitances were scaled by hand. The fixed capacitor is the side of the
square cap_cmim in the varicap bank. The margin is V_SD - V_dsat of the gm
device at the code that calibration would reach.

====  =========  ========  =======  ===========  ====  ============  =======  ======
Try   gm (um)    Cascode   Fixed    Zero at      Band  Zero at band  Margin   Result
                 (um)      (um)     band 8                                    
====  =========  ========  =======  ===========  ====  ============  =======  ======
1     160        160       34.4     beyond 31    13    beyond 31     5 mV     fails
2     320        160       34.4     beyond 31    15    beyond 31     -20 mV   fails
3     320        160       31.0     beyond 31    12    30.3          -16 mV   fails
4     160        320       32.8     beyond 31    12    28.1          70 mV    fails
5     320        320       30.5     23.3         12    21.6          55 mV    works
6     320        320       30.5     22.5         12    21.0          89 mV    works
====  =========  ========  =======  ===========  ====  ============  =======  ======

Try 1 is the first cut. Try 6 also lowers casc from 50 to 15 mV. The DAC in
tries 1 to 6 is the earlier one (base of 2 units, sink of 5.2 times the
core).

* Try 2. A wider gm device alone raises gm per unit of current (17.6 mS at
  1.67 mA) but leaves its source at the same height above the cascode, so it
  runs in triode. Its gate also pulls band 15 down to 2298 MHz, where the
  coil's Q is lower and more gm is needed.
* Try 3. With the tank recentred (band 12 near 2.4 GHz) the zero moves to
  30.3 at band 12 and stays beyond 31 at band 8. The gm device is still in
  triode.
* Try 4. A wider cascode alone gives the gm device its headroom, but the
  160 um device needs 1.36 mA for 12.7 mS and the zero at band 12 lies just
  past 28.
* Try 5. Both devices wide. The cascode V_SG falls to 0.52 V, the gm device
  carries 1.08 mA at the calibrated code, and the DAC keeps 0.26 V.

Fix
---

The design is try 6, with the DAC of the note on DAC range (base of 1 unit,
sink of 4.8 times the core). The band choice picks band 12 at ss_hot. The
table gives the operating point at the band and code that calibration
reaches at each corner (done high, no input), from the same functions run
outside signoff on 2026-12-24 with the drawn transconductor extracted.

=========  ====  ====  ======  ========  ==========  =======  ==========
Corner     Band  Code  I (mA)  V_SD (V)  V_dsat (V)  Margin   DAC margin
=========  ====  ====  ======  ========  ==========  =======  ==========
tt         7     11    0.71    0.318     0.149       169 mV   not read
ss_cold    11    12    0.51    0.241     0.122       119 mV   119 mV
ss_hot     12    19    1.05    0.263     0.174       88 mV    59 mV
ff_cold    3     6     0.47    0.375     0.131       245 mV   327 mV
ff_hot     4     10    0.93    0.398     0.179       219 mV   277 mV
=========  ====  ====  ======  ========  ==========  =======  ==========

The DAC margin is V_SD - V_dsat of the base mirror, which is on at every
code. The extracted devices are X1 (gm, p side) and X0 (cascode, p side) in
the merged extraction, so the vectors read ``@n.xdut.xgm.x1.nsg13_lv_pmos[vds]``
and ``[vdss]``.

Status
------

The dac bench gives a common-mode zero at code 25.5 at ss_hot, inside 8 to
28 (see the note on DAC range). The gm device keeps at least 88 mV of margin
at every corner. The cost is a gate twice as wide and a smaller fixed capacitor
in the varicap bank (see the note on tank tuning range), and the wider gm
device turns the back-off of 5 codes into a larger loss of gm at the fast
corners (see the note on DAC range).
