.subckt qtank_input_pair outp outn gatep gaten nbias kick vdd vss
* input pair, 1.8 ma each: 160 um for gm/id near 12, 20.6 mS at tt
XM1 outp gatep tailp vss sg13_lv_nmos w=160u l=0.13u ng=40
XM2 outn gaten tailn vss sg13_lv_nmos w=160u l=0.13u ng=40
* split tail: each device's dc current is set by its own 0.5 um source, so the pair's
* gate length and threshold draws no longer reach the output offset. 11 pf joins the
* sources at rf, 6 ohm at 2.4 ghz, drawn as two halves the other way round so that
* each source carries four top and four bottom plates
XCA tailp tailn cap_cmim w=30u l=30u m=4
XCB tailn tailp cap_cmim w=30u l=30u m=4
* tail switch halves, 24 ohm on each: the same 40 mv of tail headroom
XSWP tailp kickb midp vss sg13_lv_nmos w=50u l=0.13u ng=10
XSWN tailn kickb midn vss sg13_lv_nmos w=50u l=0.13u ng=10
* tail source halves, 36 times the 50 ua reference diode each
XMTP midp nbias vss vss sg13_lv_nmos w=288u l=0.5u ng=36
XMTN midn nbias vss vss sg13_lv_nmos w=288u l=0.5u ng=36
* kick inverter: kick high opens both halves of the tail
XIP kickb kick vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
XIN kickb kick vss vss sg13_lv_nmos w=2u l=0.13u ng=1
.ends
