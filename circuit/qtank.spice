.subckt qtank inp inn outp outn vdd vss iref clk start band0 band1 band2 band3
+ code0 code1 code2 code3 code4 done
* The analog top is placed first so that its devices draw the same mismatch here as in
* the AC bench, which places it alone.
Xana inp inn outp outn vdd vss iref band0 band1 band2 band3
+ lc0 lc1 lc2 lc3 lc4 quench kick strobe osc ldone qtank_analog

* pins to logic
XBCK clkb clk vdd vss sg13g2_buf_1
XBST startb start vdd vss sg13g2_buf_1
* logic outputs to pins
XBD0 code0 lc0 vdd vss sg13g2_buf_1
XBD1 code1 lc1 vdd vss sg13g2_buf_1
XBD2 code2 lc2 vdd vss sg13g2_buf_1
XBD3 code3 lc3 vdd vss sg13g2_buf_1
XBD4 code4 lc4 vdd vss sg13g2_buf_1
XBDN done ldone vdd vss sg13g2_buf_1

Xlogic clkb startb osc lc0 lc1 lc2 lc3 lc4 quench kick strobe ldone vdd vss qtank_logic
.ends
