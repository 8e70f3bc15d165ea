.subckt qtank_gm_pair gatep gaten srcp srcn drainp drainn vdd vss
* transconductors, 1.3 mA at the calibrated code, gm/id near 11
XMP drainp_mid gatep srcp vdd sg13_lv_pmos w=160u l=0.13u ng=40
XMN drainn_mid gaten srcn vdd sg13_lv_pmos w=160u l=0.13u ng=40
* cascodes with the gate at vss: source sits one vsg up, no bias line needed
XCP drainp vss drainp_mid vdd sg13_lv_pmos w=160u l=0.13u ng=40
XCN drainn vss drainn_mid vdd sg13_lv_pmos w=160u l=0.13u ng=40
* estimated wire loads
Cwp drainp_mid vss 20f
Cwn drainn_mid vss 20f
Cwgp gatep vss 15f
Cwgn gaten vss 15f
.ends
