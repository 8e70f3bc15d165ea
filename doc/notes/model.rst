The Verilog-A model of the stage
================================

model/qtank.va gives the differential gain from the source EMF to outp -
outn against frequency, gain code, band code and supply, in the differential
mode and in small signal. OpenVAF compiles it into build/model/qtank.osdi
(``make model``), and ngspice loads it with ``pre_osdi``. It is
continuous-time only: OpenVAF computes cross, timer, transition, idtmod and
absdelay wrongly, so the calibration loop is not in it.

Equations
---------

With v the supply less its nominal value and n the gain code::

    gain      = -pin(w) * k_gate (1 + k_gate_vdd v) * gm_in (1 + gm_in_vdd v) / Y(w)
    pin(w)    = 1 / (1 + 50 ohm * (g_pin + j w c_pin))        source half into a pin
    n_eff     = (n + 1)(1 + code_vdd v) - 1                   the supply scales the DAC unit
    C         = c_band0 + c_band0_vdd v - (c_step + c_step_vdd v) band
                + c_extra + c_extra_slope (n_eff - 16) + c_extra_curve (n_eff - 16)^2
    G         = g_ref - g_slope (n_eff - 16) + g_curve (n_eff - 16)^2
    Y(w)      = j w C + G + 1 / (r_coil (1 + 3e-3 (T - 27)) + j w 1.6 nH)

G is the shunt conductance of each tank with the coil's own loss taken out,
and the series r_coil gives that loss back at the resonance of every band.

Where each parameter comes from
-------------------------------

The bench ``model`` (signoff/qtank.toml) first calibrates as the calibrated
bench does, to find the band and code, then makes these block runs at the
same corner and at 1.08, 1.2 and 1.32 V:

=========================  ===========================================  ==========================
Parameters                 Block run (deck)                             Fit
=========================  ===========================================  ==========================
g_pin, c_pin, k_gate(v)    source halves, pins, input bias with the     pin and gate transfer
                           short open, the pair as load (model_input)   against frequency
gm_in(v)                   input pair, drains held (model_gm)           differential drain current
c_band0, c_step (v)        varicap bank with the coil, 16 bands          resonance of each band
                           (model_varicap)
G(n), code_vdd, C extra    the assembled tank, codes 4 to 28 in steps   differential net conductance
                           of 4 at the calibrated band (model_tank)      and resonance at each code
=========================  ===========================================  ==========================

The damping comes from the assembled tank and not from a transconductor run
with a fixed drain, because the cascode's drain capacitance raises the
secondary current by about 6% at 2.4 GHz (the plan's review, R9). The
transfer from the EMF to the gates is a block of its own because the pins
alone cost about 1 dB (the work orders' review, U5): the run at tt prints
-0.16 dB from the EMF to the pins and -0.92 dB to the gates at 2.4 GHz.
Each fit stops the bench with an error when its misfit passes a bound
(qtank/model.py).

Agreement
---------

The bench then runs the model at the calibrated band and code, and prints
model.peak_gain_error_db against the transistors' peak gain of the
calibration's own AC run (row model_agreement, at most 1.5 dB at tt). The
run ``signoff sim signoff/qtank.toml model --corner tt`` on commit 1f1bbf1
(2026-12-24) calibrated to band 9, code 13, and read 14.375 dB at
2400.1 MHz from the model and 14.373 dB at 2392.9 MHz from the transistors:
an error of 0.0015 dB. The model's sweep of 1001 points took 0.0017 s of
analysis CPU and the same sweep on transistors 0.30 s, 175 times as long.
The block runs took 13 s of CPU, the calibration transient 107 s.

The damping is read at the calibrated band only, at codes 4 to 28, and the
code is 13, so the agreement at the row is an interpolation. Away from that
band and code the model holds less well. Gain against code at bands 0, 5,
9, 10 and 15 (``make model-sweeps`` from the same run,
doc/figures/model_gain_code.png and build/model-sweeps/gain_code.csv)
against the transistors at codes 4 to 20: within 0.13 dB at bands 9 and 10
up to code 16; at code 16 the model is 0.49 dB low at band 0 and 0.64 dB
high at band 15; at code 20, where the gain passes 20 dB and a few
microsiemens of net conductance move it by decibels, from 0.8 dB low at
band 0 to 7.45 dB high at band 15 (38.3 dB on transistors). The model
takes the band's effect on the damping only through the coil's loss at
each band's resonance, so its use far from the calibrated band and above
about 20 dB is an estimate.

Planted fault
-------------

coupling_too_low (tests/faults/coupling_too_low.patch) writes the
transformer's coupling as 0.6 in place of 0.8. Each code then cancels a
quarter less of the coil loss: at band 8 and tt the common-mode zero damping
moves from code 15.54 to 22.72. The calibrated bench at tt on
the patched copy of commit 1f1bbf1 chose band 7 and found trials 16:0, 24:1,
20:1, 18:0, 19:1 against a differential zero at 22.54, which is not valid,
and its tanks then rang through the rest of the schedule, which made its
transient the longest run of the whole CI run. The fault is therefore aimed
at dac_threshold_code, a row of AC runs alone: the dac bench on a patched
copy of commit 7dc9424 (2026-12-25) gave threshold codes of 23.1 at tt,
15.0 at ff_cold and 25.6 at ss_cold, and at ss_hot no code up to 31 reaches
zero damping, so the row fails there as not measured. A run of that row
alone on the patched copy (``signoff run --only =spec
--items=dac_threshold_code``, as the faults check runs it) failed it in
295 s of wall time with two jobs.
The model bench at tt on the same patched copy fits a damping slope
g_slope of 0.313 mS per code against 0.403 mS without the fault, and its
calibration, at code 16 and band 7, is not valid either, so it prints no
peak gain error.
