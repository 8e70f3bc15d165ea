Transient step control of the calibrated run
============================================

The calibrated transient simulates the whole IP for 2.495 us: the supply
ramp (100 ns), the wait before start with the carrier at the input (500 ns),
about 25 clocks of calibration, the idle window, the burst and the
ring-down. Every analog block stays at transistor level, and so do the pin
buffers, which are kit cells. A profile of a 150 ns slice gave 70% of the
CPU time to the PSP model (evaluation, Jacobian and its pow, log and exp
calls), so the cost of a step is fixed by the circuit at about 1 ms for
each Newton iteration, and the study looked for fewer steps and iterations.

The chosen settings are trapezoidal integration, KLU, a 50 ps step limit,
reltol 2e-3, abstol 1e-10 and vntol 1e-5, set in the deck for this
transient alone, and a 1 ps delay in the logic's input bridge. With them
the calibrated transient at tt took 189 s of CPU for 64,154 steps (10,537
rejected), against 608 s and 181,034 steps with the first cut's step
control, and gave the same trials, code, cycles, power and ring-down. The
first cut's choice of trapezoidal integration is described in the note
Transient integration and run time.

Runs
----

Every run below is the final form of the calibrated deck at tt, 2.495 us,
run by hand with ``ngspice -b`` on 2026-12-24, at band 9 unless noted. CPU
times were taken on a shared machine with a load of about 13 on 8 cores and
scatter by about 10%.

====  =======  =======  ====================  =====  =======  ========  =========  =========
Run   Step     reltol   Other                 CPU s  Steps    Rejected  Newton     Reversals
====  =======  =======  ====================  =====  =======  ========  =========  =========
ref   20 ps    1e-4     Sparse, bridge 10 ps  573    181,826  37,239    593,035    0
A     50 ps    1e-3     KLU, bridge 10 ps     238    75,565   16,478    250,389    46
B     50 ps    1e-3     bridge 200 ps         233    75,503   16,342    249,823    23
C     33 ps    1e-3     bridge 200 ps         252    90,721   12,734    271,014    17
D     33 ps    1e-3     trtol 20              259    90,761   12,688    270,950    36
F     50 ps    1e-3     d_cosim delay 0       251    75,552   16,447    250,191    36
G     50 ps    1e-3     bridge 1 ps           250    75,557   16,446    250,279    0
H     50 ps    1e-3     G and itl4 40         249    75,557   16,446    250,279    0
J     50 ps    2e-3     bridge 1 ps           213    63,888   10,414    197,365    0
K     100 ps   1e-3     bridge 1 ps           294    72,300   29,764    276,786    0
L     50 ps    1e-3     G, abstol, vntol      236    75,556   16,359    229,306    0
====  =======  =======  ====================  =====  =======  ========  =========  =========

Runs A to L use KLU. Every run gave trials 16:0, 24:1, 20:1, 18:0, 19:1,
code 14 after 25 clocks, 6.575 mW and a ring-down residual of 0.29 to
0.36 uV. On a 150 ns slice KLU took 32.4 s against 38.4 s for Sparse with
the same steps.

With T5 the band choice moved from band 9 to band 10. There the deck with
the first cut's step control (20 ps, reltol 1e-4, Sparse, bridge 1 ps, by
hand) took 608 s for 181,034 steps (37,140 rejected, 590,534 Newton
iterations). The bench with reltol 2e-3 alone took 207 s, and with abstol
and vntol as well 189 s (``signoff sim signoff/qtank.toml calibrated
--corner tt``). All three gave trials 16:0, 24:1, 20:1, 18:1, 17:0, code 13
after 25 clocks, 6.46 mW and a residual of 0.29 to 0.32 uV, so the gain,
which the AC run gives at that code, stays at 16.01 dB. At ss_cold the
bench took 193 s.

What limits the step
--------------------

With reltol 1e-4 the steps stayed near 12 ps wherever the tanks carry a
2.4 GHz signal, and reltol 1e-3 and 2e-3 lengthened them. The step limit
binds in the quiet parts (the wait before start, the ring-down), but beyond
50 ps the rejected steps grow faster than the accepted ones fall (run K).
Neither trtol 20 nor itl4 40 changed the step count. ngspice sets trtol to
1 in a circuit with XSPICE devices and says so in its log, so the trtol of
run D never took effect, and that run says nothing of the truncation
error. A longer step shifts
the simulated tank frequency (by about 5% at 50 ps), while trapezoidal
integration keeps the sign of the damping, so the trials do not move.

Time reversal in the co-simulation
----------------------------------

Icarus runs up to each event that the input bridge delivers and cannot go
back. When ngspice then rejects the step that ends at that event, it
retries from an earlier time, and the Icarus shim prints "time reversal"
(runs A to F, 17 to 46 times). The logic then sees its clock a few
picoseconds late, which did not change any result, but the bench fails any
run whose log holds an error. A longer bridge delay (200 ps) or no d_cosim
delay did not help, because any step into the event can be rejected. With
a 1 ps bridge delay the step into the event is at most 1 ps, and no such
step was rejected in runs G to L.

Measurement windows
-------------------

The idle check resamples the tank signals with a spline and needs steps of
at most a sixth of a period at the top of its band (57.9 ps at 2.88 GHz),
which reads the amplitude within 2%. The supply_tone and two_tone benches
Stretch      ns          Steps   Mean step ps  Steps at 50 ps
===========  ==========  ======  ============  ==============
ramp         0 to 100    2,733   36.6          31%
wait         100 to 600  10,433  47.9          93%
calibration  to 1675     27,369  39.3          46%
idle         to 1875     4,207   47.5          91%
burst        to 1895     601     33.3          5%
ring-down    to 2245     7,297   48.0          93%
===========  ==========  ======  ============  ==============

The wait, the idle window and the ring-down are quiet, and the 50 ps limit
sets 42% of the steps there. The idle window and the ring-down need it (the
idle check's spline and the residual's peak), while the wait does not.
Stock ngspice fixes the step limit when the transient starts: a stop and
resume of the deck's own ``.tran`` takes changed tolerances but not a new
limit, so the wait keeps 50 ps. During calibration the short steps are
spread over the whole clock period, with about 600 more steps at each clock
edge phase and 400 more at each logic current pulse than elsewhere, so the
ringing tanks set them more than the breakpoints do.

A profile of a 300 ns slice (``perf record``) gave 62% of the CPU to the
PSP model and 17% to libm, mostly PSP's exp, log and pow calls, 1.2% to the
r3_cmc resistors and 4% to factoring and solving the matrix. The cost of a
step is therefore set by the number of PSP instances, about 250: the 22 kit
buffers at the pins hold 88 of them, the DAC 69, the comparator 25 and the
detector 26, of which its three gain stages hold 7 (3% of the whole). The
same slice with the schematics of the two drawn cells in place of their
merged extractions took 19.9 s against 19.6 s for the same steps and
iterations, so the extraction costs no measurable time.

Tolerances were tried again on the final circuit, each a whole calibrated
transient at tt on 2026-12-25, run by hand on a loaded host, so the
iteration counts compare better than the CPU times.

=========================  ==========  ==========  ======  ==================
Settings                   Iterations  Steps       Code    Trials
=========================  ==========  ==========  ======  ==================
reltol 2e-3 (as used)      156,319     52,641      13      16:1 8:0 12:0 14:0 15:0
reltol 3e-3                144,810     50,323      13      as used
reltol 4e-3                136,589     48,987      12      15:1
vntol 1e-4                 155,852     52,634      13      as used
abstol 1e-9                144,324     52,637      13      as used
abstol 1e-8                133,229     52,618      12      15:1
reltol 3e-3, abstol 1e-9   132,588     50,299      12      15:1
=========================  ==========  ==========  ======  ==================

The last trial of the search sits next to the zero damping by design, so a
looser tolerance can flip it and move the code by one, which moves every
figure measured at the code. No setting that saves more than 8% kept the
trials, and the step control stays as it was.
=======
measure tones near -80 dBc. They kept 20 ps and reltol 1e-4 through their
whole runs, and at tt their transients took 745 s (supply_tone, 2.625 us)
and 734 s (two_tone, 3.125 us), and the two transients of band_edges, which
stop at the end of the idle window, 133 and 136 s (``signoff sim
signoff/qtank.toml BENCH --corner tt``, 2026-12-24). They now tighten the
tolerances only from 20 ns before their spectral windows, as described in
the note on step control of the supply-tone bench.

The final circuit
-----------------

The reference job of the CI time budget is the calibrated transient at tt
of commit ced256f (``signoff sim signoff/qtank.toml calibrated --corner tt
--samples 0`` in a worktree of that commit after ``make build``). On the
host of 2026-12-25 it took 179 s of CPU for 52,641 accepted and 5,779
rejected steps and 156,319 Newton iterations, 1.14 ms an iteration, the
same counts that the issue's slower host gave in 533 s. The steps of that
run fall into the schedule as follows.

===========  ==========  ======  ============  =======