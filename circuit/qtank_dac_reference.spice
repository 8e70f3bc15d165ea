.subckt qtank_dac_reference dacref vdd vss
* pmos constant-gm core, four to one
XP1 core core vdd vdd sg13_lv_pmos w=40u l=0.5u ng=10
XP2 loop core degen degen sg13_lv_pmos w=160u l=0.5u ng=40
XR vdd degen vss rppd w=2u l=8u b=0
XN1 core loop vss vss sg13_lv_nmos w=4u l=1u ng=1
XN2 loop loop vss vss sg13_lv_nmos w=4u l=1u ng=1
XCC core vdd cap_cmim w=20u l=20u

* output sink into the dac diode, 4.8 times the core
XN3 dacref loop vss vss sg13_lv_nmos w=19.2u l=1u ng=4

* start-up
* the pull-up draws under 1 ua for good. while loop sits low it drives the
* injector, which pulls current from core into loop, and the running loop
* then holds it off.
XSP startup vss vdd vdd sg13_lv_pmos w=0.3u l=20u ng=1
XSN startup loop vss vss sg13_lv_nmos w=1u l=1u ng=1
XSI core startup loop vss sg13_lv_nmos w=1u l=0.5u ng=1

* estimated wire loads
Cwc core vss 20f
Cwl loop vss 20f
Cwd dacref vss 30f
.ends
