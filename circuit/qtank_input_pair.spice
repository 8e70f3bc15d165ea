.subckt qtank_input_pair outp outn gatep gaten nbias kick vdd vss
* input pair, 1.8 ma each: 160 um for gm/id near 12, 20.6 mS at tt
XM1 outp gatep tail vss sg13_lv_nmos w=160u l=0.13u ng=40
XM2 outn gaten tail vss sg13_lv_nmos w=160u l=0.13u ng=40
* tail switch, 12 ohm on: about 40 mv of the tail headroom
XSW tail kickb mid vss sg13_lv_nmos w=100u l=0.13u ng=20
* tail source, 72 times the 50 ua reference diode
XMT mid nbias vss vss sg13_lv_nmos w=576u l=0.5u ng=72
* kick inverter: kick high opens the tail
XIP kickb kick vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
XIN kickb kick vss vss sg13_lv_nmos w=2u l=0.13u ng=1
.ends
