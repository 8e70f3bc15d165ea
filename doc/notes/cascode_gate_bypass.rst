A cascode gate on 1 pF costs four codes of gain
===============================================

The first vdd-following cascode gate was an rppd and replica divider with a
1 pF MIM capacitor from casc to vdd. The dac bench at ff_cold then put the
common-mode zero-damping code at 18.2. With the cascode gates tied to vss in a
copy of the same circuit, it gave 13.5 (``signoff sim signoff/qtank.toml dac
--corner ff_cold``, both on 2026-12-24).

Cause. Both cascodes share casc, and each couples about 100 fF of drain-gate
capacitance from the secondary into it. Against 1 pF the gate then carries
about a sixth of the secondary swing in phase with it, which opposes the
transconductor's current.

Fix. casc is held by a 10 pF pmos gate capacitor (1000/1 in 100 fingers, so
that its channel resistance stays near 3 ohm at 2.4 GHz) to vdd. The same
bench then gave 15.2 at ff_cold with the DAC scale of that run, about half a
code above the gates at vss.
