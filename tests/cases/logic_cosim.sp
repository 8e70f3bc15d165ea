qtank_logic co-simulation against a tank threshold of code 12

.param vdd=1.2
.param threshold=12
.include ../../circuit/qtank_logic.spice

vdd vdd 0 {vdd}

* clock and start through 200 ohm
vclk clk_source 0 pulse(0 {vdd} 25n 0.3n 0.3n 24.7n 50n)
vstart start_source 0 pwl(0 0 100n 0 100.3n {vdd})
rclk clk_source clk 200
rstart start_source start 200

xlogic clk start osc code0 code1 code2 code3 code4 quench kick strobe done vdd 0 qtank_logic

* tank and comparator model
* The tanks ring when the transconductors are on at the threshold code or above, and the
* comparator holds what it saw at the strobe.
bring ring 0 v = {vdd} * (v(quench) < {vdd/2}) *
+ ((v(code4) > {vdd/2}) * 16 + (v(code3) > {vdd/2}) * 8 + (v(code2) > {vdd/2}) * 4 +
+  (v(code1) > {vdd/2}) * 2 + (v(code0) > {vdd/2}) >= {threshold})
acompare [ring strobe] [ring_d strobe_d] compare_in
acomparator ring_d strobe_d null null verdict_d verdict_n comparator
aosc [verdict_d] [osc_source] compare_out
rosc osc_source osc 200
.model compare_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model comparator d_dff clk_delay=100p set_delay=100p reset_delay=100p ic=0
.model compare_out dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p

* output loads
cquench quench 0 10f
ckick kick 0 10f
cstrobe strobe 0 10f
cdone done 0 10f
ccode0 code0 0 10f
ccode1 code1 0 10f
ccode2 code2 0 10f
ccode3 code3 0 10f
ccode4 code4 0 10f

.control
set num_threads=1
save clk start quench kick strobe done code0 code1 code2 code3 code4 osc vdd
* d_cosim hangs when it can't open the design, so stop ngspice here instead.
* ngspice expands every dollar sign, hence the printf.
shell test -r build/rtl/qtank_cal.vvp || eval kill `printf '\\044PPID'`
tran 0.1n 2u
let last = length(time) - 1
let half = v(vdd)[last] / 2
meas tran start_time when v(start)=$&half rise=1
meas tran done_time when v(done)=$&half rise=1
let cycles = ceil((done_time - start_time) / 50n)
let code = 16 * (v(code4)[last] gt half) + 8 * (v(code3)[last] gt half) + 4 * (v(code2)[last] gt half) + 2 * (v(code1)[last] gt half) + (v(code0)[last] gt half) + 0 * done_time
echo cycles = $&cycles
echo code = $&code
.endc

.end
