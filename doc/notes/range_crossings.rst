Range crossings
===============

The dac and band benches were run once at the 16 crossings that the
specification's ranges allow: ss and ff transistors, each with wcs and bcs
passives, at 1.08 and 1.32 V and at -20 and 85 C (``make crossings``, which
runs ``signoff sim bench/crossings.toml dac band`` at every crossing, on
commit bb60be3, 2026-12-24). Both drawn cells were simulated from their
extractions. The band is the one chosen for 2.4 GHz, and the threshold code
is the common mode's zero-damping code at that band.

================  ====  =========  ============  =============  ==========
Crossing          Band  Threshold  Lowest (MHz)  Highest (MHz)  Step (MHz)
================  ====  =========  ============  =============  ==========
ff_bcs_1v08_85    5     16.79      2327.9        2582.6         19.7
ff_bcs_1v08_m20   5     11.94      2324.3        2588.0         20.5
ff_bcs_1v32_85    5     14.14      2325.7        2586.7         20.2
ff_bcs_1v32_m20   5     9.79       2325.9        2596.7         21.1
ff_wcs_1v08_85    13    20.80      2208.3        2426.0         16.6
ff_wcs_1v08_m20   13    15.14      2201.4        2426.1         17.2
ff_wcs_1v32_85    13    17.69      2206.0        2428.8         17.0
ff_wcs_1v32_m20   13    12.47      2201.6        2431.9         17.7
ss_bcs_1v08_85    4     19.39      2349.6        2589.9         18.4
ss_bcs_1v08_m20   4     13.16      2346.6        2596.7         19.2
ss_bcs_1v32_85    4     15.25      2346.7        2594.3         19.0
ss_bcs_1v32_m20   3     10.44      2349.3        2607.8         20.0
ss_wcs_1v08_85    13    23.46      2228.4        2434.4         15.6
ss_wcs_1v08_m20   13    16.59      2223.0        2436.4         16.2
ss_wcs_1v32_85    13    18.96      2225.0        2436.7         16.0
ss_wcs_1v32_m20   13    13.10      2220.8        2439.1         16.6
================  ====  =========  ============  =============  ==========

Every crossing reaches 2.4 GHz inside the band range, every step stays
below 25 MHz (largest 21.1 MHz, ff with bcs passives at 1.32 V and -20 C),
and every threshold code lies between 8 and 28 (9.8 to 23.5). The tightest
ends are the locked corners ff_cold and ss_hot themselves. With wcs
passives the top band peaks 26 to 39 MHz above 2.4 GHz, which is the
least tuning margin. Nothing failed, so no crossing was added as a row.
The calibrated bench was not run at the crossings.

After the detector gained its gain stages
-----------------------------------------

The run was repeated with the detector testbench added (``make crossings``,
which now runs ``signoff sim bench/crossings.toml dac band detector`` at
every crossing, on commit a467bb2, 2026-12-24). The gain stages load the
tanks a little and moved the threshold codes up by 0.12 to 0.72 against
the table above. Every crossing meets dac_threshold_code, band_step,
detector_trip_level (7 to 21 mV) and detector_tone_quiet (no strobe of four
trips under a 20 mVpp 10 MHz supply tone with the tanks quiet).

===============  =========  ==========  =========  ==========
Crossing         Threshold  Step (MHz)  Trip (mV)  Tone trips
===============  =========  ==========  =========  ==========
ff_bcs_1v08_85   17.44      19.2        15.73      0
ff_bcs_1v08_m20  12.14      20.0        12.28      0
ff_bcs_1v32_85   14.71      19.8        14.38      0
ff_bcs_1v32_m20  10.09      20.6        10.45      0
ff_wcs_1v08_85   21.10      16.3        16.16      0
ff_wcs_1v08_m20  15.30      16.9        13.64      0
ff_wcs_1v32_85   17.94      16.8        14.20      0
ff_wcs_1v32_m20  12.59      17.3        12.31      0
ss_bcs_1v08_85   20.11      18.1        15.93      0
ss_bcs_1v08_m20  13.58      18.8        13.69      0
ss_bcs_1v32_85   15.79      18.7        12.66      0
ss_bcs_1v32_m20  10.62      19.3        10.96      0
ss_wcs_1v08_85   24.13      15.3        15.88      0
ss_wcs_1v08_m20  16.79      15.9        13.64      0
ss_wcs_1v32_85   19.50      15.8        13.62      0
ss_wcs_1v32_m20  13.42      16.3        11.70      0
===============  =========  ==========  =========  ==========
