No code reaches zero damping at ss_hot
======================================

The dac bench at ss_hot (``signoff sim signoff/qtank.toml dac --corner
ss_hot``, 2026-12-24) finds no zero-damping code in either mode. The common
mode's net conductance falls from 10.3 to 2.24 (in the units of the bench's
fit) over codes 0 to 31, and by only 0.10 per code at the top against about
0.5 per code near the bottom. The project's band choice, run outside signoff,
picks band 13 there.

Cause. At 85 C the coil loss is 17% above tt and the gm per unit of current
of the kit's pmos is lowest, so the transconductor needs about 16 to 17 mS,
about 2 mA in a 160/0.13 device. At 1.08 V the stack cannot carry that in
saturation. At band 13 and code 28 the gm device runs at 1.6 mA with V_SD
5 mV above V_dsat and 13.3 mS, and the DAC mirror is 37 mV into triode,
so further codes add little gm. The first cut was beyond code 31 here too.

Status. Not fixed. A wider gm device would give the gm at a lower density
but moves the band below 2.4 GHz (see the note on wide transconductors), so
the fix needs tuning range from the varicap bank's fixed capacitor, or a
lower coil loss. The row dac_threshold_code and the calibrated rows miss at
ss_hot until then.
