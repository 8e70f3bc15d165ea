.subckt qtank_gm_dac srcp srcn dacref code0 code1 code2 code3 code4 quench vdd vss
* reference diode, eight units
* the mirror drains pull dacref down at every release. eight units of diode
* bring it back within about 3 ns, against 9 ns for two.
XMD dacref dacref vdd vdd sg13_lv_pmos w=192u l=0.5u ng=24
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
XSD0P sw0 en0 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
XSD0N sw0 en0 vss vss sg13_lv_nmos w=4u l=0.13u ng=1
XNA1P1 enb1 code1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XNA1P2 enb1 quenchb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XNA1N1 enb1 code1 na1 vss sg13_lv_nmos w=1u l=0.13u ng=1
XNA1N2 na1 quenchb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XEN1P en1 enb1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XEN1N en1 enb1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XSD1P sw1 en1 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
XSD1N sw1 en1 vss vss sg13_lv_nmos w=4u l=0.13u ng=1
XNA2P1 enb2 code2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XNA2P2 enb2 quenchb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XNA2N1 enb2 code2 na2 vss sg13_lv_nmos w=1u l=0.13u ng=1
XNA2N2 na2 quenchb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XEN2P en2 enb2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XEN2N en2 enb2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XSD2P sw2 en2 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
XSD2N sw2 en2 vss vss sg13_lv_nmos w=4u l=0.13u ng=1
XNA3P1 enb3 code3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XNA3P2 enb3 quenchb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XNA3N1 enb3 code3 na3 vss sg13_lv_nmos w=1u l=0.13u ng=1
XNA3N2 na3 quenchb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XEN3P en3 enb3 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XEN3N en3 enb3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XSD3P sw3 en3 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
XSD3N sw3 en3 vss vss sg13_lv_nmos w=4u l=0.13u ng=1
XNA4P1 enb4 code4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XNA4P2 enb4 quenchb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XNA4N1 enb4 code4 na4 vss sg13_lv_nmos w=1u l=0.13u ng=1
XNA4N2 na4 quenchb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XEN4P en4 enb4 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XEN4N en4 enb4 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XSD4P sw4 en4 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
XSD4N sw4 en4 vss vss sg13_lv_nmos w=4u l=0.13u ng=1
XSDBP swb quenchb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
XSDBN swb quenchb vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* mirrors, 24/0.5 per unit: base of 1 unit, then 1 to 16
* every mirror gate stays on the reference and each source is switched in its
* drain, because a mirror gate switched to vdd took 150 ns to settle again.
XMpb dpb dacref vdd vdd sg13_lv_pmos w=24u l=0.5u ng=3
XMp0 dp0 dacref vdd vdd sg13_lv_pmos w=24u l=0.5u ng=3
XMp1 dp1 dacref vdd vdd sg13_lv_pmos w=48u l=0.5u ng=6
XMp2 dp2 dacref vdd vdd sg13_lv_pmos w=96u l=0.5u ng=12
XMp3 dp3 dacref vdd vdd sg13_lv_pmos w=192u l=0.5u ng=24
XMp4 dp4 dacref vdd vdd sg13_lv_pmos w=384u l=0.5u ng=48
XMnb dnb dacref vdd vdd sg13_lv_pmos w=24u l=0.5u ng=3
XMn0 dn0 dacref vdd vdd sg13_lv_pmos w=24u l=0.5u ng=3
XMn1 dn1 dacref vdd vdd sg13_lv_pmos w=48u l=0.5u ng=6
XMn2 dn2 dacref vdd vdd sg13_lv_pmos w=96u l=0.5u ng=12
XMn3 dn3 dacref vdd vdd sg13_lv_pmos w=192u l=0.5u ng=24
XMn4 dn4 dacref vdd vdd sg13_lv_pmos w=384u l=0.5u ng=48

* drain switches, 20 um per unit for about 10 mv at ss_cold
XSpb srcp swb dpb vdd sg13_lv_pmos w=20u l=0.13u ng=4
XSp0 srcp sw0 dp0 vdd sg13_lv_pmos w=20u l=0.13u ng=4
XSp1 srcp sw1 dp1 vdd sg13_lv_pmos w=40u l=0.13u ng=8
XSp2 srcp sw2 dp2 vdd sg13_lv_pmos w=80u l=0.13u ng=16
XSp3 srcp sw3 dp3 vdd sg13_lv_pmos w=160u l=0.13u ng=32
XSp4 srcp sw4 dp4 vdd sg13_lv_pmos w=320u l=0.13u ng=64
XSnb srcn swb dnb vdd sg13_lv_pmos w=20u l=0.13u ng=4
XSn0 srcn sw0 dn0 vdd sg13_lv_pmos w=20u l=0.13u ng=4
XSn1 srcn sw1 dn1 vdd sg13_lv_pmos w=40u l=0.13u ng=8
XSn2 srcn sw2 dn2 vdd sg13_lv_pmos w=80u l=0.13u ng=16
XSn3 srcn sw3 dn3 vdd sg13_lv_pmos w=160u l=0.13u ng=32
XSn4 srcn sw4 dn4 vdd sg13_lv_pmos w=320u l=0.13u ng=64

* estimated wire loads
Cwp srcp vss 60f
Cwn srcn vss 60f
Cwr dacref vss 60f
.ends
