Design review
=============

The plan was reviewed before design work by reviewers who had only the
requirements and the plan, working concrete cases by hand. The table keeps
each failing case that held, its severity, the fix, and the test or run that
covers it. Status is as of the last committed run, whose name is given in
the results table of the README.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, and status
   * - R1
     - With a pmos transconductor and the secondary written from the drain
       to vss, Re(Zin) at 2.4 GHz rises with gm and no code oscillates.
     - high
     - The secondary is written from vss to the drain in the coupling card
       (circuit qtank_xfmr).
     - Row tank_re_zin_falls (bench tank) and the planted fault
       secondary_reversed, which must fail gain_typ. Met at tt.
   * - R2
     - The trial code reached the transconductor gate through a slow
       filter, so the search landed 3 to 7 codes high.
     - high
     - The DAC feeds the transconductor sources and the gates sit at a fixed
       bias. Each trial takes three clocks: code with the quench, gm half a
       clock later while the tail is open, the kick as the tail closes, the
       strobe one clock after the kick, the next quench half a clock after
       the strobe (note: where the search decides).
     - calibrated.valid (lowest oscillating trial within one code of the AC
       zero-damping code) and the logic bench, which checks the sequence
       clock by clock. Both met at tt.
   * - R3
     - Code 0 did not quench a grown oscillation.
     - high
     - Quench turns every DAC source off, the base too, by pulling each
       mirror gate to vdd, and discharges the detector.
     - calibrated.valid at every corner, and the logic bench's check that a
       quench precedes every trial and the final code.
   * - R4
     - The DAC could not hold the threshold codes within the margin window
       over corners.
     - high
     - Base and step are to come from the dac bench at the five corners.
       The first cut (base of 6 units, steps of 50 uA) misses, as the note
       on the DAC range records.
     - Row dac_threshold_code, 8 to 28 at every corner, met in the run
       named in the README: 10.07 (ff_cold) to 24.12 (ss_hot) at the bands
       in use (U2).
   * - R5
     - 45 fF per band step gave a 25.9 MHz step at the fast corner.
     - medium
     - 3.8 um2 of varicap per step, about 38 fF after the control bypass.
     - band_step at every corner.
   * - R6
     - The common mode oscillates first and the rows are differential, so
       the differential bandwidth sits above the back-off.
     - high
     - The calibrated bench prints the zero-damping codes of both modes, and
       the margin is chosen from both.
     - gain and bandwidth at every corner.
   * - R7
     - A common-mode oscillation cancels in v(outp) - v(outn), so an
       oscillating IP passed the differential rows.
     - medium
     - valid also needs the AC agreement and no sustained swing of either
       tank against vdd, or of the difference, in the idle window.
     - calibrated.valid and the planted fault no_back_off, which must fail
       cal_valid_typ.
   * - R8
     - The CI time did not close with separate benches repeating the
       calibration.
     - medium
     - One calibrated bench per corner and sample does calibration, power,
       ring-down, AC and noise.
     - CPU of every bench and of the whole CI run in the README, in units
       of a fixed reference job (X5). The run named there took 28 min of
       wall time on 8 cores, inside the 30 minutes aimed at.
   * - R9
     - A damping fitted from separate blocks could not hold the model to
       1.5 dB.
     - medium
     - The net damping per code comes from an AC run of the assembled tank.
     - model_agreement at tt, met: 0.0015 dB between the model's peak
       gain (14.375 dB) and the transistors' (14.373 dB) at band 9, code 13
       (``signoff sim signoff/qtank.toml model --corner tt`` on commit
       1f1bbf1; note: the Verilog-A model of the stage). The damping is
       read at 7 codes of the assembled tank at 1.08, 1.2 and 1.32 V.

Second review
-------------

Three further cases were found by reading the plan and the specification.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, and status
   * - S1
     - RF present during calibration is amplified by the input pair while a
       trial is judged, and a -30 dBm carrier reads as oscillation, which
       spoils the code.
     - high
     - An nmos switch shorts the two input pins until done; the pins sit at
       vss dc through 20 kohm each, so the switch has the full vdd of vgs
       (6 ohm, about 25 dB below the source). The gates keep their common
       bias, so the kick is still common-mode. A first try on the gates
       failed (note: a gate-side switch does not short the input).
     - The carrier bench was folded into the calibrated bench, whose runs
       at every corner and seed hold a -30 dBm carrier at the input from
       time zero to done, so cal_valid, gain and bandwidth cover the case.
       Row input_short_isolation (the gain that the short removes while
       done is low, tank bench, every corner) guards the switch itself, and
       the planted fault input_short_dropped fails it. Status in the run
       named in the README.
   * - S2
     - Start may rise before the filtered biases have settled, so the
       early trials read low and the final code oscillates.
     - high
     - The ports give a minimum of 500 ns from valid vdd and iref to the
       rise of start, with clk running. At tt the biases settled well
       within that: the bench run on a copy with the wait set to 100 ns
       (signoff sim, bench supply_ramp, tt, 2026-12-24, a copy that still
       had the gate-side switch) also gave a valid calibration at code 14
       (note: supply ramp bench).
     - The supply-ramp bench was folded into the calibrated bench: at each
       of the five corners supply and iref ramp from zero over 100 ns and
       start rises 500 ns later, and cal_valid judges the result. Status in
       the run named in the README.
   * - S3
     - No bench puts the extracted core into the calibrated gain run, so
       the gain row judges the schematic.
     - high
     - The calibrated bench is to include the extracted input pair and
       transconductor netlists in place of the schematics and fail if
       either is missing, once the core is drawn.
     - Built. Every bench simulates the drawn input pair and transconductor
       pair from their merged extractions, and row extracted_core requires
       the calibrated bench to report both as extracted. Status in the run
       named in the README.

Third review
------------

The first cut and the work orders that followed it were read against the
specification and the plan. The cases below held when the landed files were
read. Figures name their runs: ``signoff sim`` runs of 2026-12-24 on the
merged design with both drawn cells extracted, unless another run or note
is named. Status is as of the run named in the
README.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, and status
   * - T1
     - The zero-damping codes that validity and dac.threshold_code use came
       from band 8, while the IP calibrates at the band chosen afterwards.
     - high
     - Both modes are searched again at the chosen band, over the codes near
       the predicted zero, and that sweep gives validity, the operating
       code and the printed threshold code (note: bench decks).
     - Before: at ss_cold the trial code 23 was judged against 25.2 from
       band 8 and failed, while the zero at band 14 was 22.0 (note: DAC
       range). After: the calibrated bench prints the zero of the chosen
       band at every corner; cal_valid and dac_threshold_code.
   * - T2
     - Rows passed on an IP that never calibrated.
     - high
     - A run whose calibration is not valid prints none of the figures
       judged after calibration, and its log lists them.
     - Test tests/test_benches.py on the recorded invalid calibration in
       tests/cases (every trial oscillating, code 0), which prints none of
       them, and on a recorded valid one, which prints all.
   * - T3
     - The AC decks and the transient expanded the analog devices in
       different orders, so one mismatch sample was two circuits.
     - high
     - The IP top instantiates qtank_analog before its pin buffers, and the
       calibrated bench fails when the detector's gain-stage bias, dacref or
       nbias before start differ by more than 0.5 mV between its AC and
       transient netlists. The detector's node was thr until the gain
       stages came in; since then the logic's ripple, amplified on the
       follower and replica gates, shifts thr in the transient by up to
       0.5 mV at ss_cold, which the AC operating point cannot show.
     - The check at every corner and seed. With the old order, tt sample 1
       differed by 1.08 mV on nbias and 0.53 mV on dacref (the detector
       threshold alone, 0.11 mV, would not have caught it).
   * - T4, U1
     - The gm devices had 23 mV of saturation margin at ss_cold and 1.08 V,
       and a vdd-referred gate could not raise it.
     - high
     - Cascodes in their own n-wells tied to their sources, a cascode gate
       that rests near vss at 1.08 V and follows vdd above it, a gbias
       divider that gives the extra supply to the DAC (note: transconductor
       headroom).
     - Row gm_headroom (at least 50 mV, every corner). Before: 23 mV at
       ss_cold. After, with the 320/0.13 transconductor and cascode of the
       ss_hot fix, operating points at the calibrated codes gave 88 mV
       (ss_hot) to 245 mV (ff_cold), and the calibrated bench 217 mV at
       ff_hot. The row stays pending where the calibration is not valid,
       because the bench then does not measure it.
   * - T5
     - Gain was referred to the pins, about 1 dB above the source.
     - medium
     - Gain, bandwidth, the band choice and the band-edge gains are referred
       to the differential EMF of the 100 ohm source.
     - At tt the band choice moved from 9 to 10 with the first cut's
       circuits; gain rows at every corner.
   * - T6
     - Detector offset larger than the trip level.
     - high
     - Detector and comparator sized by area (note: detector offset).
     - Rows detector_trip_spread (30 seeds at tt, each between 0.5 and 1.5
       times nominal) and detector_trip_level. Before: 6 of 30 seeds within
       the window, 7 tripping with the tanks quiet. After: 30 of 30, ratios
       0.84 to 1.49. With the gain stage ahead of the followers (note: a
       gain stage ahead of the oscillation detector) and its replica path
       the nominal is 12.5 mV of tank swing and the 30 seeds give 0.60 to
       1.41. With the trip search's tone started on a breakpoint (note:
       detector bench cost) they give 0.63 to 1.42 in the run named in the
       README.
   * - DAC recovery
     - The DAC reference recovered from a quench in about 30 ns while the
       kick came 25 ns after the release.
     - medium
     - The mirror gates stay on dacref and drain switches turn the groups
       off, so a release does not disturb the reference.
     - Row dac_recovery: at most 0.032 LSB at the kick at every corner
       against 0.25 LSB.
   * - U2
     - A constant-gm reference trades the MOS spread for the resistor's.
     - high
     - Base of 2 units and a unit of about 61 uA at tt, chosen from the
       threshold codes at the four corners that reach zero damping (note:
       DAC range). The reference widened the process part of the span
       rather than narrowing it (44% less current per unit at ss_cold than
       at ff_cold).
     - Row dac_threshold_code, 8 to 28. Before: beyond 31 at ss_hot. After
       the wider transconductor, a base of 1 unit and the recentred tank
       (notes: transconductor headroom at ss_hot, tank tuning range), 9.8 at
       ff_cold to 23.5 at ss_hot at the bands in use. Start-up and loop rows
       dac_reference_startup, dac_reference_ring and dac_reference_settle
       met at every corner.
   * - U3
     - The drawing was to be frozen before the sizes that decide it.
     - medium
     - Each layout script takes its sizes from parameters at its top that
       match the netlist, so a resize is a rerun of the script and LVS.
     - The transconductor pair was redrawn from 160 to 320 um this way, and
       the input pair for its split tail (X1); both cell configurations
       pass DRC and LVS in the run named in the README.
   * - U4
     - The CI-time levers counted transients only, and the extracted core
       was not costed.
     - medium
     - The calibrated transient's step control was studied (note: transient
       step control), AC runs are timed, and the extracted cells are
       simulated with their parallel fingers merged (note: the extracted
       core slowed the calibrated transient).
     - transient_cpu_s and ac_cpu_s in every run. At tt with the first
       cut's circuits 189 s against 608 s; with both cells extracted 1061 s
       unmerged against 502 s merged (first cut's step control). Runs in
       which the tanks ring after done still take 370 to 1200 s (README).
   * - U5
     - The model began at the gates, while the transistors' gain is
       referred to the source EMF: the pins alone cost 0.98 dB of the
       1.5 dB allowed.
     - medium
     - A block run of the transfer from the source EMF to the gates
       against frequency and supply (source halves, pins, input bias with
       the short open, the pair as load), and the model's gain referred to
       the EMF. Errors at the other corners come from ``make
       model-corners`` outside CI, and the datasheet's model view holds
       gain against frequency, code, band and supply and model_agreement.
     - The run of R9 prints -0.16 dB from the EMF to the pins and -0.92 dB
       to the gates at 2.4 GHz, and the model meets model_agreement with
       the input network in it. The other corners are in the datasheet.

Fourth review
-------------

The three-clock trial, the gain stages ahead of the detector and the margin
of 3 codes were reviewed on the design of commit f8ccb27 by working cases
through the logic clock by clock and through short ngspice decks of the
detector testbench and of the analog top with the mismatch models
(2026-12-24). The logic's sequence, the comparator's settling before the
logic reads it, the detector's settling after a quench release at codes up
to 16 and the tanks' loading by the gain stages were worked and held.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, and status
   * - V1
     - A 20 mVpp 10 MHz supply tone tripped the comparator with the tanks
       quiet. The tanks follow vdd while the gain stages' gate bias does
       not, so about a quarter of the tone passed the input coupling, was
       amplified 5.7 times and reached the follower gates, while the
       replica gate followed average. The quiet margin swung by 11.7 mV
       each way against 6.3 mV at tt.
     - high
     - A third gain stage with its input on average drives the replica
       gates through the couplings of eight followers, so the tone reaches
       det and thr alike (note: a gain stage ahead of the oscillation
       detector, section Replica path).
     - Row detector_tone_quiet (detector testbench, quiet tanks, the tone at
       four phases 90 degrees apart, every corner). Before (commit
       f8ccb27's detector): one trip in four at tt and at ss_cold, worst
       margins -3.16 and -6.23 mV. After (commit a467bb2): no trip, worst
       margins 4.88 and 4.56 mV.
   * - V2
     - The logic's ripple (4 mA for 1 ns) just after the strobe took the
       quiet margin to -2.25 mV at tt, code 8, in a deck of the analog top,
       a near-metastable decision that read quiet at the nominal seed. The
       detector testbench has an ideal supply and cannot show it.
     - medium
     - The replica path of V1, because the ripple reaches the tanks through
       the supply as the tone does.
     - The calibrated bench, which holds the package, the decap and the
       ripple, at five corners and three seeds each in CI and 20 seeds at
       tt (make mismatch). Not in the detector testbench. Every one of
       those 40 runs found a valid code (CI run of commit 5b3b08c, make
       mismatch on commit 81ca3f6).
   * - V3
     - With a margin of 3 codes and the decision point at or just below the
       zero, the common mode keeps 2.0 to 3.0 codes of damping at the final
       code, against the plan's 3. At band 8 the common-mode zero moves
       about 0.076 code/K, so roughly 30 K of warming after calibration
       would let the common mode oscillate.
     - medium
     - Margin 3 kept, because a margin of 4 leaves ff_cold near 12 dB (note:
       where the search decides, section Margin). The plan's 3 codes of
       damping become 2.
     - Rows ringdown, ringdown_mismatch and the idle check of cal_valid.
       The drift record (``make drift``) gives the fall at the code that
       AC predicts at each corner; the datasheet (section Temperature
       drift after calibration) says when the IP must be calibrated again.
   * - V4
     - At ss_hot the trial 0.01 code below the zero rang at 17.7 mV at the
       strobe against a trip of 17.34 mV. A seed that raised the trip by
       4.6 mV would move the decision 0.17 code above the zero, and the
       search would be invalid whenever the zero's fractional part was
       above about 0.83.
     - medium
     - No change beyond V1, which lowered the trip at tt from 14.1 to
       12.6 mV.
     - cal_valid at three seeds at each corner in CI, and make mismatch at
       tt. In the CI run of commit 5b3b08c the ss_hot runs decided within
       0.13 code below and 0.71 code above the zero, all valid.
   * - V5
     - The gain stages are short of headroom at the hot corners (cascode
       V_DS 0.205 V at ff_hot, amplifier V_DS 0.21 V at ss_hot), which
       raises the trip there to 15.7 and 17.3 mV.
     - low
     - None. The trip stays inside the row's 6.25 to 18.75 mV.
     - Row detector_trip_level at every corner.

Fifth review
------------

The corners and views were reviewed on the design of commit ced256f, with a
clean-clone CI run alone on an unloaded 8-core host and further calibrated
runs outside CI whose waveforms were read (2026-12-25). Every calibrated run
of that CI run was valid.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, and status
   * - X1
     - The ring-down residual at the mismatch seeds is the output's DC
       offset: at tt sample 2 the window 150 to 350 ns after the burst has
       a mean of -0.436 mV within its 0.548 mV peak, and one further seed
       at tt gave 0.954 mV, of which 0.920 mV was offset, against the 1 mV
       of ringdown_mismatch.
     - high
     - The offset is the difference of the input devices' drain currents
       times the primary's 4.83 ohm. 79% of its variance came from the
       kit's gate-length draw of M1 and M2 (2 nm a device, whatever its
       area), 20% from their threshold draw (note: output offset). The
       tail is split so that each input device's current is set by a tail
       half of 288/0.5, and 11 pF of cap_cmim joins the two sources at RF
       (note: split tail). The calibrated bench prints offset_mv, and the
       datasheet gives it for every calibrated run.
     - Before: 30 seeds at tt, operating points, s.d. 0.30 mV, at most
       0.73 mV. After: s.d. 0.043 mV, at most 0.099 mV; calibrated runs at
       tt and ff_hot with three seeds each gave residuals of 0.045 to
       0.126 mV (note: split tail). ringdown_mismatch in the run named in
       the README: met, 0.039 to
       0.126 mV over the five corners and 15 seeds, with offsets of -0.100
       to +0.063 mV at the seeds.
   * - X2
     - Stale statuses in this table (R4, R8, S1 to S3, U3, V3, V5).
     - low
     - Each brought to the design as it stands and to the run named in the
       README.
     - This table.
   * - X3
     - qtank/benches.py and qtank/model.py imported each other.
     - low
     - The calibration helpers sit in qtank/calibration.py, which both
       import.
     - The test suite imports both modules, and the model bench ran at tt
       on the new layout of the code (run named in the README).
   * - X4
     - The README's CI figures came from a run that shared its machine
       with the records.
     - medium
     - The README gives one clean-clone run alone on its machine, in
       seconds and in units of the reference job measured on the same
       host just before it.
     - README, section CI time.
   * - X5
     - The CI run did not fit its 120 minutes on a slower host: the spec
       check alone was about 71 units of its reference job, and the fault
       coupling_too_low ran 1,717 s of transient after it.
     - high
     - The levers, each in a note: the supply-tone and two-tone windows
       alone under the spectral step control (notes: supply-tone step
       control, two-tone levels), searches in place of sweeps for the
       damping, the band and the zero at the chosen band, and a shorter
       detector trip search with the mismatch samples running the search
       alone (note: searches), the powered start of the benches after
       calibration and of the mismatch samples (note: powered start), the
       faults aimed at AC rows (coupling_too_low at dac_threshold_code,
       input_short_dropped at the new row input_short_isolation), AC runs
       that set the pins with ``alter`` (note: cost of the AC runs),
       detector trials without reloads and without the previous trial
       (note: detector bench cost) and two-tone windows of 100 ns (note:
       two-tone levels). The calibrated transient itself was studied
       again and kept (note: transient step control, section The final
       circuit).
     - The clean-clone CI run of commit 6ee2143 took 20 min of wall
       time. Its spec check summed 40.4 units of the reference job
       (46.6 for the same work in the run of commit c093640 an hour
       earlier), its longest run was 1.53 units (band_edges) and its
       longest fault 0.39 units (coupling_too_low). The bars of 2 and 1
       units are met; the bar of 40 is not, and stands in
       signoff/pending with the attempts in the note on the CI time
       budget (README, section CI time).
