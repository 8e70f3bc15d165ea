.subckt qtank_gm_pair gatep gaten srcp srcn drainp drainn casc vdd vss
* transconductors, 320/0.13 for more gm per ma
* at 160 um the device needed 1.6 ma and sat in triode at ss_hot. the extra
* gate costs about 90 mhz, which the smaller fixed capacitor of the varicap
* bank gives back.
XMP drainp_mid gatep srcp vdd sg13_lv_pmos w=320u l=0.13u ng=80
XMN drainn_mid gaten srcn vdd sg13_lv_pmos w=320u l=0.13u ng=80

* cascodes, 320/0.13, each in its own n-well tied to its source
* the own well and the width both lower the cascode vsg, and the transconductor
* keeps the difference as drain headroom at 1.08 v.
XCP drainp casc drainp_mid drainp_mid sg13_lv_pmos w=320u l=0.13u ng=80
XCN drainn casc drainn_mid drainn_mid sg13_lv_pmos w=320u l=0.13u ng=80
.ends
