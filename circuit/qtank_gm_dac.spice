.subckt qtank_gm_dac srcp srcn dacref code0 code1 code2 code3 code4 quench vdd vss
* reference diode, 100 ua for a fast recovery after the quench
XMD dacref dacref vdd vdd sg13_lv_pmos w=20u l=0.5u ng=2
XCR dacref vdd cap_cmim w=36.5u l=36.5u

* quench inverter
XQP quenchb quench vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XQN quenchb quench vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* bit enables: on when the bit is set and quench is low
XNA0P1 enb0 code0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XNA0P2 enb0 quenchb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XNA0N1 enb0 code0 na0 vss sg13_lv_nmos w=1u l=0.13u ng=1
XNA0N2 na0 quenchb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XEN0P en0 enb0 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XEN0N en0 enb0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XNA1P1 enb1 code1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XNA1P2 enb1 quenchb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XNA1N1 enb1 code1 na1 vss sg13_lv_nmos w=1u l=0.13u ng=1
XNA1N2 na1 quenchb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XEN1P en1 enb1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XEN1N en1 enb1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XNA2P1 enb2 code2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XNA2P2 enb2 quenchb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XNA2N1 enb2 code2 na2 vss sg13_lv_nmos w=1u l=0.13u ng=1
XNA2N2 na2 quenchb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XEN2P en2 enb2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XEN2N en2 enb2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XNA3P1 enb3 code3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XNA3P2 enb3 quenchb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XNA3N1 enb3 code3 na3 vss sg13_lv_nmos w=1u l=0.13u ng=1
XNA3N2 na3 quenchb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XEN3P en3 enb3 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XEN3N en3 enb3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XNA4P1 enb4 code4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XNA4P2 enb4 quenchb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XNA4N1 enb4 code4 na4 vss sg13_lv_nmos w=1u l=0.13u ng=1
XNA4N2 na4 quenchb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XEN4P en4 enb4 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XEN4N en4 enb4 vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* gate switches: the mirror gate goes to the reference or to vdd, so no
* switch sits in the current path and the source keeps its headroom
XTpbN dacref quenchb gpb vss sg13_lv_nmos w=2u l=0.13u ng=1
XTpbP dacref quench gpb vdd sg13_lv_pmos w=2u l=0.13u ng=1
XUpb gpb quenchb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XTp0N dacref en0 gp0 vss sg13_lv_nmos w=2u l=0.13u ng=1
XTp0P dacref enb0 gp0 vdd sg13_lv_pmos w=2u l=0.13u ng=1
XUp0 gp0 en0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XTp1N dacref en1 gp1 vss sg13_lv_nmos w=2u l=0.13u ng=1
XTp1P dacref enb1 gp1 vdd sg13_lv_pmos w=2u l=0.13u ng=1
XUp1 gp1 en1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XTp2N dacref en2 gp2 vss sg13_lv_nmos w=2u l=0.13u ng=1
XTp2P dacref enb2 gp2 vdd sg13_lv_pmos w=2u l=0.13u ng=1
XUp2 gp2 en2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XTp3N dacref en3 gp3 vss sg13_lv_nmos w=2u l=0.13u ng=1
XTp3P dacref enb3 gp3 vdd sg13_lv_pmos w=2u l=0.13u ng=1
XUp3 gp3 en3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XTp4N dacref en4 gp4 vss sg13_lv_nmos w=2u l=0.13u ng=1
XTp4P dacref enb4 gp4 vdd sg13_lv_pmos w=2u l=0.13u ng=1
XUp4 gp4 en4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XTnbN dacref quenchb gnb vss sg13_lv_nmos w=2u l=0.13u ng=1
XTnbP dacref quench gnb vdd sg13_lv_pmos w=2u l=0.13u ng=1
XUnb gnb quenchb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XTn0N dacref en0 gn0 vss sg13_lv_nmos w=2u l=0.13u ng=1
XTn0P dacref enb0 gn0 vdd sg13_lv_pmos w=2u l=0.13u ng=1
XUn0 gn0 en0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XTn1N dacref en1 gn1 vss sg13_lv_nmos w=2u l=0.13u ng=1
XTn1P dacref enb1 gn1 vdd sg13_lv_pmos w=2u l=0.13u ng=1
XUn1 gn1 en1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XTn2N dacref en2 gn2 vss sg13_lv_nmos w=2u l=0.13u ng=1
XTn2P dacref enb2 gn2 vdd sg13_lv_pmos w=2u l=0.13u ng=1
XUn2 gn2 en2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XTn3N dacref en3 gn3 vss sg13_lv_nmos w=2u l=0.13u ng=1
XTn3P dacref enb3 gn3 vdd sg13_lv_pmos w=2u l=0.13u ng=1
XUn3 gn3 en3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XTn4N dacref en4 gn4 vss sg13_lv_nmos w=2u l=0.13u ng=1
XTn4P dacref enb4 gn4 vdd sg13_lv_pmos w=2u l=0.13u ng=1
XUn4 gn4 en4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* mirrors, 10/0.5 per 50 ua: base of 6 units, then 1 to 16
XMpb srcp gpb vdd vdd sg13_lv_pmos w=60u l=0.5u ng=6
XMp0 srcp gp0 vdd vdd sg13_lv_pmos w=10u l=0.5u ng=1
XMp1 srcp gp1 vdd vdd sg13_lv_pmos w=20u l=0.5u ng=2
XMp2 srcp gp2 vdd vdd sg13_lv_pmos w=40u l=0.5u ng=4
XMp3 srcp gp3 vdd vdd sg13_lv_pmos w=80u l=0.5u ng=8
XMp4 srcp gp4 vdd vdd sg13_lv_pmos w=160u l=0.5u ng=16
XMnb srcn gnb vdd vdd sg13_lv_pmos w=60u l=0.5u ng=6
XMn0 srcn gn0 vdd vdd sg13_lv_pmos w=10u l=0.5u ng=1
XMn1 srcn gn1 vdd vdd sg13_lv_pmos w=20u l=0.5u ng=2
XMn2 srcn gn2 vdd vdd sg13_lv_pmos w=40u l=0.5u ng=4
XMn3 srcn gn3 vdd vdd sg13_lv_pmos w=80u l=0.5u ng=8
XMn4 srcn gn4 vdd vdd sg13_lv_pmos w=160u l=0.5u ng=16

* estimated wire loads
Cwp srcp vss 40f
Cwn srcn vss 40f
Cwr dacref vss 40f
.ends
