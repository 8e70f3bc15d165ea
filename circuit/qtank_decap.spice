.subckt qtank_decap vdd vss
* 45 pf of thin-oxide nmos in 180 fingers, short channels to keep the series
* resistance low at 2.4 ghz
XD vss vdd vss vss sg13_lv_nmos w=1800u l=2u ng=180
.ends
