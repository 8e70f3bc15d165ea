Fewer runs in the damping and trip searches
===========================================

Two searches repeat in almost every CI run. Every bench that calibrates
(calibrated, supply_tone, band_edges, two_tone, model, dac, band and drift)
first finds the zero-damping codes of both modes at the middle band 8, and
the detector testbench finds the tank swing at which the comparator trips.
Both now reach the same answers with fewer simulations.

Zero-damping search at the middle band
--------------------------------------

Both modes are swept at every fourth code (0 to 28) in one run of the AC
deck. Where a mode's damping changes sign between two swept codes that are
not adjacent, the two codes around the linear estimate of its zero are swept
next, and this repeats until the sign changes between adjacent codes. A mode
that is still damped at code 28 takes codes 29 to 31, so a mode that never
crosses is taken as 32, as before, and a mode that is undamped at code 0 is
taken as -1. The codes of one pass that lie next to each other share a deck
run. The zero is interpolated between the same two adjacent codes as in a
sweep of every code, so it is the same number as long as the damping falls
steadily with the code, which it does at every corner below.

In this first step the sweep at the chosen band was left as it was. The
band search and the zero search at the chosen band below replaced it later.

Each code costs about 1.4 s of CPU for its two AC runs (common and
differential probe) and each start of the deck about 0.5 s, from the AC
deck run by hand at tt with one and three codes (2026-12-25). These costs
were taken with the deck as it was then, before its runs set the pins with
``alter``; the note on the cost of the AC runs gives today's.

The runs are ``signoff sim signoff/qtank.toml dac --corner X --samples 0
-j 1``, before on commit 7dc9424 and after on commit 9e3f035, both on
2026-12-25. The zeros at band 8 were the same to the last digit, and so
was every figure of the bench.

=======  =================  ========  ========  ==========  ==========
Corner   Zeros at band 8    AC runs   AC runs   ac_cpu_s    ac_cpu_s
         (common, diff.)    before    after     before      after
=======  =================  ========  ========  ==========  ==========
tt       15.54, 21.74       64        22        70.83       44.82
ss_hot   26.22, above 31    64        26        77.98       52.34
ff_cold  9.67, 13.94        64        26        63.90       42.47
=======  =================  ========  ========  ==========  ==========

At ff_cold the differential mode's first estimate fell one code high, so it
took a fourth deck run (code 13). The figures of both versions:

=======  ====  ==============  ======================  ==============  =====================
Corner   Band  threshold_code  differential_zero_code  operating_code  sigma_per_code_per_us
=======  ====  ==============  ======================  ==============  =====================
tt       9     15.3121         not in the window       13              4.14547e-10
ss_hot   13    24.1304         23.25                   21              2.66812e-10
ff_cold  5     10.0878         not in the window       8               5.89406e-10
=======  ====  ==============  ======================  ==============  =====================

Trip search of the detector testbench
-------------------------------------

The trial drives lie on a grid of 64 steps up to twice the nominal of
12.5 mV. The bisection now starts over 0.5 to 1.5 times the nominal (steps
16 to 48), the limits of detector_trip_level taken as drive, and runs an end
of that range only when its last step ends beside it. When that end disagrees,
the search goes on below or above the range. It ends on the same step as the
former bisection over the whole grid, with five trials instead of six. An end
that is run adds one trial, and a trip outside the range four more. The
trial's tone now stops 5 ns after the strobe, after 84 cycles, which removes
about 330 of the 2,250 time points of a trial. The quiet run, the previous
trial's 150 mV tone, the quench, the kick and the four runs under the supply
tone are unchanged.

A trial run at tt took 6.7 s of CPU (by hand with ``rusage``, 2026-12-25).
Of this 0.3 s went to the first 50 ns, 1.8 s to the previous trial's tone
and its ring-down (50 to 66 ns), 1.0 s to the quench, the kick and the
release, and 3.6 s to the trial's tone (155 to 205 ns).

The runs are ``signoff sim signoff/qtank.toml detector --corner X --samples
0 -j 1``, and ``--samples 3`` at tt, before on commit 7dc9424 and after on
commit a139c6b, all on 2026-12-25. CPU is the user time of the whole command
from ``/usr/bin/time`` on a shared machine, where it scatters by about 10%.
Every trip ended on the same grid step as before. The small changes of
trip_mv come from the amplitude that the deck reads from 160 to 180 ns,
which moves by up to 1% when the extra sources shift the time points.

=============  ====  =====  ==========  ==========  ========  ========
Run            Runs  Runs   trip_mv     trip_mv     CPU s     CPU s
               was   now    was         now         was       now
=============  ====  =====  ==========  ==========  ========  ========
tt             11    10     12.794      12.795      61.8      51.6
ss_cold        11    10     14.042      14.118      59.6      51.4
ss_hot         11    10     15.942      15.945      58.6      50.7
ff_cold        11    10     10.843      10.843      56.7      47.5
ff_hot         11    10     14.297      14.292      59.6      47.5
tt seed 1      11    10     17.683      17.713
tt seed 2      11    10     12.111      12.111
tt seed 3      11    10     13.173      13.182
tt, 3 seeds                                         238.6     209.4
=============  ====  =====  ==========  ==========  ========  ========

The 3-seed command runs the nominal and the three seeds. The quiet margin,
tone_trips (0 at every run) and tone_margin_mv did not change at any run.
The time points of one bench run, over all its simulations, fell from
between 17,962 and 20,039 to between 14,846 and 15,790.

The tone stop was checked at tt with the deck of commit 7dc9424 run by hand
(2026-12-25), the drive bisected to 0.1 uV around the trip in twelve trials
between 13.28 and 13.67 mV of drive. Each trial gave the same verdict with
the tone stopped at 190 ns as with the tone running on, although osc had not
yet risen at 190 ns in any tripping trial and had at 195 ns.

Mismatch samples
----------------

Only detector_trip_spread judges the 30 mismatch samples, while the quiet
margin and the strobes under the supply tone are judged at the five
corners alone. The detector bench is therefore a command bench
(``python3 -m qtank.benches detector``) that fills the deck's quiet_runs
parameter, 1 at a corner and 0 at a sample, so that a sample runs the trip
search alone, five to ten trials, and no quiet run nor the four runs under
the supply tone. A quiet comparator that trips is still caught at a sample,
because the search then runs down to the lowest step and the trip ratio
falls under 0.5. ``signoff sim signoff/qtank.toml detector --corner tt
--samples 2 -j 3`` on commit eb437d2 (2026-12-25, shared machine) gave the
same trips as above (12.795 mV at tt, 17.713 and 12.111 mV at seeds 1 and
2) in 47.1 s of CPU at tt and 30.1 and 32.1 s at the seeds.

Changes that were tried and not used
------------------------------------

Each was run by hand with ``ngspice -b`` on the deck of commit 7dc9424
(2026-12-25), at tt unless noted.

- A later trial tone. Started at 170 ns, with the amplitude read from 172 to
  182 ns, the hold had not settled by the strobe. At tt the mean margin
  from 180 to 185 ns at the nominal drive was 1.51 mV against 0.17 mV, and
  the trip moved from between 13.28 and 13.67 mV of drive to between 14.06
  and 14.45 mV.
- A larger tstep. With ``tran 5n 205n`` the step limit rises to 4.1 ns, and
  the solver steps over cycles of the 2.4 GHz tone. The amplitude read at
  the nominal drive was 3.2 mV against 11.9 mV. The step stays at 1 ns.
- A first guess from the margins. With the shift of det against thr taken
  as growing with the square of the swing, the quiet and the nominal runs
  give its slope, and the trip follows once the margin at which the
  comparator turns is known. That margin, from the mean of thr less det
  over 180 to 185 ns in the quiet and nominal runs at each corner and the
  trips above, was -0.89 mV at tt, -2.58 at ss_cold, -1.44 at ss_hot,
  -0.61 at ff_cold and -1.53 at ff_hot, so a fixed value puts the guess
  about three steps off at the corners. Mismatch moves it further. Seed 1
  trips at 1.41 times the nominal with a quiet margin only 0.7 mV above
  the nominal's. A short range around the guess would then be missed
  often, and the search would need more trials than the bisection.
- A later start. The first 50 ns cost 5% of a trial, so removing part of
  them would save little, and the supply-tone runs would need new delays.
- A snapshot of the first 155 ns, which every trial shares (ngspice
  ``snsave`` and ``snload``). ``snload`` reads the deck again by its file
  name and, when the deck holds the control block, runs that block again.
  It would need a second deck without control, beside the one that signoff
  runs, so it was not used.

Band search at the predicted code
---------------------------------

The band choice needs only the peaks of the two adjacent bands that enclose
the target, because the peak rises with the band code (the band bench
checks this at all 16 bands). Bands 8 and 9 are swept first, in one run of
the AC deck at the code predicted from band 8. Next come the two bands
around the target on the line through two swept peaks, either the two that
enclose the target or, when every swept peak lies on one side of it, the two
nearest it. An estimate past band 0 or band 15 takes that end band. This
repeats until adjacent bands enclose the target or an end band lies past it.
The band nearest the target among those swept is then the band of a sweep
of every band. Where the swept peaks do not rise with the band code, every
band is swept. The band_edges bench searches for its two targets (2.3 and
2.5 GHz) together, and the band bench still sweeps all 16 bands in one run.

A gain run costs about 0.7 s of CPU and a start of the deck about 0.5 s.
These figures come from the AC deck run by hand at tt (2026-12-25) with no
run (0.50 s), one band (1.14 s) and all 16 bands (11.70 s). The operating
point sets the cost, not the sweep, because 16 bands of 51 points instead of
501 still took 10.06 s. Both figures are those of the deck before its runs
set the pins with ``alter`` (note: cost of the AC runs).

Zero search at the chosen band
------------------------------

The window of codes at the chosen band is the same as before, but it is now
searched, not swept at every code. The first run holds the two codes around
the common zero predicted at band 8, held inside the window. For each mode
the next codes are the two around its zero on the line through two swept
codes, either the two that enclose the zero or, when the mode is damped or
undamped at every swept code, the two nearest it. An estimate past the
window takes the window's end. A mode is done when its zero lies between
adjacent codes, when it is damped at the highest code of the window, or when
it is undamped at the lowest. Its zero then comes from the same two codes as
in the sweep of the window, and a mode that does not cross is taken one code
past the same end. Where a mode's damping rises between two swept codes,
every code of the window is swept, so that the first crossing is the one
that the sweep of the window gives. The fallback keeps its two cases (the
window does not hold the common zero, or the differential mode is undamped at
the lowest code of the window), but it now searches every code of the
chosen band in the way band 8 is searched, instead of sweeping them all.

The dac bench fits sigma_per_code_per_us over the codes that were swept, so
the fit now spans three to five codes of the window, most of them next to
the common zero, where it spanned the whole window. No row judges this
figure and the datasheet does not read it. It fell by 4.1% at tt, 7.3% at
ff_cold and 6.3% at ff_hot, and it did not move at ss_hot and ss_cold, where
the whole window was swept.

At ss_hot and ss_cold the damping of one mode rises at code 24, so the
search swept every code of the window there. The reading at that code is
taken from the other mode's resonance, which is almost undamped at code 24
and leaks into v(outp). At ss_hot (band 13) the common mode is +0.036 mS
there, with 22.9 kohm at 2464 MHz, and the differential reading of -7.72 mS
at 2466 MHz lies between +2.57 mS at code 23 and +2.02 mS at code 25. At
ss_cold (band 14) the common reading of +3.33 mS follows -1.90 mS at code 23
while the differential mode is +0.015 mS. At ss_hot this reading gives the
differential zero 23.25, which is the lower zero and sets the operating code
21. Without it the differential mode would stay damped up to code 31 and the
operating code would be 22. The search keeps the reading, as the sweep of the
window did. Read from the AC files of the runs before on the mode's own
voltage, half of v(outp) - v(outn) for the differential probe and the mean
of v(outp) and v(outn) for the common probe, the two readings at code 24
are +2.34 mS and -2.20 mS, in line with their neighbours. The other readings
of the window then move by up to 3%, so the zeros would move as well, and
the reading was not changed here.

The runs are ``signoff sim signoff/qtank.toml dac --corner X --samples 0
-j 1``, before on commit d78a69f and after on commit c47fd96, both on
2026-12-25. Band, threshold_code, differential_zero_code and operating_code
were the same at every corner. The AC runs and starts are counted from the
files of each run. The CPU figures are the bench's own.

=======  ====  ==============  ======================  ==============
Corner   Band  threshold_code  differential_zero_code  operating_code
=======  ====  ==============  ======================  ==============
tt       9     15.3121         not in the window       13
ss_hot   13    24.1304         23.25                   21
ff_cold  5     10.0878         not in the window       8
ss_cold  14    16.7873         not in the window       14
ff_hot   5     14.7101         not in the window       12
=======  ====  ==============  ======================  ==============

=======  =======  =======  ======  ======  ========  ========  ======  ======
Corner   AC runs  AC runs  Starts  Starts  ac_cpu_s  ac_cpu_s  cpu_s   cpu_s
         before   after    before  after   before    after     before  after
=======  =======  =======  ======  ======  ========  ========  ======  ======
tt       52       31       5       7       39.47     29.72     40.27   30.51
ss_hot   64       52       5       10      50.73     43.23     51.59   44.02
ff_cold  60       40       6       9       39.89     28.88     40.64   29.69
ss_cold  64       52       5       10      53.36     46.96     54.19   47.79
ff_hot   58       36       6       9       39.39     27.12     40.26   28.06
=======  =======  =======  ======  ======  ========  ========  ======  ======

=======  ==========================  ==========================
Corner   sigma_per_code_per_us       sigma_per_code_per_us
         before                      after
=======  ==========================  ==========================
tt       4.14547e-10                 3.97578e-10
ss_hot   2.66812e-10                 2.66812e-10
ff_cold  5.89406e-10                 5.46451e-10
ss_cold  1.09082e-10                 1.09082e-10
ff_hot   5.13675e-10                 4.81137e-10
=======  ==========================  ==========================

The band bench (``signoff sim signoff/qtank.toml band --corner tt --samples
0 -j 1``, on the same two commits and day) printed the same peak for every
band, with step_mhz 17.724, lowest_mhz 2262.3 and highest_mhz 2494.0 both
times. Its ac_cpu_s was 33.52 before and 31.3 after, for the same runs.

The band search for the two targets of the band_edges bench was replayed on
the peaks that the dac runs before had swept at all 16 bands. It chose the
same bands as a sweep of every band at all five corners (3 and 15 at tt, 6
and 15 at ss_hot, 0 and 11 at ff_cold and ff_hot, 7 and 15 at ss_cold) from
five or six bands. The band_edges bench itself was not run.
