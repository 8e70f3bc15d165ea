.subckt qtank_bias iref nbias dacref gbias ibdet iin vdd vss
* reference diode, 50 ua of iref, 8/0.5 unit for the tail ratio
XMD iref iref vss vss sg13_lv_nmos w=8u l=0.5u ng=1
XCD nbias vss cap_cmim w=26u l=26u
XRN iref nbias vss rppd w=1u l=8u b=0

* nmos sinks, 8/0.5 per 50 ua
XMSD dacref nbias vss vss sg13_lv_nmos w=16u l=0.5u ng=2
XMSG gdrain nbias vss vss sg13_lv_nmos w=8u l=0.5u ng=1
XMSP pbias nbias vss vss sg13_lv_nmos w=8u l=0.5u ng=1

* pmos diode and sources, 10/0.5 per 50 ua
XMPD pbias pbias vdd vdd sg13_lv_pmos w=10u l=0.5u ng=1
XCP pbias vdd cap_cmim w=20u l=20u
XMPA ibdet pbias vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1
XMPB iin pbias vdd vdd sg13_lv_pmos w=10u l=0.5u ng=1

* transconductor gate bias: a 1/27 replica at the calibrated density, its
* source 0.3 v below vdd so that the dac keeps that much headroom
XRH vdd hr vss rppd w=1u l=22u b=0
XMR gdrain gdrain hr vdd sg13_lv_pmos w=6u l=0.13u ng=2
* gate bias filter, referred to vdd
XRF gdrain gbias vss rhigh w=0.5u l=7.3u b=0
XCF gbias vdd cap_cmim w=36.5u l=36.5u

* estimated wire loads
Cw1 nbias vss 30f
Cw2 gbias vss 20f
.ends
