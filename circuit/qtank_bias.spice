.subckt qtank_bias iref nbias casc gbias ibdet iin vdd vss
* reference diode, 50 ua of iref, 8/0.5 unit for the tail ratio
XMD iref iref vss vss sg13_lv_nmos w=8u l=0.5u ng=1
XCD nbias vss cap_cmim w=26u l=26u
XRN iref nbias vss rppd w=1u l=8u b=0

* nmos sinks, 8/0.5 per 50 ua
XMSG gdrain nbias vss vss sg13_lv_nmos w=8u l=0.5u ng=1
XMSC cdrain nbias vss vss sg13_lv_nmos w=8u l=0.5u ng=1
XMSP pbias nbias vss vss sg13_lv_nmos w=8u l=0.5u ng=1

* pmos diode and sources, 10/0.5 per 50 ua
XMPD pbias pbias vdd vdd sg13_lv_pmos w=10u l=0.5u ng=1
XCP pbias vdd cap_cmim w=20u l=20u
XMPA ibdet pbias vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1
XMPB iin pbias vdd vdd sg13_lv_pmos w=10u l=0.5u ng=1

* transconductor gate bias: a 1/16 replica whose source sits one rppd drop
* below vdd, which the dac keeps as headroom
XRH vdd hr vss rppd w=1u l=24u b=0
XMR gdrain gdrain hr vdd sg13_lv_pmos w=20u l=0.13u ng=5
XRF gdrain gbias vss rhigh w=0.5u l=7.3u b=0
XCF gbias vdd cap_cmim w=36.5u l=36.5u

* cascode gate bias: a 1/16 cascode replica under an rppd drop from vdd
* At 1.08 v and ss_cold the sink runs out of headroom and casc rests near vss.
* Above that casc rises with vdd, so the cascode takes the supply's changes.
XRC vdd hc vss rppd w=1u l=70u b=0
XMC cdrain cdrain hc hc sg13_lv_pmos w=20u l=0.13u ng=5
XRCF cdrain casc vss rhigh w=0.5u l=7.3u b=0
* About 10 pf of pmos gate holds casc still against the cascodes' drain-gate
* coupling, which on a 1 pf mim cap cost 4 codes of gain.
XCCF vdd casc vdd vdd sg13_lv_pmos w=1000u l=1u ng=100

* estimated wire loads
Cw1 nbias vss 30f
Cw2 gbias vss 20f
Cw3 casc vss 20f
.ends
