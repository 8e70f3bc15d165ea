qtank with its calibration logic, from power-up through calibration, idle, burst and ring-down
* rows gain_typ, gain, ringdown, ringdown_mismatch, cal_cycles_typ, cal_valid_typ, cal_cycles,
* cal_valid, power, supply_sidebands, gain_2g3, gain_2g5, iip3 and model_agreement

.include header.spice
.include cells.spice
.include circuit/qtank_logic.spice
.include circuit/qtank_analog.spice
.include circuit/qtank.spice

* power-up and schedule
.param ramp = 100n
* 1 starts from the operating point with the supply, iref and band pins up, 0 ramps them from zero
.param powered = 0
.param start_wait = 500n
.param clock_hz = 20meg
.param band = 10
.param stop = 2.245u

* step control: reltol, abstol and vntol of this transient
.param max_step = 50p
.param tolerance = 2e-3
.param current_tolerance = 1e-10
.param voltage_tolerance = 1e-5

* tighter tolerances from spectral_from on (0: never), for spectral windows
.param spectral_from = 0
.param spectral_tolerance = 1e-4
.param spectral_current_tolerance = 1e-12
.param spectral_voltage_tolerance = 1e-6

* supply tone
.param tone_vpp = 0
.param tone_hz = 10meg

* carrier from power-up, peak differential emf (-30 dbm available)
.param carrier_emf = 28.284m
.param carrier_hz = 2.4g
.param carrier_on = 0
.param carrier_off = 1.675u

* burst after the idle window, 10 mvpp differential emf
.param burst_emf = 5m
.param burst_hz = 2.4g
.param burst_on = 1.875u
.param burst_off = 1.895u

* two tones, each at peak emf pair_first_emf, then pair_second_emf from pair_step
.param pair_first_emf = 0
.param pair_second_emf = 0
.param pair_low_hz = 2.39g
.param pair_high_hz = 2.41g
.param pair_on = 0
.param pair_step = 0
.param pair_off = 0

.param period = {1/clock_hz}
.param start_at = {ramp + start_wait}

* supply through the package, with the logic's ripple at the pin
vsup vramp 0 dc {powered * vdd} pwl(0 {powered * vdd} {ramp} {vdd})
vtone vsrc vramp dc 0 sin(0 {tone_vpp/2} {tone_hz})
rsup vsrc vs1 0.5
lsup vs1 vddpin 1n
iload vddpin 0 pulse(0 4m 0 0.1n 0.1n 1n 20n)
vamm vddpin vdd 0

* reference current
iref 0 irefpin dc {powered * 50u} pwl(0 {powered * 50u} {ramp} 50u)
rir irefpin 0 1meg
cir irefpin 0 1p

* output load of the next stage
cop outp 0 100f
con outn 0 100f
rload outp outn 5k

* 100 ohm source in two halves
rsp inp emfp 50 noisy=0
rsn inn emfn 50 noisy=0
bdrive drive 0 v = ((time >= carrier_on && time < carrier_off) ? carrier_emf * sin(2 * pi * carrier_hz * (time - carrier_on)) : 0)
+ + ((time >= burst_on && time < burst_off) ? burst_emf * sin(2 * pi * burst_hz * (time - burst_on)) : 0)
+ + ((time >= pair_on && time < pair_off) ? ((time < pair_step) ? pair_first_emf : pair_second_emf)
+   * (sin(2 * pi * pair_low_hz * time) + sin(2 * pi * pair_high_hz * time)) : 0)
bep emfp 0 v = v(drive) / 2
ben emfn 0 v = -v(drive) / 2

* clock and start from logic on the same supply, so the clock runs from the end of the ramp
vclk clksrc 0 pulse(0 {vdd} {ramp + period/2} 0.3n 0.3n {period/2 - 0.3n} {period})
rclk clksrc clk 200
vstart startsrc 0 pulse(0 {vdd} {start_at} 0.3n 0.3n 1 2)
rstart startsrc start 200

* band pins, ramped with the supply unless powered
vband0 band0src 0 dc {powered * vdd * (floor(band/1) - 2*floor(band/2))} pwl(0 {powered * vdd * (floor(band/1) - 2*floor(band/2))} {ramp} {vdd * (floor(band/1) - 2*floor(band/2))})
vband1 band1src 0 dc {powered * vdd * (floor(band/2) - 2*floor(band/4))} pwl(0 {powered * vdd * (floor(band/2) - 2*floor(band/4))} {ramp} {vdd * (floor(band/2) - 2*floor(band/4))})
vband2 band2src 0 dc {powered * vdd * (floor(band/4) - 2*floor(band/8))} pwl(0 {powered * vdd * (floor(band/4) - 2*floor(band/8))} {ramp} {vdd * (floor(band/4) - 2*floor(band/8))})
vband3 band3src 0 dc {powered * vdd * (floor(band/8) - 2*floor(band/16))} pwl(0 {powered * vdd * (floor(band/8) - 2*floor(band/16))} {ramp} {vdd * (floor(band/8) - 2*floor(band/16))})
rband0 band0src band0 200
rband1 band1src band1 200
rband2 band2src band2 200
rband3 band3src band3 200

* output pin loads
cdone done 0 10f
ccode0 code0 0 10f
ccode1 code1 0 10f
ccode2 code2 0 10f
ccode3 code3 0 10f
ccode4 code4 0 10f

* A paused run keeps the step limit of its .tran line, so from spectral_from
* on two sines in quadrature, on capacitors of their own biased to 1 V, hold
* the steps below about 20 ps by their truncation error instead.
.if (spectral_from > 0)
.param pace_hz = 3g
vpace pace_bias 0 1
ipace_sin 0 pace_sin sin(0 5m {pace_hz} {spectral_from})
rpace_sin pace_bias pace_sin 1k
cpace_sin pace_sin 0 1p
ipace_cos 0 pace_cos sin(0 5m {pace_hz} {spectral_from - 0.25 / pace_hz})
rpace_cos pace_bias pace_cos 1k
cpace_cos pace_cos 0 1p
.endif

xdut inp inn outp outn vdd 0 irefpin clk start band0 band1 band2 band3 code0 code1 code2 code3 code4 done qtank

* Trapezoidal integration adds no damping of its own to the tanks, which Gear
* would, and so leaves the oscillation threshold where the AC sweep puts it.
.options method=trap klu

.csparam tolerance = {tolerance}
.csparam current_tolerance = {current_tolerance}
.csparam voltage_tolerance = {voltage_tolerance}
.csparam spectral_from = {spectral_from}
.csparam spectral_tolerance = {spectral_tolerance}
.csparam spectral_current_tolerance = {spectral_current_tolerance}
.csparam spectral_voltage_tolerance = {spectral_voltage_tolerance}

.tran 5p {stop} 0 {max_step}

.control
* these replace the corner header's tolerances for this transient alone
option reltol=$&tolerance abstol=$&current_tolerance vntol=$&voltage_tolerance
save v(outp) v(outn) v(vdd) i(vamm) v(done) v(code0) v(code1) v(code2) v(code3) v(code4)
+ v(xdut.quench) v(xdut.kick) v(xdut.strobe) v(xdut.osc)
+ v(xdut.lc0) v(xdut.lc1) v(xdut.lc2) v(xdut.lc3) v(xdut.lc4)
+ v(xdut.xana.xdet.gain_bias) v(xdut.xana.dacref) v(xdut.xana.nbias)

* The run starts with run, not tran, because a run started by tran keeps the
* options that it began with when it resumes. The step limit stays that of
* the .tran line.
if spectral_from > 0
  stop when time = $&spectral_from
end
run
if spectral_from > 0
  rusage accept rejected
  option reltol=$&spectral_tolerance abstol=$&spectral_current_tolerance vntol=$&spectral_voltage_tolerance
  resume
end
rusage totiter traniter tranpoints accept rejected time
wrdata transient.txt v(outp) v(outn) v(vdd) i(vamm) v(done) v(code0) v(code1) v(code2) v(code3) v(code4)
+ v(xdut.quench) v(xdut.kick) v(xdut.strobe) v(xdut.osc)
+ v(xdut.lc0) v(xdut.lc1) v(xdut.lc2) v(xdut.lc3) v(xdut.lc4)
+ v(xdut.xana.xdet.gain_bias) v(xdut.xana.dacref) v(xdut.xana.nbias)
.endc

.end
