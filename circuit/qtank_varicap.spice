.subckt qtank_varicap tank band0 band1 band2 band3 vdd vss
* fixed part of the tank capacitance, returned to vdd like the coil
XCF tank vdd cap_cmim w=30.5u l=30.5u
* inversion varicaps, gate on the tank: a band bit at 0 inverts the channel,
* so a higher band code means less capacitance and a higher frequency.
* 3.8 um2 per lsb gives 38 ff of change after the control bypass
XV0 c0 tank c0 vss sg13_lv_nmos w=3.8u l=1u ng=1
XV1 c1 tank c1 vss sg13_lv_nmos w=7.6u l=1u ng=2
XV2 c2 tank c2 vss sg13_lv_nmos w=15.2u l=1u ng=4
XV3 c3 tank c3 vss sg13_lv_nmos w=30.4u l=1u ng=8
* control feed, 10 kohm isolates the buffers from the tank
XR0 band0 c0 vss rppd w=0.5u l=19u b=0
XR1 band1 c1 vss rppd w=0.5u l=19u b=0
XR2 band2 c2 vss rppd w=0.5u l=19u b=0
XR3 band3 c3 vss rppd w=0.5u l=19u b=0
* control bypass to vdd, ten times the bit's on capacitance
XB0 c0 vdd cap_cmim w=17.5u l=17.5u
XB1 c1 vdd cap_cmim w=24.5u l=24.5u
XB2 c2 vdd cap_cmim w=34.6u l=34.6u
XB3 c3 vdd cap_cmim w=49u l=49u
* estimated wire loads
Cw tank vss 20f
.ends
