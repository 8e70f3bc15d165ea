.subckt qtank_bias iref nbias casc gbias ibdet iin vdd vss
* reference diode, 50 ua of iref, 8/0.5 unit for the tail ratio
XMD iref iref vss vss sg13_lv_nmos w=8u l=0.5u ng=1
XCD nbias vss cap_cmim w=26u l=26u
XRN iref nbias vss rppd w=1u l=8u b=0

* nmos sink for the pmos mirror, 8/0.5 per 50 ua
XMSP pbias nbias vss vss sg13_lv_nmos w=8u l=0.5u ng=1

* pmos diode and sources, 10/0.5 per 50 ua
XMPD pbias pbias vdd vdd sg13_lv_pmos w=10u l=0.5u ng=1
XCP pbias vdd cap_cmim w=20u l=20u
XMPA ibdet pbias vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1
XMPB iin pbias vdd vdd sg13_lv_pmos w=10u l=0.5u ng=1

* the transconductor and cascode gate biases are rppd dividers around a replica
* diode and take no current from nbias, because the tail's kick moved nbias and
* with it every sink, and the transconductor current with them.

* transconductor gate bias: a 1/8 replica between two rppd, about 50 ua at tt
* gbias sits 0.2 v up at 1.08 v and takes only 40% of any rise in supply, which
* goes to the dac as headroom.
XRH vdd hr vss rppd w=1u l=30u b=0
XMR gbias gbias hr vdd sg13_lv_pmos w=20u l=0.13u ng=5
XRG gbias vss vss rppd w=1u l=20u b=0
XCF vdd gbias vdd vdd sg13_lv_pmos w=1000u l=1u ng=100

* cascode gate bias: a cascode replica between two rppd, about 20 ua
* casc rests near 15 mv at 1.08 v and follows vdd through its 10 pf at the
* supply tone. it sits this low because every millivolt of it comes off the
* transconductor's drain headroom at ss_hot. the 10 pf holds it still against the cascodes' drain-gate
* coupling, which on a 1 pf mim cap cost 4 codes of gain.
XRC vdd hc vss rppd w=1u l=100u b=0
XMC casc casc hc hc sg13_lv_pmos w=80u l=0.13u ng=20
XRCS casc vss vss rppd w=1u l=2u b=0
XCCF vdd casc vdd vdd sg13_lv_pmos w=1000u l=1u ng=100

* estimated wire loads
Cw1 nbias vss 30f
Cw2 gbias vss 20f
Cw3 casc vss 20f
.ends
