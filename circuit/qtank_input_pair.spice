.subckt qtank_input_pair outp outn gatep gaten nbias kick vdd vss
* input pair, 1.7 ma each, gm near 20 ms at gm/id of 12
XM1 outp gatep tail vss sg13_lv_nmos w=128u l=0.13u ng=32
XM2 outn gaten tail vss sg13_lv_nmos w=128u l=0.13u ng=32
* tail switch, 12 ohm on: about 40 mv of the tail headroom
XSW tail kickb mid vss sg13_lv_nmos w=100u l=0.13u ng=20
* tail source, 68 times the 50 ua reference diode
XMT mid nbias vss vss sg13_lv_nmos w=544u l=0.5u ng=68
* kick inverter: kick high opens the tail
XIP kickb kick vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
XIN kickb kick vss vss sg13_lv_nmos w=2u l=0.13u ng=1
* estimated wire loads
Cwp outp vss 25f
Cwn outn vss 25f
Cwt tail vss 20f
.ends
