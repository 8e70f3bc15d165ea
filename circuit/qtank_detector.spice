.subckt qtank_detector outp outn det thr quench ib vdd vss

* bias mirror, 2 uA per unit
Xdiode ib ib vss vss sg13_lv_nmos w=10u l=8u ng=10 $ 20 uA from ib, ten units of 1u/8u, long for matching

* envelope followers
Xfollower_p vdd outp det vss sg13_lv_nmos w=4u l=1u ng=2 $ 1 uA each, sized by their load on the tanks
Xfollower_n vdd outn det vss sg13_lv_nmos w=4u l=1u ng=2
Xhold det vss cap_cmim w=14u l=14u $ 0.3 pF, about 5 ns to follow a falling envelope
Xsink det ib vss vss sg13_lv_nmos w=1u l=8u ng=1 $ 2 uA, one unit

* Quench pulls det down with a mirrored 10 uA, not a bare switch to vss, because
* followers with their sources at vss would draw milliamps from the tanks.
Xquench det quench discharge vss sg13_lv_nmos w=1u l=0.13u
Xdischarge discharge ib vss vss sg13_lv_nmos w=5u l=8u ng=5 $ 10 uA, only while quench is high

* replica at the tank level
* Its gates take the tanks' filtered average rather than vdd, because the
* coil resistance holds each tank 7 to 10 mV below vdd, which would add that
* much to the threshold.
Xaverage_p outp average vss rhigh w=0.5u l=29.4u b=0 $ 80 kohm, 0.01 mS on each tank
Xaverage_n outn average vss rhigh w=0.5u l=29.4u b=0
Xaverage_cap average vdd cap_cmim w=26u l=26u $ 1 pF, 40 ns against the carrier

* Eight copies of a follower at 1 uA each, so that the replica adds little to the
* followers' own mismatch, which their load on the tanks fixes.
Xreplica_1 vdd average replica vss sg13_lv_nmos w=4u l=1u ng=2
Xreplica_2 vdd average replica vss sg13_lv_nmos w=4u l=1u ng=2
Xreplica_3 vdd average replica vss sg13_lv_nmos w=4u l=1u ng=2
Xreplica_4 vdd average replica vss sg13_lv_nmos w=4u l=1u ng=2
Xreplica_5 vdd average replica vss sg13_lv_nmos w=4u l=1u ng=2
Xreplica_6 vdd average replica vss sg13_lv_nmos w=4u l=1u ng=2
Xreplica_7 vdd average replica vss sg13_lv_nmos w=4u l=1u ng=2
Xreplica_8 vdd average replica vss sg13_lv_nmos w=4u l=1u ng=2
Xreplica_sink replica ib vss vss sg13_lv_nmos w=5u l=8u ng=5 $ 10 uA, replica 8 uA plus offset 2 uA

* threshold offset
Xoffset_feed offset_gate ib vss vss sg13_lv_nmos w=1u l=8u ng=1 $ 2 uA
Xoffset_diode offset_gate offset_gate vdd vdd sg13_lv_pmos w=4u l=4u ng=2 $ 16 um2, for matching
Xoffset_source thr offset_gate vdd vdd sg13_lv_pmos w=4u l=4u ng=2
Xoffset thr replica vss rppd w=0.5u l=0.4u $ 0.3 kohm, 0.6 mV at 2 uA
Xthreshold_cap thr vss cap_cmim w=14u l=14u $ same as the hold cap, so kickback is balanced

.ends qtank_detector
