.subckt qtank_xfmr tank vdd drain vss
* coil loss, q 5 at 2.4 ghz and 27 c, copper-like tc
R1 tank t1 4.83 tc1=3.0e-3
L1 t1 vdd 1.6n
R2 s1 drain 4.83 tc1=3.0e-3
* secondary written from vss to the drain: a pmos returns -gm*v1, and this dot
* placement turns that into loss cancellation in the primary
L2 vss s1 1.6n
K1 L1 L2 0.8
.ends
