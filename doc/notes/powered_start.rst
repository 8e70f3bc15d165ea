Powered start of the benches after calibration
==============================================

The calibrated bench starts each of its five corners from the hardest start
that the ports allow: supply and iref ramp from zero over 100 ns, start
rises 500 ns later, and a -30 dBm carrier stands at the input from time
zero. The wait and the ramp are quiet, and the 50 ps step limit sets 93% of
their steps, 13,166 of the 52,641 steps of the reference run (note: transient
step control of the calibrated run). ngspice keeps that limit for the whole
run, so the quiet part cannot take longer steps.

The benches that judge what follows calibration (band_edges, supply_tone,
two_tone and model) and the calibrated bench's mismatch samples, which only
ringdown_mismatch judges, start powered instead. The transient begins at
the operating point with the supply, iref and band pins up and start low,
the clock starts 10 ns in, and start rises two clocks later. This is a
calibration requested long after power-up, which the ports allow, and the
logic's reset is asynchronous on start, so it holds from the operating point
on. The carrier still stands at the input from time zero, and supply_tone's
tone runs from time zero, so the calibration of those benches keeps its
carrier and its tone. The start-up itself stays covered at every corner by
the calibrated bench and by dac_reference_startup.

The check against the AC operating point before start (note: bench decks)
averages the 100 ns before start, which a powered run also has.

Runs on 2026-12-25 (``signoff sim signoff/qtank.toml BENCH --corner tt``,
shared machine), all on the circuits of commit d78a69f, before with the
ramp and after with the powered start:

===========================  ==========  ==========  =======================
Run                          Steps       Steps       Trials and code
                             before      after
===========================  ==========  ==========  =======================
band_edges, 2.3 GHz          47,093      36,214      16:0 24:1 20:1 18:1 17:1
band_edges, 2.5 GHz          46,389      35,439      16:1 8:0 12:0 14:1 13:0
calibrated tt seed 1         52,641 [1]  41,351      16:1 8:0 12:0 14:0 15:0
calibrated tt seed 2         52,641 [1]  41,896      16:1 8:0 12:0 14:0 15:0
===========================  ==========  ==========  =======================

[1] the nominal run at tt, whose steps the seeds' runs match within a few
percent.

Trials, codes and every printed figure stayed as they were: gain_2g3 14.149
dB and gain_2g5 13.447 dB, and at the seeds residual_mv 0.1713 and 0.54773,
offset_mv -0.117 and -0.437, gain 13.902 and 14.272 dB, the same as the
runs with the ramp in the note on the output offset. The two band-edge
transients took 266 s of CPU against 336 s.

The band_edges transients carried an empty burst slot of 20 ns after the
idle window, because they reused the calibrated bench's schedule. They now
stop at the end of the idle window, which the validity check needs and
nothing after it does. At ff_cold on the circuits of commit 49a5375
(``signoff sim signoff/qtank.toml band_edges --corner ff_cold``, 2026-12-25,
shared machine) the two transients took 34,912 and 37,560 steps against
35,330 and 37,978 in the clean-clone CI run of that commit, with the same
trials and the same figures, gain_2g3 13.5847 dB and gain_2g5 14.0606 dB.
