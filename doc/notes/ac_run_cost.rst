Cost of the AC runs
===================

Every AC run of the command benches comes from the AC deck: the damping
probes, the band sweeps, the tank's Re(Zin) and input-short runs, the gain
before calibration, the final AC with .noise and the operating points, and
the temperature runs of the drift record. The deck sets the band, code,
done and quench pins and the gain and probe sources of each run with
``alter`` on the sources. The levels are the ones that the parameter
expressions gave before, the corner's vdd times each bit, with vdd passed to
the control block as ``supply_v``. The circuit is parsed and expanded once
for each deck run and never reset, and a temperature run sets ``option
temp`` once for each temperature. Every operating point goes straight to
gmin stepping (``.option noopiter``). The driver, the sweep plans and the
files that the deck writes are unchanged.

Where the time went
-------------------

Before, each run set its values with ``alterparam`` and a ``reset``, and
each reset parsed and expanded the whole netlist again. Every one of the
739 analyses in the bench runs before the change (the table at the end)
fell back to dynamic gmin stepping after the direct Newton iteration had
failed. At tt the failed attempt costs 100 iterations, and an operating
point took 210 Newton iterations at code 0 and 310 to 340 at the other
codes. With ``noopiter`` it takes 110 and 210 to 240, at about 0.9 ms
each.

=========================================  ============  ============
CPU s at tt                                Before        After
=========================================  ============  ============
deck start, no AC run                      0.63          0.75
damping probes at 8 codes, 16 AC runs      11.67, 11.94  5.37, 4.97
one AC run                                 0.70          0.28
=========================================  ============  ============

These come from the damping deck of the dac bench at band 8 (codes 0 to 28
by 4) run by hand with ``ngspice -b`` on 2026-12-25, twice in each form.
After the change ngspice's own report of the 16 runs gives 208 iterations
and 0.19 s for each operating point and 0.10 s for each 501-point sweep.

Why the direct Newton iteration fails
-------------------------------------

It is not a bias loop. The tests below were run by hand at tt on the deck's
netlist at band 8, with ``.nodeset`` lines taken from the solution and the
pins set to ten states that cover bands 0 to 15, codes 0 to 31, and done
and quench either way.

- Nodesets of all 212 circuit nodes at the solution, at code 0 with done
  low: the direct iteration converges in 5 iterations.
- Nodesets of the 99 nodes whose operating point moves less than 20 mV over
  the ten states, which hold every bias node (nbias, gbias, casc, dacref,
  the detector's biases, thr and the tank nodes): no effect at any state.
- The outputs of the 14 pin buffers alone, at their levels at code 0 with
  done low: 56 iterations.
- Every node at the levels of code 0 with done low: converged at nine of
  the ten states, in 10 to 98 iterations, and failed at code 15 with done
  high.

A set reduced by leaving out nodes a group at a time until the iteration
failed still held, at code 15 with done high, the outputs of the code and
quench buffers, the mirror drains of the DAC, srcp, srcn, the comparator's
output, det and vdd, and most of these follow the pins. A nodeset is fixed
when the netlist is parsed and only a reset changes it, so no nodeset can
follow the pins from one run to the next without the reset that this change
removes. Dynamic gmin stepping sets every node and every stored state to
zero before it starts, so as a rule it takes the same path without the
failed attempt. At the ten states every node voltage of the operating point
agreed with the path through the direct attempt to 1e-14 V. The
reset_point_v, supply_current_a and gm lines of the final runs and the note
lines that compare the reset point with the transient before start were the
same to their last digit in every run below.

The comparator latch at the operating point
-------------------------------------------

With strobe low, as in every AC run, the comparator's set-reset latch holds
either state, and the operating point takes whichever one the solver's path
reaches. Over the ten pin states above, q rests low at code 0 and high at
every other code, and a change of gminfactor alone (30, 100 or 1000) turned
it over at some states and once left it at 0.646 V, its metastable point.
The latch has no DC path to the tanks, so its state changes no AC result
except through the supply. In two of the 429 AC runs of the drift record
(band 9, code 16, -3 C, both probes) the path without the direct attempt
left the latch at its metastable point, q and q_bar at 0.644 V, where the
deck of commit 49a5375 had q low. The latch then drew enough current to
lower vdd by about 20 uV, and the probe responses moved by up to 4.4e-4 of
their value. No figure or note line of the run changed. A deck that kept the
direct attempt but dropped the reset gave the gain run at -13 C 1.4e-3 away
from the deck of commit 49a5375, so there the result depended on the runs
before it, and that form was not used. A defined state at DC would need the
comparator to reset its latch from a pin such as quench, which is a circuit
change and not part of this one.

Temperature runs and mismatch samples
-------------------------------------

The drift record sets ``option temp`` for each temperature without a reset.
The only parameter expressions of the kit that read the temperature when the
netlist is parsed are in the HBT models, which the circuit does not use, so
the runs need nothing else. Of the 429 files of the drift run at tt, 427
agreed with those of the deck of commit 49a5375 to 1e-6 of their value, and
the other two are the latch case above.

A reset drew the same mismatch again from the seed in the header, so a
mismatch sample sees the same circuit with or without it. The AC decks of
tt sample 1 from the clean-clone CI run of commit 4ac654f, whose bench and
circuit are those of commit 49a5375, gave the same 36 files to 1e-6 and the
same reset_point_v with the new deck.

Runs
----

Every run is ``signoff sim signoff/qtank.toml BENCH --corner X --samples
0 -j 1`` (``bench/records.toml`` for drift) on 2026-12-25, before with the
AC deck of commit 49a5375 and after with that of commit f1b9e58 (the rest
of the tree is the same in both), the two in turn, one run at a time on a
machine shared with other work. Each pair printed the same figures and the
same note lines, apart from CPU times.

===========  =======  ==========  ==========  ==========  ==========
Bench        Corner   ac_cpu_s    ac_cpu_s    cpu_s       cpu_s
                      before      after       before      after
===========  =======  ==========  ==========  ==========  ==========
dac          tt       25.64       12.19       26.34       12.96
dac          ss_cold  38.59       19.42       39.32       20.31
dac          ss_hot   44.51       19.24       45.30       20.00
dac          ff_cold  28.14       11.71       28.94       12.45
dac          ff_hot   26.51       11.04       27.23       11.70
tank         tt       6.93        2.92        7.49        3.50
band         tt       31.14       13.56       31.81       14.26
calibrated   tt       29.08       14.67       211.89      199.85
drift        tt       396.57      187.56      398.21      189.30
===========  =======  ==========  ==========  ==========  ==========

The calibrated run's transient took 181.38 s before and 183.76 s after,
with the same trials, code, power, offset and ring-down. Its figures and
those of the dac bench, the same before and after:

=======  ====  ==============  ======================  ==============  =====================
Corner   Band  threshold_code  differential_zero_code  operating_code  sigma_per_code_per_us
=======  ====  ==============  ======================  ==============  =====================
tt       9     15.2951         not in the window       13              4.00623e-10
ss_cold  13    16.9733         not in the window       14              3.10594e-10
ss_hot   13    24.1174         23.4308                 21              2.68539e-10
ff_cold  5     10.0702         not in the window       8               5.50597e-10
ff_hot   5     14.7066         not in the window       12              4.84293e-10
=======  ====  ==============  ======================  ==============  =====================

==================  ================
Calibrated at tt    Before and after
==================  ================
common_zero_code    15.2951
gain_reset_db       5.73373
gain_db             14.5196
peak_gain_db        14.5409
bw_mhz              200.517
nf_db               5.16161
gm_headroom_mv      164.587
==================  ================

The tank bench gave re_zin_fall_ohm 7.56101 and input_short_db 23.897, the
band bench step_mhz 17.7821 (2262.04 to 2494.3 MHz), and the drift run
drift_down_k 45.1337, drift_up_beyond_k 95 and gain_min_db 11.4598, each the
same before and after. The supply_tone, band_edges, two_tone and model
benches and the mismatch samples were not run with the new deck.

The AC runs of the spec check in the clean-clone CI run of commit 4ac654f
took 2,003 s of CPU (ac_cpu_s summed over its 47 runs), and 2,341 s with
the planted faults. After/before ratios of 0.42 to 0.50 in the runs above
put them near 1,000 s, an estimate that no whole CI run has checked.

Other operating-point paths
---------------------------

Two other paths to the operating point were tried on the damping deck of
the dac bench at tt (band 8, codes 0 to 28 by 4, 16 AC runs, ``ngspice -b``
on commit 0a559e4, 2026-12-25), each against the deck as it is. Source
stepping in place of gmin stepping (``gminsteps=0``) took 3.3 s against
4.7 s, and dynamic gmin stepping with a factor of 3 took 4.8 s. Both gave
other operating points at some codes: the written responses differed from
the deck's by up to 90% and 0.56%. With the comparator's latch free to rest
either way (signoff/pending, comparator_latch_dc_state), the path decides
the solution, so the deck keeps its path.
