.subckt qtank_input_bias inp inn gatep gaten iin vdd vss
* ac coupling from the pins, 2 pf against 0.3 pf of gate
XCP inp gatep cap_cmim w=36.5u l=36.5u
XCN inn gaten cap_cmim w=36.5u l=36.5u
* replica of the input device at the same current density, 50 ua
XMR iin iin rsrc vss sg13_lv_nmos w=3.8u l=0.13u ng=1
* replica tail drop, 6 kohm at 50 ua puts the tail near 0.3 v
XRT rsrc vss vss rppd w=1u l=22u b=0
* gate feed, 20 kohm: far above the 50 ohm source, small noise at the gate
XRGP gatep iin vss rhigh w=0.5u l=7.3u b=0
XRGN gaten iin vss rhigh w=0.5u l=7.3u b=0
* estimated wire loads
Cwp gatep vss 20f
Cwn gaten vss 20f
.ends
