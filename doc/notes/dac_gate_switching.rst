Switched mirror gates recover too slowly for the kick
=====================================================

The first cut turned each DAC bit on and off at its mirror gates: a
transmission gate tied a gate to the reference, and a pull-up took it to vdd.
The dac_recovery bench (``signoff sim signoff/qtank.toml dac_recovery --corner
ss_cold``, 2026-12-24, with that DAC on the constant-gm reference) gave the
transconductor current at the first kick 3.4 LSB below its settled value.
The bit 4 gate was still 16 mV above the reference 75 ns after the code was
loaded, and the current crept up for 150 ns.

Cause. Bit 4 has 384 um of 0.5 um gate on each side, about 1.5 pF. Its
2 um transmission gates sit near mid-rail at 1.08 V, where both halves have
about 0.5 V of drive, and every coulomb of that gate charge has to come back
through the reference diode.

Fix. Every mirror gate now stays on the reference, and each unit group has a
pmos switch in its drain (20 um per unit) that the bit and quench enable
drive. A release no longer moves any gate. The same bench then gave 0.12 LSB
at the first kick at ss_cold, and the rest of the error came from the
reference diode (see the note on the DAC reference diode).
