A two-unit DAC diode recovers in 9 ns
=====================================

With drain switches in the DAC, the dac_recovery bench (``signoff sim
signoff/qtank.toml dac_recovery --corner ss_cold``, 2026-12-24) still gave
0.86 LSB at the kick of trial code 28, the transconductor current 2.8% high.
The DAC diode carried 98 uA 15 ns after the release against 91 uA settled.

Cause. At a release every enabled mirror drain falls from vdd to the source
node, and its drain-gate capacitance pulls dacref down by up to 45 mV. The
node holds about 9 pF (2 pF of MIM and the mirror gates), and a two-unit
diode at 91 uA brings it back with a time constant of about 9 ns, which left
the current 2.6% high at the kick. One LSB at code 28 is 3.3% of the current.

Fix. The diode is eight units at four times the current, which recovers
about four times faster. The same bench then gave at most 0.03 LSB at every
corner. The reference draws about 0.4 mA more at tt.
