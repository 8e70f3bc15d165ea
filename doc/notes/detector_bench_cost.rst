Detector bench cost
===================

The detector testbench runs every trial of the trip search as a transient of
its own from the operating point. The deck is read and expanded once for
the whole bench run, and each trial sets its drive and its source timings
with ``alter`` instead of ``alterparam`` and ``reset``. The quiet runs come
first and keep the former schedule: a previous trial that ends oscillating
at 150 mV, its quench, the release at 110 ns and the strobe at 185 ns. The
trials leave out that previous trial. They start in the quench-high state,
release at 30 ns, start the tone at 75 ns, strobe at 105 ns and end at
125 ns, so that release, tone and strobe keep their spacing. Every trial
stops at its tone's start, a breakpoint, before it resumes. The quiet runs
and the supply-tone runs compute exactly what they computed before.

A mismatch sample of five trials now takes about a third fewer Newton
iterations than the deck that reloaded itself for every trial, and a corner
about a fifth fewer. The bench's CPU is therefore not halved. The trials'
own tones set most of what remains, and the quiet runs keep their cost. The
sections below follow the two steps in the order in which they were taken,
and the earlier ones describe the schedule of the first step, with the
tone at 155 ns.

Cost of a trial
---------------

One trial of the former deck at tt with a drive of 12.5 mV was run with
``ngspice -b``, stopped at the times below and read with ``rusage`` at each
stop (2026-12-25). The stops add a few time points, so the run has 2,019
accepted points against 1,935 without them.

.. list-table::
   :header-rows: 1

   * - Span
     - Accepted
     - Rejected
     - CPU
   * - reading the deck and the operating point
     -
     -
     - 1.1 s
   * - 0 to 50 ns, start and release
     - 92
     - 14
     - 0.26 s
   * - 50 to 60 ns, the previous trial's 150 mV tone
     - 461
     - 198
     - 1.65 s
   * - 60 to 155 ns, quench, kick and release
     - 487
     - 189
     - 1.29 s
   * - 155 to 190 ns, the trial's tone
     - 915
     - 545
     - 3.05 s
   * - 190 to 205 ns
     - 64
     - 25
     - 0.18 s

The run took 7.3 s of CPU and 9,155 Newton iterations, about three for each
step tried. Loading the device models takes about 90% of the transient's
time, so the cost follows the iterations. The trial's tone alone took 4,418 of them.

The rejected steps come with the 2.4 GHz carrier rather than with an edge.
More than half of them fall in the trial's tone, and a deck with the two
tanks, the tail current and a 13.3 mV tone alone, without the detector and
the comparator, rejected 615 of 2,010 steps. At about ten points a cycle the
step control rejects about one step in three on a sine, so no change of the
sources' edges removes them. ``option klu`` moved thr less det at the strobe
by 32 uV and was not faster, and ``option bypass=1`` changed nothing, so the
deck sets no options of its own.

The previous trial's tone
-------------------------

The quiet runs start with a previous trial that ends oscillating at 150 mV,
so that the quench has to clear a tripped detector. Its residue at the
strobe is small. The quiet run at tt gives margin_mv 7.2628 with it and
7.2767 without it. For a trial at the nominal drive, det and thr 2 ns before
the strobe were read from the present deck with and without that tone
(``ngspice -b``, 2026-12-25). Every trial read quiet.

.. list-table::
   :header-rows: 1

   * - Run
     - det, with
     - det, without
     - thr, with
     - thr, without
   * - tt
     - 876.547 mV
     - 876.563 mV
     - 876.226 mV
     - 876.222 mV
   * - seed 1
     - 874.609 mV
     - 874.569 mV
     - 875.551 mV
     - 875.547 mV
   * - seed 2
     - 876.859 mV
     - 876.863 mV
     - 874.625 mV
     - 874.621 mV

Without the tone thr less det moves by 8 to 36 uV. A change of the time
grid alone moves it by as much (32 uV with the other solver above), and a
grid step of drive moves it by about 0.45 mV near the trip. The trials
therefore leave the tone out, which saves about 2,300 Newton iterations a
trial. The quiet runs keep it, because it moves their figures in the printed
digits.

Start of the trial's tone
-------------------------

The tone sources set no breakpoint, and the former deck came to 155 ns with
steps of 0.5 to 0.7 ns. The solver stepped over the first 2.5 to 3 ns of the
tone and took it up only when the truncation error caught it. Where that
happened after 160 ns, inside the window from which the deck reads the
swing, the swing read low. The former deck at
tt, run by hand at eight drives from 13.28 to 13.62 mV (2026-12-25), read
12.66, 12.59, 12.18, 12.44, 12.79, 12.41, 12.74 and 12.67 mV. The same
drives with a breakpoint at 155 ns read a swing that rises steadily from
12.67 to 13.00 mV, 0.953 to 0.956 of the drive.

Every trial now stops at 155 ns, which is a breakpoint, so the solver starts
the tone with short steps and follows it from its first cycle. The detector
then sees the whole 30 ns of tone, and det at the strobe comes out about
50 uV higher than before. At tt the drive at which the comparator turns
moved from between 13.48 and 13.53 mV to between 13.43 and 13.48 mV, both
between grid steps 34 and 35. Once the quiet runs have run past 155 ns,
ngspice warns that the stop lies in the past and is ignored, but it stops
every later run.

Quiet runs
----------

The quiet run is the first run of the deck, so it needs no reload, and the
four supply-tone runs follow it and set the supply's sine with ``alter``.
Their figures came out the same as before to the last printed digit at
every corner that was run, and so did det and thr at all four phases of the
supply tone at tt and ss_hot. A form of the deck that drove the trials' tone
from a level source through a behavioural source and a gate pulse moved
tone_margin_mv at tt from 4.8844 to 4.8843, even with the gate held past the
end of the quiet runs. The added nodes change the matrix and its rounding,
so the netlist is the former one and only the control block changed.

Trials in one transient
-----------------------

The trials of the tt search were also run in one transient, 150 ns apart
as in the logic, with the transient stopped 205 ns into each trial to set
the next drive (a copy of the deck, ``ngspice -b``, 2026-12-25). The search
then needs one operating point, but a trial still took about 6,270 Newton
iterations against about 6,900 for a run of its own, because the tone and
the kick stay.

It also changed the trip. In a run from the operating point the
comparator's tail node stands at 0.886 V at the strobe, but 150 ns after a
strobe it has only come back to 0.796 V. In the sequence the trial at step 34 (13.28 mV)
tripped with thr less det at -1.28 mV 2 ns before the strobe. From the
operating point no trial tripped above -1.38 mV and every trial below
-1.48 mV tripped. A comparator strobed 150 ns earlier therefore trips at
least 0.1 mV sooner, referred to its inputs, which is about a quarter of a
grid step. Clearing the set-reset latch before each trial did not change
this. The search keeps a run of its own for each trial, so that its verdicts
stay those of a rested comparator. In the calibration every trial but the
first follows a strobe 150 ns earlier, which this testbench does not show.

Results
-------

The runs are ``signoff sim signoff/qtank.toml detector --corner tt
--samples 6 -j 1`` and the same command at ss_hot and ff_cold with
``--samples 0``, all on 2026-12-25. The runs before are on commit 49a5375,
twice. The runs after are on commit 81fe40d, whose supply-tone runs still
reloaded the deck, and on commit ad94958. Both gave the same figures. CPU is
the bench's cpu_s, which scatters by up to 25% between repeats on this
shared machine.

=======  ======  =======  =======  =======  =======  =======  =======
Run      Steps   trip_mv  trip_mv  cpu_s    cpu_s    cpu_s    cpu_s
                 before   after    49a5375  49a5375  81fe40d  ad94958
=======  ======  =======  =======  =======  =======  =======  =======
tt       34, 35  12.795   12.8613  48.8     46.4     39.9     40.3
seed 1   46, 47  17.7134  17.6833  35.4     31.4     28.1     22.8
seed 2   32, 33  12.111   12.1285  38.8     30.8     22.9     22.5
seed 3   35, 36  13.1821  13.2944  33.6     34.0     22.8     26.9
seed 4   33, 34  12.4951  12.4954  35.2     31.9     22.3     24.2
seed 5   41, 42  15.5547  15.762   37.5     30.9     22.8     27.2
seed 6   21, 22  7.46718  7.84225  32.7     27.7     21.4     22.4
ss_hot   42, 43  15.9448  16.1457  51.3     44.5     45.9     36.9
ff_cold  29, 30  10.8426  10.8541  50.4     46.5     37.7     38.8
all                                363.8    324.2    263.7    262.0
=======  ======  =======  =======  =======  =======  =======  =======

Every trial took the same verdict before and after, so every search ended
on the same two grid steps (Steps), and margin_mv, tone_margin_mv and
tone_trips did not change. trip_mv moved where the former deck had read one
of the two bracketing swings low. At seed 6 it read 6.93 mV at step 21
(0.84 of the drive) and now reads 7.58 mV (0.92), and at seed 5 it read
15.60 mV at step 42 (0.95) and now reads 15.94 mV (0.97).

Newton iterations, counted with ``rusage`` after every run in copies of
both decks (``ngspice -b``, 2026-12-25), show the change without the
machine's load.

.. list-table::
   :header-rows: 1

   * - Run
     - Iterations, before
     - Iterations, after
     - CPU, before
     - CPU, after
   * - tt
     - 69,752
     - 58,309
     - 45.5 s
     - 37.1 s
   * - seed 1
     - 46,792
     - 34,717
     - 30.6 s
     - 21.7 s

The thirty seeds of detector_trip_spread were run on commit ad94958 with
``signoff sim signoff/qtank.toml detector --corner tt --samples 30 -j 2``
(2026-12-25). They are compared below with the clean-clone CI run of
49a5375, whose CPU figures come from a more heavily loaded machine.

=======  ======  =======  =======  ======  =====
Run      Steps   trip_mv  trip_mv  cpu_s   cpu_s
                 before   after    before  after
=======  ======  =======  =======  ======  =====
tt       34, 35  12.79    12.86    64.4    41.4
seed 1   46, 47  17.71    17.68    41.8    25.4
seed 2   32, 33  12.11    12.13    39.5    23.2
seed 3   35, 36  13.18    13.29    45.6    24.5
seed 4   33, 34  12.5     12.5     39.7    23.6
seed 5   41, 42  15.55    15.76    42.7    27.7
seed 6   21, 22  7.467    7.842    34.0    25.5
seed 7   32, 33  11.05    12.11    35.6    30.3
seed 8   36, 37  13.66    13.73    38.8    26.1
seed 9   44, 45  16.88    16.89    39.7    29.4
seed 10  36, 37  13.58    13.65    42.7    26.0
seed 11  37, 38  14.43    14.12    37.7    27.4
seed 12  37, 38  14.11    14.11    38.0    24.0
seed 13  36, 37  13.69    13.72    42.5    24.7
seed 14  28, 29  9.883    10.47    40.1    23.4
seed 15  31, 32  11.55    11.79    37.7    22.0
seed 16  26, 27  9.715    9.721    37.6    21.5
seed 17  44, 45  16.64    16.88    44.6    23.9
seed 18  37, 38  13.18    14.11    41.7    23.6
seed 19  30, 31  11.09    11.32    37.3    21.4
seed 20  41, 42  15.64    15.76    43.3    23.0
seed 21  27, 28  10.03    10.04    45.9    21.2
seed 22  36, 37  13.39    13.69    45.7    24.8
seed 23  27, 28  10.01    10.05    41.2    22.5
seed 24  38, 39  14.11    14.58    41.1    23.5
seed 25  27, 28  8.16     10.06    36.1    21.3
seed 26  42, 43  16.13    16.13    39.4    24.2
seed 27  32, 33  11.67    12.13    41.9    24.1
seed 28  30, 31  11.15    11.36    41.8    22.2
seed 29  25, 26  9.313    9.367    42.5    22.2
seed 30  36, 37  13.74    13.69    48.8    23.1
all                                1290    767
=======  ======  =======  =======  ======  =====

Twenty-nine seeds took every verdict as before. Seed 11 read quiet at step 38
before and trips there now, so its search ends on steps 37 and 38 instead of
38 and 39. That trial lies on the comparator's turning point. The former
deck, run by hand for it alone (2026-12-25), read quiet with the drive
written as 14.8438 mV, as the search writes it, and tripped with the drive
written as 14.84375 mV, with thr less det at -2.946 and -2.899 mV. The
other large moves of trip_mv come from swings that the former deck read
low, down to 7.31 mV at step 28 of seed 25 (0.67 of the drive), which now
reads 10.23 mV (0.94). Every ratio stays inside 0.5 to 1.5, from 0.627
(seed 6) to 1.415 (seed 1).

Trials without the first quench cycle
-------------------------------------

Once the trials left out the previous trial's tone, the first quench cycle
of the schedule (quench low from 20 to 60 ns and high again until 110 ns)
had nothing to clear in them. A trial now starts from the operating point,
where quench is high, and releases at 30 ns. Its events keep their spacing
and come 80 ns earlier than in the quiet runs.

.. list-table::
   :header-rows: 1

   * - Event
     - Quiet runs
     - Trials
   * - tail opens
     - 85 ns
     - 5 ns
   * - release, quench falls
     - 110 ns
     - 30 ns
   * - tone starts
     - 155 ns
     - 75 ns
   * - strobe
     - 185 ns
     - 105 ns
   * - tone stops
     - 190 ns
     - 110 ns
   * - end of run
     - 205 ns
     - 125 ns

A trial reads the swing from 80 to 100 ns and the verdict at 123 ns. The
netlist keeps the quiet runs' sources. After the quiet runs the deck sets
quench, both tail currents and the strobe with ``alter``, as it already did
for the tones, so the quiet runs compute exactly what they computed before.
margin_mv and tone_margin_mv came out the same to the last printed digit at
tt, ss_hot and ff_cold.

The cycle leaves a small residue. One trial at the nominal drive (step 32,
12.5 mV) was run from copies of the deck with and without the cycle
(``ngspice -b``, 2026-12-25), and the two runs were compared at the same
time after the release. Without the cycle thr less det is 0.55 mV lower
10 ns before the release, 41 to 49 uV lower 5 ns before the tone and 28 to
33 uV lower at the tone's start, at tt and at seeds 1 and 2 alike. The
residue decays with a time constant of about 18 ns. Two nanoseconds before
the strobe the runs read:

.. list-table::
   :header-rows: 1

   * - Run
     - thr less det, with
     - thr less det, without
     - Change
     - Change of the mean over the 3 ns before
   * - tt
     - -345.0 uV
     - -345.5 uV
     - -0.5 uV
     - -13.2 uV
   * - seed 1
     - 989.1 uV
     - 992.1 uV
     - 3.0 uV
     - -4.2 uV
   * - seed 2
     - -2231.5 uV
     - -2308.2 uV
     - -76.7 uV
     - -13.5 uV

At that time det carries about 2.4 mV peak to peak of the carrier, so a
single reading depends on where the time points fall, which explains seed
2. Averaged over 3 ns, thr less det moves by 4 to 14 uV, against about
0.45 mV for a grid step of drive near the trip. The trials therefore start
without the cycle.

The trial at tt then takes 6,102 Newton iterations instead of 6,660, with
1,332 accepted and 695 rejected steps instead of 1,483 and 717. The part
before the tone falls from 1,963 to 1,393 iterations. The tone's own cost
does not change (4,445 iterations against 4,432).

A step pacer on the tone
------------------------

A step pacer as in the calibrated testbench was tried on the trials' tone:
two 3 GHz sines in quadrature, each into 1 pF biased to 1 V through
1 kohm, from the tone's start, and stopped after exactly 105 cycles by sines
of opposite sign. The quiet runs held it at zero amplitude, and the trials
set the amplitude with ``alter``. One trial at tt and the nominal drive was
run at each amplitude (``ngspice -b``, 2026-12-25). The figures below cover
the 35 ns of the tone. The run at 20 mA kept the pacer past the tone's stop,
which does not change them.

.. list-table::
   :header-rows: 1

   * - Pacer
     - Accepted
     - Rejected
     - Iterations
     - Mean step
     - Longest step
     - Swing read
     - Ratio to drive
     - thr less det
   * - none
     - 918
     - 546
     - 4,432
     - 38.1 ps
     - 77.4 ps
     - 11.947 mV
     - 0.956
     - -345.0 uV
   * - 2 mA
     - 874
     - 307
     - 3,549
     - 40.0 ps
     - 48.6 ps
     - 11.825 mV
     - 0.946
     - -240.7 uV
   * - 2.5 mA
     - 899
     - 240
     - 3,397
     - 38.9 ps
     - 45.1 ps
     - 11.899 mV
     - 0.952
     - -335.6 uV
   * - 3 mA
     - 934
     - 198
     - 3,376
     - 37.5 ps
     - 43.4 ps
     - 11.975 mV
     - 0.958
     - -405.7 uV
   * - 4 mA
     - 1,035
     - 326
     - 4,054
     - 33.8 ps
     - 39.3 ps
     - 12.144 mV
     - 0.972
     - -549.9 uV
   * - 5 mA
     - 1,126
     - 398
     - 4,552
     - 31.1 ps
     - 36.8 ps
     - 12.229 mV
     - 0.978
     - -631.1 uV
   * - 10 mA
     - 1,469
     - 593
     - 6,157
     - 23.8 ps
     - 32.3 ps
     - 12.383 mV
     - 0.991
     - -762.1 uV
   * - 20 mA
     - 2,289
     - 1,043
     - 9,890
     - 15.3 ps
     - 29.1 ps
     - 12.452 mV
     - 0.996
     - -807.9 uV

At 3 mA the pacer holds the steps just under the longer ones that the tanks
ask for, and the tone's rejected steps fall from 546 to 198 and its
iterations by 24%. Stronger pacers shorten the steps, and the rejections
rise again. With both changes a trial at tt took 5,057 iterations, against
6,660 before and 6,102 without the cycle alone. Seeds 1 and 2 gave the
same counts within 2%.

The pacer moves the figures, because the swing that the tanks carry depends
on the step length. As the steps shorten, the swing read approaches the
drive, up to 0.996 of it at 15 ps. Without a pacer the tone's amplitude sets
the step length, and trials at steps 20 to 44 of the grid (``ngspice -b``,
2026-12-25) show that this is where the reading of 0.92 to 0.97 of the
drive comes from:

=====  =========  =========  ===========  =========  ===========  ==============
Step   Drive      Mean step  Ratio        Mean step  Ratio        thr less det
                  no pacer   no pacer     3 mA       3 mA         moves by
=====  =========  =========  ===========  =========  ===========  ==============
20     7.81 mV    44.6 ps    0.922        37.6 ps    0.959        -226 uV
26     10.16 mV   41.5 ps    0.939        37.7 ps    0.958        -152 uV
32     12.50 mV   38.1 ps    0.956        37.5 ps    0.958        -61 uV
38     14.84 mV   35.7 ps    0.964        36.1 ps    0.962        -47 uV
44     17.19 mV   34.4 ps    0.971        35.0 ps    0.966        3 uV
=====  =========  =========  ===========  =========  ===========  ==============

With the pacer the ratio stays between 0.958 and 0.966 over the grid. det
follows the tanks, and thr moved by less than 6 uV between the runs of the
first table, where det read 876.566 mV without a pacer, 876.625 mV at 3 mA
and 877.023 mV at 20 mA. thr less det at the nominal drive moved by -61 uV at
tt, -72 uV at seed 1 and -78 uV at seed 2, and at low drives, where the
free steps are longest, by up to half a grid step.

The bench with both changes (commit 92e4511) ended four of nine searches
one step lower than before: seed 3 on steps 34 and 35, seed 4 on 32 and 33,
seed 6 on 20 and 21 and ff_cold on 28 and 29 (runs below). In each a trial
that had read quiet now tripped. tone_margin_mv moved through rounding from
4.4022 to 4.4019 mV at ss_hot and from 5.0645 to 5.0649 mV at ff_cold. The
pacer was therefore removed again (commit a089159). A pacer weak enough to
leave the steps where they are saves nothing, and one that evens them out
moves det by the integration error of the tanks, which is about a grid step
between 38 and 15 ps.

Runs of the two changes
-----------------------

The runs are ``signoff sim signoff/qtank.toml detector --corner tt
--samples 6 -j 1`` and the same command at ss_hot and ff_cold with
``--samples 0``, on commit bb383fc (without the first quench cycle) and on
commit 92e4511 (with the pacer as well), all on 2026-12-25. The runs before
are those of commit ad94958 in the Results table above, whose deck is that
of commit 0a559e4. Newton iterations were counted with ``rusage`` at the end
of copies of each commit's deck, run in the same folders (``ngspice -b``,
2026-12-25). The counts for commit 0a559e4 repeat those of the Results
table at tt and seed 1.

=======  ======  =======  =======  =======  =======  ==========  ==========
Run      Steps   trip_mv  trip_mv  cpu_s    cpu_s    Iterations  Iterations
                 0a559e4  bb383fc  ad94958  bb383fc  0a559e4     bb383fc
=======  ======  =======  =======  =======  =======  ==========  ==========
tt       34, 35  12.8613  12.8715  40.3     36.0     58,309      55,484
seed 1   46, 47  17.6833  17.6887  22.8     20.7     34,717      31,830
seed 2   32, 33  12.1285  12.1288  22.5     20.4     33,603      30,792
seed 3   35, 36  13.2944  13.2701  26.9     21.2     33,458      30,588
seed 4   33, 34  12.4954  12.4949  24.2     20.6     33,610      30,870
seed 5   41, 42  15.762   15.7586  27.2     20.8     34,618      31,782
seed 6   21, 22  7.84225  7.84868  22.4     18.8     31,214      28,138
ss_hot   42, 43  16.1457  16.1477  36.9     35.2     56,898      54,450
ff_cold  29, 30  10.8541  10.8273  38.8     34.8     55,607      52,978
all                                262.0    228.5    372,034     346,912
=======  ======  =======  =======  =======  =======  ==========  ==========

Every trial took the same verdict as before, and margin_mv, tone_margin_mv
and tone_trips did not change. trip_mv moved by at most 0.25%, through the
swing read at the two bracketing steps. A mismatch sample takes about 9%
fewer iterations and a corner about 5%, because the five quiet runs of a
corner keep their cost.

With the pacer as well (commit 92e4511) the same runs gave:

=======  ======  =======  =====  ==========
Run      Steps   trip_mv  cpu_s  Iterations
=======  ======  =======  =====  ==========
tt       34, 35  12.9561  33.5   51,753
seed 1   46, 47  17.5914  18.7   28,279
seed 2   32, 33  12.1748  17.5   26,597
seed 3   34, 35  12.9527  17.9   27,007
seed 4   32, 33  12.1822  18.7   26,861
seed 5   41, 42  15.6468  18.6   27,678
seed 6   20, 21  7.66997  17.1   26,187
ss_hot   42, 43  16.0646  32.1   50,478
ff_cold  28, 29  10.6411  31.6   49,778
all                       205.6  314,618
=======  ======  =======  =====  ==========

That is 15% fewer iterations than before, and 19% for a mismatch sample,
but four searches end on other steps, so the bench keeps the deck of commit
bb383fc.

The thirty seeds of detector_trip_spread were run on commit 7cb87f2, whose
deck is that of commit bb383fc, with ``signoff sim signoff/qtank.toml
detector --corner tt --samples 30 -j 2`` (2026-12-25). They are compared
below with the run of commit ad94958 above.

=======  ======  =======  =======  ======  =====
Run      Steps   trip_mv  trip_mv  cpu_s   cpu_s
                 before   after    before  after
=======  ======  =======  =======  ======  =====
tt       34, 35  12.86    12.87    41.4    37.3
seed 1   46, 47  17.68    17.69    25.4    22.6
seed 2   32, 33  12.13    12.13    23.2    24.1
seed 3   35, 36  13.29    13.27    24.5    21.9
seed 4   33, 34  12.5     12.49    23.6    21.8
seed 5   41, 42  15.76    15.76    27.7    25.7
seed 6   21, 22  7.842    7.849    25.5    21.8
seed 7   32, 33  12.11    12.1     30.3    21.4
seed 8   36, 37  13.73    13.74    26.1    21.5
seed 9   44, 45  16.89    16.89    29.4    23.7
seed 10  36, 37  13.65    13.65    26.0    23.8
seed 11  37, 38  14.12    14.13    27.4    22.3
seed 12  37, 38  14.11    14.12    24.0    22.1
seed 13  36, 37  13.72    13.73    24.7    20.4
seed 14  28, 29  10.47    10.45    23.4    18.9
seed 15  31, 32  11.79    11.8     22.0    20.0
seed 16  26, 27  9.721    9.721    21.5    19.2
seed 17  44, 45  16.88    16.89    23.9    21.1
seed 18  37, 38  14.11    14.08    23.6    20.7
seed 19  30, 31  11.32    11.36    21.4    20.4
seed 20  41, 42  15.76    15.77    23.0    22.2
seed 21  27, 28  10.04    10.03    21.2    20.0
seed 22  36, 37  13.69    13.72    24.8    21.9
seed 23  27, 28  10.05    10.05    22.5    19.6
seed 24  38, 39  14.58    14.57    23.5    21.8
seed 25  27, 28  10.06    10.06    21.3    19.7
seed 26  42, 43  16.13    16.13    24.2    21.4
seed 27  32, 33  12.13    12.13    24.1    21.1
seed 28  30, 31  11.36    11.36    22.2    20.2
seed 29  25, 26  9.367    9.369    22.2    19.3
seed 30  36, 37  13.69    13.71    23.1    21.3
all                                767     679
=======  ======  =======  =======  ======  =====

Every search ended on the same two grid steps as before, and trip_mv moved
by at most 0.4% (seed 19). The bench's CPU for the thirty-one runs fell by
11%, in line with the iterations of the runs above.
