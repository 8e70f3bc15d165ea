.subckt qtank_input_bias inp inn gatep gaten iin done vdd vss
* ac coupling from the pins, 2 pf against 0.3 pf of gate
XCP inp gatep cap_cmim w=36.5u l=36.5u
XCN inn gaten cap_cmim w=36.5u l=36.5u
* replica of the input device at the same current density, 50 ua
XMR iin iin rsrc vss sg13_lv_nmos w=4.4u l=0.13u ng=1
* replica tail drop, 6 kohm at 50 ua puts the tail near 0.3 v
XRT rsrc vss vss rppd w=1u l=22u b=0
* gate feed, 20 kohm: far above the 50 ohm source, small noise at the gate
XRGP gatep iin vss rhigh w=0.5u l=7.3u b=0
XRGN gaten iin vss rhigh w=0.5u l=7.3u b=0
* pins held at vss dc, 20 kohm each: an ac-coupled source leaves them there, and
* against the 50 ohm source halves they cost under 0.02 db of noise figure
XRDP inp vss vss rhigh w=0.5u l=7.3u b=0
XRDN inn vss vss rhigh w=0.5u l=7.3u b=0
* input short until done: 6 ohm across the pins at vss dc with vgs = vdd, so a carrier
* at the pins during the trials reaches the pair about 25 db down (against the 100 ohm
* source); the gates keep their own common bias, so the kick stays a common-mode step.
* On the pins, not on the gates: at the gates' 0.78 v a gate-side nmos has 0.42 v of
* vgs and 3.3 kohm. Off, its junctions add about 0.1 pf at the 50 ohm pins.
XSH inp hold inn vss sg13_lv_nmos w=100u l=0.13u ng=20
* hold inverter: done low holds the pins together; a slow edge is enough
XHP hold done vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
XHN hold done vss vss sg13_lv_nmos w=2u l=0.13u ng=1
* estimated wire loads
Cwp gatep vss 20f
Cwn gaten vss 20f
.ends
