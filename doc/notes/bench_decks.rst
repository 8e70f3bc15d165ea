Bench decks and one circuit for each mismatch sample
=====================================================

Every simulation of the calibrating benches runs one of two plain ngspice
decks under bench/. The calibrated deck is the whole IP with its logic in
the loop through d_cosim, from power-up through calibration, idle, a burst
and ring-down. The AC deck is the analog top alone, with the logic pins
driven by the bench, and it holds the damping sweeps, the band sweep, the
final gain run, .noise and the operating points. The Python driver copies a
deck into the run folder, sets the values of its ``.param`` lines and links
the corner header (``header.spice``), the cells (``cells.spice``), the
``circuit`` folder and the built logic there. It writes no other deck text,
so either deck runs by hand in a folder that holds those links.

The calibrated deck's parameters and the values that the calibrated bench
gives them:

============================  ============  ==================================================
Parameter                     Calibrated    Meaning
============================  ============  ==================================================
ramp                          100 ns        supply, iref and band pins rise from zero
start_wait                    500 ns        start rises this long after the ramp
band                          chosen        band code on the pins
carrier_emf                   28.28 mV      peak differential EMF of the carrier, -30 dBm
carrier_on, _off              0, done_by    the carrier stands from power-up to done
burst_emf                     5 mV          10 mVpp differential EMF after the idle window
tone_vpp                      0             supply tone (supply_tone: 20 mVpp at 10 MHz)
pair_*                        0             two tones at two levels (two_tone)
max_step                      50 ps         see the note on transient step control
tolerance                     2e-3          reltol of this transient
current_tolerance             1e-10         abstol of this transient
voltage_tolerance             1e-5          vntol of this transient
spectral_from                 0 (never)     spectral tolerances and the step pacer from here on
spectral_tolerance            1e-4          reltol from spectral_from on
spectral_current_tolerance    1e-12         abstol from spectral_from on
spectral_voltage_tolerance    1e-6          vntol from spectral_from on
============================  ============  ==================================================

Every calibration starts from the hardest start that the ports allow. The
supply and iref ramp from zero over 100 ns, start rises 500 ns after they
arrive, and a -30 dBm carrier (available power from the 100 ohm source) at
2.4 GHz stands at the input from time zero until done_by. The benches that
ran the carrier and the ramp apart (cal_with_carrier, supply_ramp) and their
rows are gone, and the planted fault input_short_dropped fails cal_valid_typ.

The supply_tone, band_edges and two_tone benches run the same deck with
other values, so every calibration in the project starts from the same power-up
with the carrier at the input. The supply_tone and two_tone benches set
spectral_from 20 ns ahead of their spectral windows, as described in the note
on step control of the supply-tone bench.

Mismatch draws follow the expansion order
-----------------------------------------

The kit draws the mismatch of each sg13_lv device with agauss when ngspice
expands the netlist, in expansion order, from the seed in the corner header.
The top-level qtank placed its eight pin buffers before qtank_analog, and the
AC deck places qtank_analog alone, so in a mismatch sample the analog devices
of the transient took other draws than the same devices in the AC runs, and
the code came from one random circuit while the AC figures and the validity
zero came from another. qtank now places qtank_analog first, so both decks
give the analog devices the same draws.

The calibrated bench fails the run when the operating point before start
(code 0, quenched) differs between the two netlists by more than 0.5 mV at
the detector threshold (thr), the DAC reference (dacref) or the input bias
(nbias). The transient's value is the mean over the 100 ns before start.

=================================  ========  ========  ========
Difference, transient - AC         thr       dacref    nbias
=================================  ========  ========  ========
tt, nominal                        +0.11 mV  -0.14 mV  +0.02 mV
tt sample 1, analog top first      +0.11 mV  -0.14 mV  +0.02 mV
tt sample 1, pin buffers first     +0.11 mV  +0.53 mV  +1.08 mV
ss_cold, nominal                   +0.24 mV  -0.21 mV  +0.07 mV
=================================  ========  ========  ========

The nominal rows are from ``signoff sim signoff/qtank.toml calibrated``
at tt (band 10) and at ss_cold (band 15). The sample rows come from the
same bench at tt with the sample 1 header (seed 1, band 9), and from the
calibrated deck stopped at start with the former top level, run by hand
with ``ngspice -b`` against the AC deck's operating point at band 9. All
ran on 2026-12-24. With the analog top first, the sample shows the same
offsets as the nominal run.

The threshold alone would not have caught the old order, because the
detector's replica moves little with a draw. The input gates are not
compared: 500 ns after the ramp they still sit about 2 mV below their
final bias (872.6 mV against 874.9 mV at tt).
