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

The figures below come from `signoff sim signoff/qtank.toml calibrated
--corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0` on commit bb60be3
(2026-12-24), with both drawn cells simulated from their extractions and the
logic in the loop through ngspice's d_cosim. Every run starts from the
hardest start that the ports allow: supply and iref ramp from zero over
100 ns, start rises 500 ns later, and a -30 dBm carrier stands at the input
from time zero until done. Gain, bandwidth and noise figure are referred to
the differential EMF of the 100 ohm source. A run whose calibration is not
valid prints none of the figures judged after calibration.

| Corner | Band | Trials (code:oscillates) | Code | AC zero (common mode) | Valid | Gain | -3 dB bandwidth | Noise figure | Residual | Power |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 9 | 16:1 8:0 12:0 14:0 15:0 | 12 | 14.90 | no | | | | | |
| ss_cold | 13 | 16:0 24:1 20:1 18:1 17:0 | 14 | 16.59 | no | | | | | |
| ss_hot | 13 | 16:0 24:0 28:1 26:1 25:1 | 21 | 23.46 | no | | | | | |
| ff_cold | 5 | 16:1 8:0 12:1 10:0 11:1 | 7 | 9.79 | no | | | | | |
| ff_hot | 5 | 16:1 8:0 12:0 14:0 15:1 | 11 | 14.14 | yes | 12.6 dB | 248 MHz | 5.9 dB | 0.035 mV | 9.0 mW |

The calibration is valid at ff_hot alone. At the other corners the lowest
oscillating trial lies 1.1 to 1.5 codes above the zero damping that AC finds
at the chosen band, one code more than validity allows: near the zero the
kicked tank settles to a limit cycle smaller than the detector's trip level
of about 38 mV within the two clocks before the strobe (notes: a trial just
past the zero stays quiet at ff_hot, detector trip level). The detector has
since gained a cascode gain stage ahead of each follower and trips at 10.4
to 14.9 mV of tank swing over the corners (note: a gain stage ahead of the
oscillation detector). The calibrated runs have not been repeated on it,
nor on the shorter trial that it is designed for. The mismatch
samples were not run for this table, and `make mismatch` (20 seeds at tt)
has not been run on this design. Every row that these runs miss stands in
signoff/pending.

Figures that do not depend on validity, from `signoff sim
signoff/qtank.toml band dac tank dac_recovery dac_reference_step
--samples 0` on commit bb60be3 at the five corners:

| Figure | Value | Limit |
|---|---|---|
| Zero-damping code at the band in use | 9.8 (ff_cold) to 23.5 (ss_hot) | 8 to 28 (own row) |
| Largest band step | 15.6 (ss_hot) to 21.1 MHz (ff_cold) | at most 25 MHz |
| Band range | 2223 to 2436 MHz at ss_cold, 2326 to 2597 MHz at ff_cold | |
| Re(Zin) of one active inductor at 2.4 GHz, code 0 to 28, tt | 4.74 to -2.82 ohm, falling at every step | own row |
| Transconductor current at the kick against settled | at most 0.043 LSB (ss_cold) | 0.25 LSB (own row) |
| DAC reference start-up after the supply ramp | 109 to 219 ns | 500 ns (own row) |
| DAC reference loop after a 30 mV supply step | no ringing, settled in 13.4 to 16.2 ns | 10%, 20 ns (own rows) |

The drawn cells pass their own configurations (DRC in the kit's KLayout
deck, LVS by Magic and netgen, the kit rules LU.b and wide-metal spacing by
the project's script, and each cell's planted layout fault):

| Cell | Area | Row on the cell alone |
|---|---|---|
| qtank_input_pair | 1639 um2 | gm of each device 20.6 mS at tt (at least 20 mS) |
| qtank_gm_pair | 3398 um2 | gm of each transconductor at the tt calibrated current 9.6 mS (at least 6.4 mS) |

![input pair](doc/layout_qtank_input_pair.png)
![transconductor pair](doc/layout_qtank_gm_pair.png)

CPU time of the benches at tt on commit bb60be3 (one thread each, shared
machine): calibrated 165 s for the transient and 60 s for its AC and noise
runs (165 to 204 s and 54 to 71 s over the five corners), band 48 s, dac
56 s, tank 5 s, detector about 20 s a run (35 runs with its 30 seeds).
The whole CI run (`.ci/run` in a clean clone with an empty HOME, commit
11fb6cc, started 2026-12-24 10:32 UTC) took 41 min 0 s of wall time on
8 cores and 13 766 s of user CPU, and ended with SIGNOFF OPEN for qtank and
SIGNOFF PASS for both drawn cells. The per-bench CPU seconds at the other
corners, the mismatch samples and the detector's 30 seeds were not taken
from that run.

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

Other targets: `make layout` and `make extract` (the drawn cells into
build/layout and their merged extractions into build/extracted/merged),
`make layout-png` (the pictures in doc/), `make crossings` (the dac, band and
detector benches at the 16 crossings of process, passives, supply and
temperature)
and `make mismatch` (the calibrated bench at tt for 20 fixed seeds). None of
these last three is part of CI.

Required tools: ngspice 45 with XSPICE and d_cosim (ivlng), Icarus Verilog,
Magic and netgen for the drawn cells,
Python 3.11 with the packages in requirements.txt, the IHP SG13G2 kit under
PDK_ROOT, and `signoff`, the project's sign-off command. Only a run whose last
line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failure
is on the pending list.

Layout
------

| Path | Contents |
|---|---|
| circuit/ | one SPICE subcircuit a block; qtank_analog and qtank are the levels above |
| bench/ | the benches as plain ngspice decks, and the configuration of the range crossings |
| layout/ | the Magic scripts of the drawn cells (qtank_input_pair, qtank_gm_pair) |
| rtl/ | the calibration logic and its Icarus benches |
| qtank/ | bench drivers and measurement code (Python) |
| signoff/ | the configurations (qtank and one for each drawn cell), the locked limits and the pending list |
| tests/ | pytest tests, cases and planted faults |
| doc/ | the design review table and a note on each design failure |
