Detector bench cost
===================

The detector testbench runs every trial of the trip search as a transient of
its own, 205 ns from the operating point, as before. The deck is now read
and expanded once for the whole bench run. Each trial sets its drive with
``alter`` on the four tone sources instead of ``alterparam`` and ``reset``,
and the supply-tone runs set the supply's sine in the same way. The trials
leave out the 150 mV tone of a previous trial, which the quiet runs keep,
and every trial stops at 155 ns, where its tone starts, before it resumes.
The quiet runs compute exactly what they computed before.

A mismatch sample of five trials now takes about 26% fewer Newton
iterations and about 30% less CPU, and a corner about 16% fewer iterations.
The bench's CPU is therefore not halved. The trials' own tones set most of
what remains, and the quiet runs keep their cost.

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
