Wide transconductors pull the tank below 2.4 GHz
================================================

A lower current density in the gm device lowers its saturation voltage, so a
480/0.13 gm device with a 320/0.13 cascode was tried for the headroom at
1.08 V. The band bench at tt (``signoff sim signoff/qtank.toml band --corner
tt``, 2026-12-24, each size in a copy of the project) then put the peak
between 2116 and 2301 MHz over the 16 band codes, against 2277 to 2507 MHz
in the first cut. The project's band choice, run outside signoff at tt and
ss_hot, then took band 15 and still peaked at 2291 and 2224 MHz.

=================================  ===============  ================
gm device and cascode (um)         Lowest (MHz)     Highest (MHz)
=================================  ===============  ================
160 and 160, first cut             2277             2507
160 and 160, cascode in own well   2265             2494
240 and 160                        2220             2436
480 and 320                        2116             2301
=================================  ===============  ================

Cause. The gm device's gate loads the tank through the 2 pF coupling
capacitor, and its drain and the cascode's capacitances delay the secondary
current. Each further 80 um of gm device moved the band by about 45 MHz,
while the ss corners already chose band 13 or 14 of 15 in the first cut.

Fix. The first fix kept both devices at 160/0.13 and took the headroom from
the cascode's own n-well, the cascode gate divider and the gm gate divider
(see the note on transconductor headroom). That did not reach zero damping
at ss_hot, and both devices are now 320/0.13, with the fixed capacitor of
the varicap bank cut from 34.4 to 30.5 um square to give the band back (see
the notes on transconductor headroom at ss_hot and on tank tuning range).
