.subckt qtank_logic clk start osc code0 code1 code2 code3 code4 quench kick strobe done vdd vss

ain [%vd(clk vss) %vd(start vss) %vd(osc vss)] [clk_d start_d osc_d] qtank_logic_in
acal [clk_d start_d osc_d] [code4_d code3_d code2_d code1_d code0_d quench_d kick_d strobe_d done_d]
+ qtank_logic_cal
aout [code4_d code3_d code2_d code1_d code0_d quench_d kick_d strobe_d done_d]
+ [%vd(code4 vss) %vd(code3 vss) %vd(code2 vss) %vd(code1 vss) %vd(code0 vss)
+ %vd(quench vss) %vd(kick vss) %vd(strobe vss) %vd(done vss)] qtank_logic_out

* The two input levels are equal: between them the bridge gives X, and a clock passing
* 0, X, 1 would be two rising edges to Icarus.
* The input delay is 1 ps, because Icarus runs ahead to each input event and cannot be
* taken back: a step that ngspice rejects after it, more likely the longer the step into
* the event, is reported as a time reversal and leaves the logic a few ps ahead.
.model qtank_logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* The path is relative to the folder that ngspice runs in, because d_cosim opens it from there.
* ngspice lowercases this line, quoted strings too, so it can hold neither $ROOT nor a path with capitals.
* Ports are matched by order, inputs then outputs as declared in qtank_cal, vectors MSB first.
.model qtank_logic_cal d_cosim simulation="ivlng" sim_args=["build/rtl/qtank_cal.vvp"] delay=10p

.model qtank_logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p

.ends
