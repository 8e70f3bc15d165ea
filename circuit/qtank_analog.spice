.subckt qtank_analog inp inn outp outn vdd vss iref band0 band1 band2 band3
+ code0 code1 code2 code3 code4 quench kick strobe osc done

* buffers on every bit between logic, pins and analog
XBB0 b0 band0 vdd vss sg13g2_buf_1
XBB1 b1 band1 vdd vss sg13g2_buf_1
XBB2 b2 band2 vdd vss sg13g2_buf_1
XBB3 b3 band3 vdd vss sg13g2_buf_1
XBC0 c0 code0 vdd vss sg13g2_buf_1
XBC1 c1 code1 vdd vss sg13g2_buf_1
XBC2 c2 code2 vdd vss sg13g2_buf_1
XBC3 c3 code3 vdd vss sg13g2_buf_1
XBC4 c4 code4 vdd vss sg13g2_buf_1
XBQ q quench vdd vss sg13g2_buf_1
XBK k kick vdd vss sg13g2_buf_1
XBS s strobe vdd vss sg13g2_buf_1
XBO osc verdict vdd vss sg13g2_buf_1
XBD dn done vdd vss sg13g2_buf_1

* bias
Xbias iref nbias casc gbias ibdet iin vdd vss qtank_bias
Xref dacref vdd vss qtank_dac_reference

* input stage
Xinb inp inn gatep gaten iin dn vdd vss qtank_input_bias
Xin outp outn gatep gaten nbias k vdd vss qtank_input_pair

* tanks and loss cancellation
Xtp outp vdd drainp vss qtank_xfmr
Xtn outn vdd drainn vss qtank_xfmr
Xvp outp b0 b1 b2 b3 vdd vss qtank_varicap
Xvn outn b0 b1 b2 b3 vdd vss qtank_varicap
Xgb outp outn gmgp gmgn srcp srcn gbias vdd vss qtank_gm_bias
Xgm gmgp gmgn srcp srcn drainp drainn casc vdd vss qtank_gm_pair
Xdac srcp srcn dacref c0 c1 c2 c3 c4 q vdd vss qtank_gm_dac

* oscillation detector
Xdet outp outn det thr q ibdet dacref vdd vss qtank_detector
Xcmp det thr s verdict vdd vss qtank_comparator

Xdecap vdd vss qtank_decap
.ends
