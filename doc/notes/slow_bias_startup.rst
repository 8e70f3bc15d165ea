Transconductor biases settled 400 ns after power-up
===================================================

The dac_recovery bench (``signoff sim signoff/qtank.toml dac_recovery --corner
tt``, 2026-12-24) ramps supply and iref from zero over 100 ns and releases the
first trial at 550 ns. With the first-cut gate feed it gave the current at
the first kick 2.0 LSB away from its settled value, and gbias and casc were
still moving 900 ns after the ramp.

Cause. gbias reached the two gm gates through 40 kohm each, and each gate
sits on a 2 pF coupling capacitor, so gbias and the gates formed a pole near
200 ns. casc had 20 kohm of rhigh and 18 kohm of rppd in series with its
filter capacitor, near 400 ns.

Fix. The gate feed is 5 kohm, which also lets a gate recover from its
cgs kick at each release within about 10 ns. It adds about 0.2 mS of tank
loss, and the dac bench's threshold code at tt rose from 18.9 to 19.9 over
these bias changes. gbias and casc are driven by rppd dividers of a
few kohm (see the note on bias sinks on nbias). The same bench then gave
0.02 LSB at the first kick at tt.
