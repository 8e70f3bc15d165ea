.subckt qtank_gm_dac srcp srcn dacref code0 code1 code2 code3 code4 quench vdd vss
* reference diode, two units
XMD dacref dacref vdd vdd sg13_lv_pmos w=48u l=0.5u ng=6
XCR dacref vdd cap_cmim w=36.5u l=36.5u

* bit inverters
XIP0 codeb0 code0 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XIN0 codeb0 code0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XIP1 codeb1 code1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XIN1 codeb1 code1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XIP2 codeb2 code2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XIN2 codeb2 code2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XIP3 codeb3 code3 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XIN3 codeb3 code3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XIP4 codeb4 code4 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XIN4 codeb4 code4 vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* gate switches: a set bit ties its mirror gates to the reference, a clear bit to vdd
XTp0N dacref code0 gp0 vss sg13_lv_nmos w=2u l=0.13u ng=1
XTp0P dacref codeb0 gp0 vdd sg13_lv_pmos w=2u l=0.13u ng=1
XUp0 gp0 code0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XTp1N dacref code1 gp1 vss sg13_lv_nmos w=2u l=0.13u ng=1
XTp1P dacref codeb1 gp1 vdd sg13_lv_pmos w=2u l=0.13u ng=1
XUp1 gp1 code1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XTp2N dacref code2 gp2 vss sg13_lv_nmos w=2u l=0.13u ng=1
XTp2P dacref codeb2 gp2 vdd sg13_lv_pmos w=2u l=0.13u ng=1
XUp2 gp2 code2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XTp3N dacref code3 gp3 vss sg13_lv_nmos w=2u l=0.13u ng=1
XTp3P dacref codeb3 gp3 vdd sg13_lv_pmos w=2u l=0.13u ng=1
XUp3 gp3 code3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XTp4N dacref code4 gp4 vss sg13_lv_nmos w=2u l=0.13u ng=1
XTp4P dacref codeb4 gp4 vdd sg13_lv_pmos w=2u l=0.13u ng=1
XUp4 gp4 code4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XTn0N dacref code0 gn0 vss sg13_lv_nmos w=2u l=0.13u ng=1
XTn0P dacref codeb0 gn0 vdd sg13_lv_pmos w=2u l=0.13u ng=1
XUn0 gn0 code0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XTn1N dacref code1 gn1 vss sg13_lv_nmos w=2u l=0.13u ng=1
XTn1P dacref codeb1 gn1 vdd sg13_lv_pmos w=2u l=0.13u ng=1
XUn1 gn1 code1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XTn2N dacref code2 gn2 vss sg13_lv_nmos w=2u l=0.13u ng=1
XTn2P dacref codeb2 gn2 vdd sg13_lv_pmos w=2u l=0.13u ng=1
XUn2 gn2 code2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XTn3N dacref code3 gn3 vss sg13_lv_nmos w=2u l=0.13u ng=1
XTn3P dacref codeb3 gn3 vdd sg13_lv_pmos w=2u l=0.13u ng=1
XUn3 gn3 code3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XTn4N dacref code4 gn4 vss sg13_lv_nmos w=2u l=0.13u ng=1
XTn4P dacref codeb4 gn4 vdd sg13_lv_pmos w=2u l=0.13u ng=1
XUn4 gn4 code4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* mirrors, 24/0.5 per unit: base of 2 units, then 1 to 16
XMpb mirp dacref vdd vdd sg13_lv_pmos w=48u l=0.5u ng=6
XMp0 mirp gp0 vdd vdd sg13_lv_pmos w=24u l=0.5u ng=3
XMp1 mirp gp1 vdd vdd sg13_lv_pmos w=48u l=0.5u ng=6
XMp2 mirp gp2 vdd vdd sg13_lv_pmos w=96u l=0.5u ng=12
XMp3 mirp gp3 vdd vdd sg13_lv_pmos w=192u l=0.5u ng=24
XMp4 mirp gp4 vdd vdd sg13_lv_pmos w=384u l=0.5u ng=48
XMnb mirn dacref vdd vdd sg13_lv_pmos w=48u l=0.5u ng=6
XMn0 mirn gn0 vdd vdd sg13_lv_pmos w=24u l=0.5u ng=3
XMn1 mirn gn1 vdd vdd sg13_lv_pmos w=48u l=0.5u ng=6
XMn2 mirn gn2 vdd vdd sg13_lv_pmos w=96u l=0.5u ng=12
XMn3 mirn gn3 vdd vdd sg13_lv_pmos w=192u l=0.5u ng=24
XMn4 mirn gn4 vdd vdd sg13_lv_pmos w=384u l=0.5u ng=48

* quench switches
* Quench opens the path to the transconductor and leaves every mirror gate on
* the reference, so a release disturbs no gate and the current returns in a few ns.
XSWP srcp quench mirp vdd sg13_lv_pmos w=480u l=0.13u ng=96
XSWN srcn quench mirn vdd sg13_lv_pmos w=480u l=0.13u ng=96

* estimated wire loads
Cwp srcp vss 40f
Cwn srcn vss 40f
Cwmp mirp vss 60f
Cwmn mirn vss 60f
Cwr dacref vss 60f
.ends
