Tank tuning range
=================

Each tank is the transformer primary (1.6 nH) against a fixed cap_cmim, four
binary inversion varicaps (3.8 um2 of gate per lsb, about 38 fF of change),
the input pair's drains, the gm device's gate through its 2 pF coupling
capacitor and the output load. A higher band code means less capacitance and
a higher peak. The fixed capacitor is now 30.5 um square, against 34.4 um
before, and the varicap step is unchanged.

The smaller fixed capacitor pays for the wider transconductor (see the note
on transconductor headroom at ss_hot), whose gate and cascode pulled the band
down by about 90 MHz, and recentres the tank. With 34.4 um and the drawn
160/0.13 transconductor, the band bench at ss_hot
(``signoff sim signoff/qtank.toml band --corner ss_hot``, 2026-12-24) peaked
from 2204 to 2399 MHz, so the top band stopped just short of 2.4 GHz.

Results
-------

The band bench (``signoff sim signoff/qtank.toml band --corner X``, each
corner, 2026-12-24) sweeps the 16 band codes at the operating code of the
middle band, with both drawn cells extracted. The band chosen for 2.4 GHz
comes from the project's band choice, run outside signoff on the same day.

=========  =============  ==============  ==========  ===========
Corner     Lowest (MHz)   Highest (MHz)   Step (MHz)  Chosen band
=========  =============  ==============  ==========  ===========
tt         2288.5         2530.9          18.6        7
ss_cold    2240.7         2460.2          16.7        11
ss_hot     2242.4         2453.0          15.9        12
ff_cold    2351.7         2633.5          22.0        3
ff_hot     2344.3         2613.4          20.9        4
=========  =============  ==============  ==========  ===========

Every corner reaches 2.4 GHz between bands 3 and 12. The slow corners keep
about 50 MHz above 2.4 GHz at band 15 and the fast corners about 50 MHz
below it at band 0, about three band steps at each end. The largest step,
22.0 MHz at ff_cold, stays inside the specification's 25 MHz. The step
rises with frequency, so a further upward shift of the tank would first
cost margin at ff_cold.
