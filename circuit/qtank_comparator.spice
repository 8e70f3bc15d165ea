.subckt qtank_comparator inp inm strobe out vdd vss

* strongarm latch
Xtail tail strobe vss vss sg13_lv_nmos w=1u l=4u $ weak tail, so the input pair integrates in weak inversion
Xinput_p stage_p inp tail vss sg13_lv_nmos w=16u l=1u ng=8 $ 16 um2 of gate, for offset
Xinput_m stage_m inm tail vss sg13_lv_nmos w=16u l=1u ng=8
Xcross_np latch_p latch_m stage_p vss sg13_lv_nmos w=4u l=0.5u ng=2 $ 2 um2, for offset
Xcross_nm latch_m latch_p stage_m vss sg13_lv_nmos w=4u l=0.5u ng=2
Xcross_pp latch_p latch_m vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2 $ 2 um2, for offset
Xcross_pm latch_m latch_p vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2

* reset while strobe is low
Xreset_lp latch_p strobe vdd vdd sg13_lv_pmos w=1u l=0.13u
Xreset_lm latch_m strobe vdd vdd sg13_lv_pmos w=1u l=0.13u
Xreset_sp stage_p strobe vdd vdd sg13_lv_pmos w=1u l=0.13u
Xreset_sm stage_m strobe vdd vdd sg13_lv_pmos w=1u l=0.13u

* Buffer both latch outputs. A gate of the set-reset latch loads them by an amount that
* depends on the stored state, which showed as more than 10 mV of hysteresis.
Xbuffer_pp set latch_p vdd vdd sg13_lv_pmos w=1u l=0.13u
Xbuffer_pn set latch_p vss vss sg13_lv_nmos w=0.5u l=0.13u
Xbuffer_mp clear latch_m vdd vdd sg13_lv_pmos w=1u l=0.13u
Xbuffer_mn clear latch_m vss vss sg13_lv_nmos w=0.5u l=0.13u

* set-reset latch, two nor gates
Xq_p1 q_stack clear vdd vdd sg13_lv_pmos w=2u l=0.13u
Xq_p2 q q_bar q_stack vdd sg13_lv_pmos w=2u l=0.13u
Xq_n1 q clear vss vss sg13_lv_nmos w=0.5u l=0.13u
Xq_n2 q q_bar vss vss sg13_lv_nmos w=0.5u l=0.13u
Xq_bar_p1 q_bar_stack set vdd vdd sg13_lv_pmos w=2u l=0.13u
Xq_bar_p2 q_bar q q_bar_stack vdd sg13_lv_pmos w=2u l=0.13u
Xq_bar_n1 q_bar set vss vss sg13_lv_nmos w=0.5u l=0.13u
Xq_bar_n2 q_bar q vss vss sg13_lv_nmos w=0.5u l=0.13u

* output driver
Xout_p out q_bar vdd vdd sg13_lv_pmos w=2u l=0.13u
Xout_n out q_bar vss vss sg13_lv_nmos w=1u l=0.13u

* The first strobe sets the latch. Start it at 0 so that no run begins at the metastable point.
.ic v(q)=0

.ends qtank_comparator
