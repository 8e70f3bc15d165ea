DAC reference start-up and loop response
========================================

The DAC reference (qtank_dac_reference) is a self-biased constant-gm loop.
Its pmos pair (40/0.5 diode and 160/0.5 with 1 kohm of rppd in its source,
in its own n-well) sets the current, and an nmos mirror (4/1) closes the
loop. Its zero-current state is left through a start-up branch: a 0.3/20
pmos pulls a gate up while the nmos gate line sits low, and that gate turns
on an nmos that pulls current from the pmos diode into the nmos diode. Once
the loop runs, the line holds the branch off and the pull-up draws under
1 uA (0.85 uA at ff_cold).

Two decks show the loop at every corner. dac_recovery ramps supply and iref
from zero over 100 ns, as at power-up, and reads the time at which the loop
line first reaches 99% of its level at 480 ns. dac_reference_step steps the
supply down by 30 mV and back with 1 ns edges and reads the loop line after
the rising edge. The supply edge couples straight into the line, so its first
excursion is no overshoot. A ringing loop would also cross to the far side
of its final value, and ring_pct is the smaller of the two excursions as a
share of the line's change.

All figures are from ``signoff sim signoff/qtank.toml BENCH --corner X``
(2026-12-24).

=========  ============  =============  ========  ==========
Corner     Start (ns)    Change (mV)    Ring (%)  Settle (ns)
=========  ============  =============  ========  ==========
tt         161           1.96           0         15.1
ss_cold    219           2.15           0         16.3
ss_hot     205           3.07           0         14.0
ff_cold    135           1.50           0         13.6
ff_hot     110           1.97           0         14.3
=========  ============  =============  ========  ==========

The loop line moves back monotonically at every corner, within 2% of its
change in at most 16.3 ns, and the reference is up well before start may
rise at 600 ns.

Quench does not touch the reference: it opens the DAC's drain switches and
leaves every mirror gate on dacref. The dac_recovery bench reads the
transconductor current 25 ns after each release, just before the kick, on
trial codes 16, 15 and 28, against its value 150 ns after the release. The
first trial starts 700 ns after the supply does, as in the IP, and its
release is the first after power-up.

=========  ==================  ============  ==========  ==================
Corner     First release (LSB) Worst (LSB)   LSB (uA)    Quenched (uA)
=========  ==================  ============  ==========  ==================
tt         0.022               0.024         60.8        0.61
ss_cold    0.025               0.032         39.5        0.60
ss_hot     0.003               0.023         50.1        0.77
ff_cold    0.017               0.018         70.4        0.49
ff_hot     0.012               0.012         87.8        1.60
=========  ==================  ============  ==========  ==================

The row dac_recovery holds the worst of the three at a quarter LSB.

Each dac_recovery run took 19 to 23 s of CPU and each dac_reference_step run
3.7 to 4.3 s.
