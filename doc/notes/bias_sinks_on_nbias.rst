Bias sinks on nbias carry the kick into the transconductors
==========================================================

The first gate and cascode biases of the transconductors were pmos replicas
under an rppd from vdd, each fed by an nmos sink on nbias, the gate line of
the tail mirror. The dac_recovery bench (``signoff sim signoff/qtank.toml
dac_recovery --corner ff_hot``, 2026-12-24) gave the transconductor current
at the kick of trial code 28 2.3% below its settled value, 0.74 LSB.

Cause. The kick opens and closes the tail, whose 544 um gate hangs on nbias,
so nbias moved by about 2 mV with the tail state. Every sink moved with it,
and the replica drops turned that into 15 mV on gbias and 37 mV on casc. At
ff_hot the DAC sat at the edge of saturation, so the source node that
follows gbias set part of the current.

Fix. gbias and casc are now rppd dividers around their replicas, with no
current from nbias, and gbias takes only 40% of a rise in vdd, which leaves
the DAC 0.18 V of margin at ff_hot (see the note on transconductor
headroom). Each node has a 10 pF pmos gate capacitor to vdd.
