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
at which the tanks oscillate and backs off by a fixed margin of 5 codes, which
leaves a high but stable Q.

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

Results at typical
------------------

Typical corner (tt, 1.2 V, 27 C), schematic with estimated wire loads, the
logic in the loop through ngspice's d_cosim. Gain is the differential voltage
gain from the input pins to the output pins with the bench's load (100 fF on
each output and 5 kohm across them).

The figures come from the clean-clone CI run (`.ci/run`, empty HOME) of
commit 543519f, started on 2026-12-24 at 02:33 UTC; its calibrated bench at
tt also ran the three fixed-seed mismatch samples.

| Figure | Value | Limit |
|---|---|---|
| Gain at 2.4 GHz after calibration | 17.4 dB | at least 12 dB |
| Peak gain | 17.5 dB at 2406.9 MHz | |
| -3 dB bandwidth | 131 MHz | 60 to 300 MHz |
| Noise figure at 2.4 GHz, estimated from .noise | 5.6 dB | at most 9 dB |
| Supply power after calibration | 6.58 mW | at most 11 mW |
| Clocks from start to done | 25 | at most 32 |
| Calibration valid | yes, code 14 at band 9 (trials 16:0, 24:1, 20:1, 18:0, 19:1) | |
| Zero-damping code, common and differential mode (AC, input shorted as in the trials) | 18.4, 26.1 | |
| Ring-down residual, 150 to 350 ns after the burst | 0.29 uV (nominal), 0.13 to 0.39 mV (three mismatch samples) | at most 1 mV |
| Calibration with a -30 dBm carrier at the pins from time zero | valid, code 14, 17.4 dB, 131 MHz | own rows |
| Calibration after a 100 ns supply and iref ramp from zero, start 500 ns later | valid, code 14, 25 clocks | own row |
| Sidebands under a 20 mVpp 10 MHz supply tone | -39.0 dBc | at most -30 dBc |
| Largest band step | 17.6 MHz over 2276.7 to 2507.2 MHz | at most 25 MHz |
| Gain at 2.3 and 2.5 GHz through the band codes | 18.1 dB, 16.9 dB | stretch, at least 12 dB |
| CPU time of one calibrated run | 517 s for the 2.3 us transient; the AC and noise runs around it were not timed | |
| CPU time of the whole CI run | 22 779 s (22 544 s user, 235 s system), 60 min 25 s of wall time on 8 cores | |

Calibration is valid at tt alone. At ss_cold, ff_cold and ff_hot the lowest
oscillating trial lies 2 to 4 codes from the zero damping that AC finds, at
ss_hot no trial oscillates (see the note on the DAC range), and two of the three
mismatch samples at tt are not valid; so the calibration and gain rows at
every corner stay in signoff/pending. The whole CI run takes about twice the 30
minutes that the specification aims at; the calibrated bench with its
mismatch samples at five corners is most of it.

Every figure at every corner, and what is still unmet, is in the table that
`signoff run` prints; signoff/pending lists each unmet row and each part not
built yet.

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
make check        # what CI runs: pytest, the logic benches, then signoff run whole
```

Required tools: ngspice 45 with XSPICE and d_cosim (ivlng), Icarus Verilog,
Python 3.11 with the packages in requirements.txt, the IHP SG13G2 kit under
PDK_ROOT, and `signoff`, the project's sign-off command. Only a run whose last
line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failure
is on the pending list.

Layout
------

| Path | Contents |
|---|---|
| circuit/ | one SPICE subcircuit a block; qtank_analog and qtank are the levels above |
| rtl/ | the calibration logic and its Icarus benches |
| qtank/ | bench drivers and measurement code (Python) |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | pytest tests, cases and planted faults |
| doc/ | the design review table and a note on each design failure |
