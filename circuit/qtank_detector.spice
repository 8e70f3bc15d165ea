.subckt qtank_detector outp outn det thr quench ib dacref vdd vss

* bias mirror, 2 uA per unit
Xdiode ib ib vss vss sg13_lv_nmos w=10u l=8u ng=10 $ 20 uA from ib, ten units of 1u/8u, long for matching

* gain stage bias
* The amplifiers take their current from the constant-gm DAC reference rather
* than from ib, so that their gm follows 1/R of an rppd and the gain, set by an
* rppd load, holds over the corners.
Xgain_mirror cascode_bias dacref vdd vdd sg13_lv_pmos w=8u l=0.5u ng=1 $ one finger of the DAC diode, 19 uA at tt
Xcascode_drop cascode_bias gain_bias vss rppd w=0.5u l=36u b=0 $ 18.4 kohm, cascode gates 0.35 V above the amplifier gates
Xgain_diode gain_bias gain_bias vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ one twentieth of an amplifier
Xgain_bias_cap gain_bias vss cap_cmim w=26u l=26u $ 1 pF, so that the tail's step on both gates moves it little
Xcascode_bias_cap cascode_bias vss cap_cmim w=18u l=18u $ 0.5 pF, ac ground for both cascodes

* gain stages, one per tank
Xinput_cap_p outp gate_p cap_cmim w=12u l=12u $ 0.22 pF against about 40 fF of gate, a 0.85 divider
Xgate_feed_p gate_p gain_bias vss rhigh w=0.5u l=6u b=0 $ 18 kohm, 5 ns with the input cap
Xamplifier_p middle_p gate_p vss vss sg13_lv_nmos w=20u l=0.13u ng=10 $ 330 uA at tt, short for a small gate, 3.6 mS
Xcascode_p drain_p cascode_bias middle_p vss sg13_lv_nmos w=8u l=0.13u ng=4 $ keeps the Miller load off the tank
Xload_p vdd drain_p vss rppd w=1u l=7u b=0 $ 1.87 kohm, a gain of 5.7 with the amplifier at low frequency
Xoutput_cap_p drain_p follower_p cap_cmim w=10u l=10u $ 0.15 pF against about 12 fF of follower gate, a 0.92 divider
Xfollower_feed_p follower_p outp vss rhigh w=0.5u l=36.8u b=0 $ 100 kohm from its own tank, so the stages' turn-on does not dump charge into average

Xinput_cap_n outn gate_n cap_cmim w=12u l=12u
Xgate_feed_n gate_n gain_bias vss rhigh w=0.5u l=6u b=0
Xamplifier_n middle_n gate_n vss vss sg13_lv_nmos w=20u l=0.13u ng=10
Xcascode_n drain_n cascode_bias middle_n vss sg13_lv_nmos w=8u l=0.13u ng=4
Xload_n vdd drain_n vss rppd w=1u l=7u b=0
Xoutput_cap_n drain_n follower_n cap_cmim w=10u l=10u
Xfollower_feed_n follower_n outn vss rhigh w=0.5u l=36.8u b=0

* envelope followers
Xfollower_p vdd follower_p det vss sg13_lv_nmos w=8u l=0.5u ng=4 $ 1 uA each, wide and short so that it rectifies in weak inversion
Xfollower_n vdd follower_n det vss sg13_lv_nmos w=8u l=0.5u ng=4
Xhold det vss cap_cmim w=14u l=14u $ 0.3 pF, about 5 ns to follow a falling envelope
Xsink det ib vss vss sg13_lv_nmos w=1u l=8u ng=1 $ 2 uA, one unit

* Quench pulls det down with a mirrored 10 uA, not a bare switch to vss, because
* followers with their sources at vss would draw milliamps from the supply.
Xquench det quench discharge vss sg13_lv_nmos w=1u l=0.13u
Xdischarge discharge ib vss vss sg13_lv_nmos w=5u l=8u ng=5 $ 10 uA, only while quench is high

* replica path
* A third stage, its input on the tanks' filtered average, drives the replica
* gates through the same coupling as a follower's, so that a supply tone or the
* logic's ripple, which the tanks follow and the stages' gate bias does not,
* reaches det and thr alike.
Xaverage_p outp average vss rhigh w=0.5u l=29.4u b=0 $ 80 kohm, 0.01 mS on each tank
Xaverage_n outn average vss rhigh w=0.5u l=29.4u b=0
Xaverage_cap average vdd cap_cmim w=26u l=26u $ 1 pF, 40 ns against the carrier

Xinput_cap_r average gate_r cap_cmim w=12u l=12u
Xgate_feed_r gate_r gain_bias vss rhigh w=0.5u l=6u b=0
Xamplifier_r middle_r gate_r vss vss sg13_lv_nmos w=20u l=0.13u ng=10
Xcascode_r drain_r cascode_bias middle_r vss sg13_lv_nmos w=8u l=0.13u ng=4
Xload_r vdd drain_r vss rppd w=1u l=7u b=0
Xoutput_cap_r drain_r replica_gate cap_cmim w=28u l=28u $ 1.2 pF, eight followers' couplings for eight replica gates
Xreplica_feed_p replica_gate outp vss rhigh w=0.5u l=9.2u b=0 $ 25 kohm from each tank, the followers' 100 kohm for eight gates and two tanks
Xreplica_feed_n replica_gate outn vss rhigh w=0.5u l=9.2u b=0

* Eight copies of a follower at 1 uA each, so that the replica adds little to the
* followers' own mismatch.
Xreplica_1 vdd replica_gate replica vss sg13_lv_nmos w=8u l=0.5u ng=4
Xreplica_2 vdd replica_gate replica vss sg13_lv_nmos w=8u l=0.5u ng=4
Xreplica_3 vdd replica_gate replica vss sg13_lv_nmos w=8u l=0.5u ng=4
Xreplica_4 vdd replica_gate replica vss sg13_lv_nmos w=8u l=0.5u ng=4
Xreplica_5 vdd replica_gate replica vss sg13_lv_nmos w=8u l=0.5u ng=4
Xreplica_6 vdd replica_gate replica vss sg13_lv_nmos w=8u l=0.5u ng=4
Xreplica_7 vdd replica_gate replica vss sg13_lv_nmos w=8u l=0.5u ng=4
Xreplica_8 vdd replica_gate replica vss sg13_lv_nmos w=8u l=0.5u ng=4
Xreplica_sink replica ib vss vss sg13_lv_nmos w=5u l=8u ng=5 $ 10 uA, replica 8 uA plus offset 2 uA

* threshold offset
Xoffset_feed offset_gate ib vss vss sg13_lv_nmos w=1u l=8u ng=1 $ 2 uA
Xoffset_diode offset_gate offset_gate vdd vdd sg13_lv_pmos w=4u l=4u ng=2 $ 16 um2, for matching
Xoffset_source thr offset_gate vdd vdd sg13_lv_pmos w=4u l=4u ng=2
Xoffset thr replica vss rppd w=0.5u l=5.4u $ 2.9 kohm, 5.8 mV at 2 uA
Xthreshold_cap thr vss cap_cmim w=14u l=14u $ same as the hold cap, so kickback is balanced

* estimated wire loads
Cw_gate_p gate_p vss 5f
Cw_gate_n gate_n vss 5f
Cw_drain_p drain_p vss 5f
Cw_drain_n drain_n vss 5f
Cw_follower_p follower_p vss 5f
Cw_follower_n follower_n vss 5f
Cw_gate_r gate_r vss 5f
Cw_drain_r drain_r vss 5f
Cw_replica_gate replica_gate vss 10f

.ends qtank_detector
