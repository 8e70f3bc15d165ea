.subckt qtank_gm_pair gatep gaten srcp srcn drainp drainn casc vdd vss
* transconductors, gm/id near 12 at 1 ma
* kept at 160/0.13 because each further 80 um of gate costs about 45 mhz of
* tuning range at the middle band.
XMP drainp_mid gatep srcp vdd sg13_lv_pmos w=160u l=0.13u ng=40
XMN drainn_mid gaten srcn vdd sg13_lv_pmos w=160u l=0.13u ng=40

* cascodes, each in its own n-well tied to its source
* without body effect the cascode vsg drops by about 50 mv at ss_cold, which the
* transconductor keeps as drain headroom at 1.08 v.
XCP drainp casc drainp_mid drainp_mid sg13_lv_pmos w=160u l=0.13u ng=40
XCN drainn casc drainn_mid drainn_mid sg13_lv_pmos w=160u l=0.13u ng=40
.ends
