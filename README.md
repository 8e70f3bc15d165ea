elevated-q-tank
===============

elevated-q-tank is a 2.4 GHz differential band-pass gain stage on IHP SG13G2,
built from sg13_lv devices on a 1.2 V supply that it shares with logic. A
common-source input pair drives two tanks. Each tank is the primary of a
transformer with a switched varicap bank across it, and a cascode pmos
transconductor drives the secondary so that the mutual inductance cancels most
of the coil loss (the transformer based active inductance of Scandurra and
Ciofi, "Design of transformer based CMOS active inductances", Section 2). At
start-up a successive-approximation loop finds the lowest transconductor code
at which the tanks oscillate and backs off by a fixed margin of 3 codes, which
leaves a high but stable Q. Each trial quenches the tanks, loads the trial
code, kicks them by cycling the input pair's tail for one clock and reads
the oscillation detector one clock after the tail closes, when a code just
past the zero damping still rings above the detector's trip of about 13 mV
of tank swing and a code below it has decayed.

| Document or view | Where | What it holds |
|---|---|---|
| Datasheet | [doc/datasheet.md](doc/datasheet.md) | description, ports, operating conditions, every row by view (model, schematic, extracted core) with min, typ, max, limit, status and run, the calibration at each corner, plots, drift and stretch rows |
| Transistor level | circuit/ | one SPICE subcircuit a block, simulated by the benches in bench/ |
| Verilog-A model | model/qtank.va | gain against frequency, gain code, band and supply (note: the Verilog-A model of the stage) |
| Calibration logic | rtl/qtank_cal.sv, flow/ | the RTL, its Icarus benches, and its run through the kit's OpenROAD flow (note: the calibration logic through the stock OpenROAD flow) |
| Layout | layout/ | Magic scripts of the drawn input pair and transconductor pair |
| Design review | doc/design_review.rst | each review finding, its fix and the run that covers it |

```
            vdd                 vdd                          vdd
             |                   |                            |
  inp -||- M1 ------+------ outp --- L1 ====k 0.8==== L2 ... gm DAC -> pmos source (bypassed)
  inn -||- M2 ----+-|------ outn     |                |       pmos gate <-||- outp
             |    | |                varicaps          +---- cascode drain
        tail + kick |                (band[3:0])      vss
                    +-> follower envelope detector -> StrongARM -> calibration logic
                                              logic -> code[4:0], quench, kick, strobe
```

Results
-------

The figures below come from the clean-clone CI run of commit 5b3b08c
(`.ci/run` with an empty HOME, started 2026-12-24 18:20 UTC), whose
`signoff run signoff/qtank.toml` calibrates at the five corners and at
three fixed mismatch seeds at each, with both drawn cells simulated from
their extractions and the logic in the loop through ngspice's d_cosim.
Every run starts from the hardest start that the ports allow: supply and
iref ramp from zero over 100 ns, start rises 500 ns later, and a -30 dBm
carrier stands at the input from time zero until done. Gain, bandwidth and
noise figure are referred to the differential EMF of the 100 ohm source. A
run whose calibration is not valid prints none of the figures judged after
calibration. CPU seconds are those of one thread on a loaded machine.

| Corner | Band | Trials (code:oscillates) | Code | AC zero (common mode) | Valid | Gain | -3 dB bandwidth | Noise figure | Residual | Power | Transient CPU s | AC CPU s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 9 | 16:1 8:0 12:0 14:0 15:0 | 13 | 15.31 | yes | 14.4 dB | 205 MHz | 5.1 dB | 0.043 mV | 8.3 mW | 159 | 59 |
| tt seed 1 | 9 | 16:1 8:0 12:0 14:0 15:0 | 13 | 15.78 | yes | 13.9 dB | 215 MHz | 5.1 dB | 0.171 mV | 8.1 mW | 167 | 72 |
| tt seed 2 | 10 | 16:1 8:0 12:0 14:0 15:0 | 13 | 15.51 | yes | 14.3 dB | 215 MHz | 5.0 dB | 0.548 mV | 8.1 mW | 178 | 65 |
| tt seed 3 | 9 | 16:1 8:0 12:0 14:0 15:1 | 12 | 14.77 | yes | 13.9 dB | 222 MHz | 5.0 dB | 0.144 mV | 8.3 mW | 170 | 61 |
| ss_cold | 14 | 16:0 24:1 20:1 18:1 17:1 | 14 | 16.79 | yes | 15.1 dB | 198 MHz | 4.2 dB | 0.044 mV | 5.9 mW | 190 | 81 |
| ss_cold seed 1 | 13 | 16:0 24:1 20:1 18:1 17:0 | 15 | 17.62 | yes | 15.4 dB | 189 MHz | 4.3 dB | 0.168 mV | 5.9 mW | 194 | 81 |
| ss_cold seed 2 | 14 | 16:0 24:1 20:1 18:1 17:0 | 15 | 17.39 | yes | 15.8 dB | 190 MHz | 4.1 dB | 0.512 mV | 6.0 mW | 202 | 72 |
| ss_cold seed 3 | 13 | 16:0 24:1 20:1 18:1 17:1 | 14 | 16.36 | yes | 15.6 dB | 190 MHz | 4.1 dB | 0.140 mV | 6.0 mW | 192 | 66 |
| ss_hot | 13 | 16:0 24:1 20:0 22:0 23:0 | 21 | 24.13 | yes | 14.2 dB | 198 MHz | 6.1 dB | 0.044 mV | 7.7 mW | 157 | 71 |
| ss_hot seed 1 | 13 | 16:0 24:0 28:1 26:1 25:1 | 22 | 24.79 | yes | 14.5 dB | 190 MHz | 6.2 dB | 0.239 mV | 7.6 mW | 172 | 67 |
| ss_hot seed 2 | 13 | 16:0 24:0 28:1 26:1 25:1 | 22 | 24.81 | yes | 14.5 dB | 195 MHz | 6.1 dB | 0.642 mV | 7.7 mW | 180 | 76 |
| ss_hot seed 3 | 13 | 16:0 24:1 20:0 22:0 23:0 | 21 | 23.29 | yes | 14.8 dB | 187 MHz | 6.0 dB | 0.184 mV | 7.8 mW | 177 | 71 |
| ff_cold | 5 | 16:1 8:0 12:1 10:1 9:0 | 7 | 10.09 | yes | 12.9 dB | 256 MHz | 4.2 dB | 0.037 mV | 8.9 mW | 176 | 56 |
| ff_cold seed 1 | 5 | 16:1 8:0 12:1 10:0 11:1 | 8 | 10.43 | yes | 13.9 dB | 226 MHz | 4.3 dB | 0.143 mV | 8.8 mW | 185 | 63 |
| ff_cold seed 2 | 5 | 16:1 8:0 12:1 10:0 11:1 | 8 | 10.36 | yes | 14.1 dB | 228 MHz | 4.2 dB | 0.484 mV | 8.9 mW | 190 | 59 |
| ff_cold seed 3 | 5 | 16:1 8:0 12:1 10:1 9:0 | 7 | 9.73 | yes | 13.4 dB | 249 MHz | 4.1 dB | 0.133 mV | 9.1 mW | 196 | 56 |
| ff_hot | 5 | 16:1 8:0 12:0 14:0 15:1 | 12 | 14.71 | yes | 13.1 dB | 231 MHz | 6.0 dB | 0.036 mV | 11.2 mW | 160 | 58 |
| ff_hot seed 1 | 5 | 16:1 8:0 12:0 14:0 15:1 | 12 | 15.12 | yes | 12.7 dB | 240 MHz | 6.0 dB | 0.174 mV | 10.9 mW | 169 | 58 |
| ff_hot seed 2 | 5 | 16:1 8:0 12:0 14:0 15:1 | 12 | 14.99 | yes | 12.9 dB | 240 MHz | 5.9 dB | 0.599 mV | 11.0 mW | 173 | 57 |
| ff_hot seed 3 | 5 | 16:1 8:0 12:0 14:0 15:1 | 12 | 14.21 | yes | 13.7 dB | 220 MHz | 5.9 dB | 0.158 mV | 11.3 mW | 170 | 58 |

Every run found a valid code in 20 clocks. The lowest oscillating trial
lies between 0.13 codes below and 0.79 codes above the zero damping that AC
finds at the chosen band, and the code is that trial less 3. Over these
runs and the 20 seeds of the mismatch record below, trials 0.09 to 0.13
codes below the zero read oscillating, and every trial from 0.19 codes below
it read quiet except one at 0.53 (tt seed 17), so the decision lies between
about 0.1 and 0.2 code below the zero (note: where the search decides). The
gain is lowest at the fast corners (12.7 dB at ff_hot seed 1), where the
margin was set (same note, section Margin).

Mismatch record. `make mismatch` (the calibrated bench at tt for 20 fixed
seeds, two runs at a time) on commit 81ca3f6 (2026-12-24) found a valid
code at all 20 seeds: code 12 or 13, gain 13.2 to 14.6 dB (standard
deviation 0.30 dB), bandwidth 203 to 239 MHz, noise figure 4.96 to 5.2 dB,
residual 0.065 to 0.77 mV (the row allows 1 mV), power 7.8 to 8.6 mW. The
transient took 172 to 206 s of CPU and the AC and noise runs 59 to 68 s
for each seed.

| Corner | Band | Trials (code:oscillates) | Code | AC zero (common mode) | Valid | Gain | -3 dB bandwidth | Noise figure | Residual | Power |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 9 | 16:1 8:0 12:0 14:0 15:0 | 13 | 15.31 | yes | 14.4 dB | 205 MHz | 5.1 dB | 0.043 mV | 8.3 mW |
| tt seed 1 | 9 | 16:1 8:0 12:0 14:0 15:0 | 13 | 15.78 | yes | 13.9 dB | 215 MHz | 5.1 dB | 0.171 mV | 8.1 mW |
| tt seed 2 | 10 | 16:1 8:0 12:0 14:0 15:0 | 13 | 15.51 | yes | 14.3 dB | 215 MHz | 5.0 dB | 0.548 mV | 8.1 mW |
| tt seed 3 | 9 | 16:1 8:0 12:0 14:0 15:1 | 12 | 14.77 | yes | 13.9 dB | 222 MHz | 5.0 dB | 0.144 mV | 8.3 mW |
| tt seed 4 | 9 | 16:1 8:0 12:0 14:0 15:0 | 13 | 15.49 | yes | 14.1 dB | 210 MHz | 5.1 dB | 0.302 mV | 8.3 mW |
| tt seed 5 | 9 | 16:1 8:0 12:0 14:0 15:0 | 13 | 15.88 | yes | 13.7 dB | 215 MHz | 5.2 dB | 0.065 mV | 7.8 mW |
| tt seed 6 | 10 | 16:1 8:0 12:0 14:0 15:0 | 13 | 15.66 | yes | 14.0 dB | 212 MHz | 5.2 dB | 0.153 mV | 8.2 mW |
| tt seed 7 | 9 | 16:1 8:0 12:0 14:0 15:0 | 13 | 15.22 | yes | 14.6 dB | 208 MHz | 5.0 dB | 0.184 mV | 8.6 mW |
| tt seed 8 | 9 | 16:1 8:0 12:0 14:0 15:0 | 13 | 15.30 | yes | 14.4 dB | 205 MHz | 5.1 dB | 0.456 mV | 8.3 mW |
| tt seed 9 | 9 | 16:1 8:0 12:0 14:0 15:1 | 12 | 14.50 | yes | 14.0 dB | 215 MHz | 5.1 dB | 0.686 mV | 8.4 mW |
| tt seed 10 | 9 | 16:1 8:0 12:0 14:0 15:0 | 13 | 15.34 | yes | 14.2 dB | 205 MHz | 5.2 dB | 0.103 mV | 7.9 mW |
| tt seed 11 | 9 | 16:1 8:0 12:0 14:0 15:0 | 13 | 15.19 | yes | 14.4 dB | 203 MHz | 5.1 dB | 0.208 mV | 8.3 mW |
| tt seed 12 | 9 | 16:1 8:0 12:0 14:0 15:0 | 13 | 15.86 | yes | 13.9 dB | 218 MHz | 5.1 dB | 0.542 mV | 8.2 mW |
| tt seed 13 | 9 | 16:1 8:0 12:0 14:0 15:0 | 13 | 15.40 | yes | 14.2 dB | 208 MHz | 5.2 dB | 0.278 mV | 8.0 mW |
| tt seed 14 | 9 | 16:1 8:0 12:0 14:0 15:0 | 13 | 15.73 | yes | 14.0 dB | 215 MHz | 5.1 dB | 0.481 mV | 8.3 mW |
| tt seed 15 | 10 | 16:1 8:0 12:0 14:0 15:0 | 13 | 15.66 | yes | 14.0 dB | 212 MHz | 5.2 dB | 0.389 mV | 8.0 mW |
| tt seed 16 | 10 | 16:1 8:0 12:0 14:0 15:1 | 12 | 14.97 | yes | 13.6 dB | 228 MHz | 5.1 dB | 0.287 mV | 8.1 mW |
| tt seed 17 | 9 | 16:1 8:0 12:0 14:0 15:1 | 12 | 15.53 | yes | 13.2 dB | 239 MHz | 5.0 dB | 0.328 mV | 8.1 mW |
| tt seed 18 | 9 | 16:1 8:0 12:0 14:0 15:0 | 13 | 15.40 | yes | 14.3 dB | 205 MHz | 5.2 dB | 0.293 mV | 8.4 mW |
| tt seed 19 | 9 | 16:1 8:0 12:0 14:0 15:0 | 13 | 15.69 | yes | 14.1 dB | 215 MHz | 5.0 dB | 0.768 mV | 8.4 mW |
| tt seed 20 | 9 | 16:1 8:0 12:0 14:0 15:0 | 13 | 15.37 | yes | 14.2 dB | 206 MHz | 5.2 dB | 0.132 mV | 8.3 mW |

Figures that do not depend on validity, from the same CI run at the five
corners:

| Figure | Value | Limit |
|---|---|---|
| Zero-damping code at the band in use | 10.1 (ff_cold) to 24.1 (ss_hot) | 8 to 28 (own row) |
| Largest band step | 15.3 (ss_hot) to 20.6 MHz (ff_cold) | at most 25 MHz |
| Stretch: gain at 2.3 and 2.5 GHz after calibration | 12.97 to 15.68 dB and 12.71 to 13.89 dB | at least 12 dB |
| Sidebands of a -40 dBm carrier under a 20 mVpp 10 MHz supply tone | -45.2 to -37.7 dBc, each run calibrated under the tone | at most -30 dBc |
| Transconductor headroom V_SD - V_dsat at the calibrated code | 85 (ss_hot) to 242 mV | at least 50 mV (own row) |
| Transconductor current at the kick against settled | at most 0.043 LSB (ss_cold) | 0.25 LSB (own row) |
| DAC reference start-up after the supply ramp | 109 to 219 ns | 500 ns (own row) |
| DAC reference loop after a 30 mV supply step | no ringing, settled in 13.4 to 16.2 ns | 10%, 20 ns (own rows) |
| Detector trip, tank swing | 10.8 (ff_cold) to 15.9 mV (ss_hot) | 6.25 to 18.75 mV (own row) |
| Detector trip over 30 seeds at tt | 0.60 to 1.41 times the nominal 12.5 mV | 0.5 to 1.5 (own row) |
| Detector with quiet tanks under a 20 mVpp 10 MHz supply tone | no trip at four phases, every corner | none (own row) |

The stretch row iip3 has no figure, because the two-tone bench reads an
IM3 slope of 0.25 dB/dB at tt, outside the linear region. Every crossing of
process, passives, supply and temperature meets the dac, band and detector
rows (note: range crossings). The planted faults secondary_reversed,
no_back_off and input_short_dropped are each caught in the same run.

The drawn cells pass their own configurations (DRC in the kit's KLayout
deck, LVS by Magic and netgen, the kit rules LU.b and wide-metal spacing by
the project's script, and each cell's planted layout fault):

| Cell | Area | Row on the cell alone |
|---|---|---|
| qtank_input_pair | 1639 um2 | gm of each device 20.6 mS at tt (at least 20 mS) |
| qtank_gm_pair | 3398 um2 | gm of each transconductor at the tt calibrated current 9.6 mS (at least 6.4 mS) |

![input pair](doc/layout_qtank_input_pair.png)
![transconductor pair](doc/layout_qtank_gm_pair.png)

CPU time of the benches in the same CI run (one thread each): calibrated
157 to 202 s for the transient and 56 to 81 s for its AC and noise runs
over the corners and seeds, supply_tone 620 to 718 s for its transient and
53 to 80 s of AC, band_edges 254 to 343 s and 77 to 90 s, band 44 to 58 s,
dac 46 to 72 s, tank 5.4 s of AC at tt. The benches that print no CPU
time were timed at tt alone with `/usr/bin/time signoff sim
signoff/qtank.toml BENCH --corner tt --samples 0 -j 1` on commit 4e4638b
(user time): detector 67 s for one run (the 30-seed row runs it 31 times),
dac_recovery 29 s, dac_reference_step 5 s. The two-tone bench, which stops
on its IM3 slope and prints no figure, was not timed. The whole CI run took 40 min 31 s of wall time on 8 cores
and 14 284 s of user CPU, and ended with SIGNOFF OPEN for qtank (open: the
model and the logic flow rows on the pending list) and SIGNOFF PASS for
both drawn cells.

Ports
-----

| Port | Direction | Description |
|---|---|---|
| inp, inn | in | RF from a 100 ohm differential source at 0 V dc or through coupling capacitors; AC-coupled on chip, held at vss dc through 20 kohm, and shorted together by an on-chip switch until done |
| outp, outn | out | RF into the next stage, DC at vdd |
| vdd, vss | supply | 1.08 to 1.32 V |
| iref | in | 50 uA reference current into the IP |
| clk | in | 20 MHz calibration clock |
| start | in | low holds the logic in reset, quenched at code 0; a rise starts one calibration. It must rise at least 500 ns after vdd and iref are valid, with clk running while it is low |
| band[3:0] | in | varicap band code; a higher code gives a higher frequency |
| code[4:0] | out | calibrated gain code, held while start is high |
| done | out | high once the code is final |

Use
---

These two commands set up the Python packages, build the logic and run on a
fresh machine with the tools listed below:

```
make calibrated   # the calibrated bench at typical: band choice, calibration, ring-down, AC, noise
make check        # what CI runs: pytest, the logic benches, then signoff run on each configuration
```

Other targets:

| Target | What it does | In CI |
|---|---|---|
| `make layout`, `make extract` | the drawn cells into build/layout, and their merged extractions into build/extracted/merged | yes, through `make build` |
| `make flow` | the calibration logic through the kit's OpenROAD flow at 20 MHz into build/flow | yes, through `make build` |
| `make model` | the Verilog-A model compiled by OpenVAF into build/model/qtank.osdi | yes, through `make build` |
| `make layout-png`, `make flow-png` | the pictures of the drawn cells and of the routed logic in doc/ | no |
| `make model-corners` | the model bench at the five corners into build/model-corners | no |
| `make model-sweeps` | gain against code and supply from the model at tt, with transistor points; plots in doc/figures | no |
| `make mismatch` | the calibrated bench at tt for 20 fixed seeds into build/mismatch | no |
| `make drift` | the temperature drift after calibration at the five corners into build/drift | no |
| `make crossings` | the dac, band and detector benches at the 16 crossings of process, passives, supply and temperature | no |
| `make datasheet RUN=FOLDER` | doc/datasheet.md and its plots from a signoff run folder (default build/signoff/qtank) and the records above | no |

Required tools: ngspice 45 with XSPICE, d_cosim (ivlng) and OSDI, OpenVAF,
Icarus Verilog, Magic, netgen and KLayout for the drawn cells, Yosys,
OpenROAD, OpenSTA and OpenROAD-flow-scripts (FLOW_HOME) for the logic,
Python 3.11 with the packages in requirements.txt, the IHP SG13G2 kit under
PDK_ROOT, and `signoff`, the project's sign-off command. Only a run whose last
line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failure
is on the pending list.

Layout
------

| Path | Contents |
|---|---|
| circuit/ | one SPICE subcircuit a block; qtank_analog and qtank are the levels above |
| bench/ | the benches as plain ngspice decks, the configuration of the range crossings and that of the records (drift) |
| model/ | the Verilog-A model and the script of its sweep plots |
| flow/ | the OpenROAD flow's configuration, constraints, timing script and picture script |
| layout/ | the Magic scripts of the drawn cells (qtank_input_pair, qtank_gm_pair) |
| rtl/ | the calibration logic and its Icarus benches |
| qtank/ | bench drivers and measurement code (Python) |
| signoff/ | the configurations (qtank and one for each drawn cell), the locked limits and the pending list |
| tests/ | pytest tests, cases and planted faults |
| doc/ | the datasheet and its figures, the design review table, and a note on each design failure (doc/notes) |
