A trial just past the zero stays quiet at ff_hot
================================================

With the hardest start and the zero swept again at the chosen band, the
calibrated bench at ff_hot (``signoff sim signoff/qtank.toml calibrated
--corner ff_hot``, 2026-12-24) chose band 4, where the common mode loses
its damping at code 22.93. The trials read 16:0, 24:1, 20:0, 22:0, 23:0, so
the lowest oscillating trial is 24, 1.07 codes from the zero, and the run
is not valid. The same deck with the first cut's step control (20 ps,
reltol 1e-4, by hand with ``ngspice -b``) gave the same trials and code 19,
so the step control is not the cause.

Cause. After the kick the trials at codes 22 to 24 ring at 108 to 156 mV
of common-mode swing and then fall towards the level where the code holds
them. At the
strobe the swing was 66 mV at code 24, 40 mV at code 23 and 14 mV at
code 22, while the detector trips near 37 mV, so the trial 0.07 code past
the zero was still falling through the trip level when it was read. The
validity rule allows one code between the lowest oscillating trial and the
zero, which this case misses by 0.07 code. Whether the trip level, the
trial length or the rule changes belongs to the design of the detector and
the logic.

Status. Not fixed. The row cal_valid at ff_hot fails.

Later runs. With the wider transconductor, the recentred tank and a margin
of 4 codes (``signoff sim signoff/qtank.toml calibrated --corner
tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0``, commit bb60be3), ff_hot is
valid (lowest oscillating trial 15 against a zero of 14.14), and the same
effect now fails the other four corners: the lowest oscillating trial lies
1.10 (tt), 1.41 (ss_cold), 1.54 (ss_hot) and 1.21 codes (ff_cold) above the
zero. A trip level near 20 mV would move the decision point towards the
zero, and failed on the detector's offset (note: a lower trip level for the
oscillation detector). Offset cancellation in the detector, or a strobe
earlier after the kick while the kicked ring is still large, are the next
candidates. cal_valid stays in signoff/pending.
