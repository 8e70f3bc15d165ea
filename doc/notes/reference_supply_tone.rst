The constant-gm reference passes the supply tone
================================================

A transient of the dac_recovery netlist at ss_cold with the quench released,
code 18, band 8 and a 20 mVpp 10 MHz tone on the supply (run outside signoff,
2026-12-24) gave a transconductor current of 0.830 mA with 0.81% peak at
10 MHz. With an ideal current sink in place of the reference it gave 0.15%.
The transconductor gm moves by roughly 0.6 times as much as its current,
about 0.5%, against 0.3% in the budget of the architecture.

Cause. The output current of the constant-gm core moves by 0.26 to 0.51 per
volt of supply at 10 MHz over the corners (AC runs of the core alone). Its
pmos and nmos pairs see the supply on one side only. Doubling every channel
length left that figure within 10%, so it is not channel-length modulation
alone.

Attempts. A filter on the sink's gate, 200 kohm and 0.25 pF, brought the
current to 0.50%, but at ss_cold the sink then settled so late after power-up
that the first trial's current was 0.47 LSB off. The same resistor on the
sink's gate capacitance alone gave 0.73%. A copy of the core current to feed
the filter kept the loop clean, but the copy's drain voltage follows the
supply and moved the DAC scale by up to 7% between corners.

Status. Not fixed. The reference has no filter, and the supply_tone row has
not been run on this circuit.
