model block run, net damping of the assembled tanks in the differential mode against gain code, at one supply
* serves the row model_agreement through the model's damping per code

.include header.spice
.include cells.spice
.include circuit/qtank_analog.spice

* sweep plan
.param supply = 1.2
.param band_first = 8
.param band_last = 8
.param code_first = 0
.param code_last = 31
.param code_step = 1
.param start_hz = 1.9g
.param stop_hz = 2.9g
.param points = 501

* set by the control block for each run
.param band = 0
.param code = 0

* supply through the package, with the logic's ripple at the pin
vsup vsrc 0 dc {supply}
rsup vsrc vs1 0.5
lsup vs1 vddpin 1n
iload vddpin 0 pulse(0 4m 0 0.1n 0.1n 1n 20n)
vamm vddpin vdd 0

* reference current
iref 0 irefpin 50u
rir irefpin 0 1meg
cir irefpin 0 1p

* output load of the next stage
cop outp 0 100f
con outn 0 100f
rload outp outn 5k

* 100 ohm source in two halves, its EMF at zero
rsp inp 0 50
rsn inn 0 50

* probe current into both tanks in antiphase
icp 0 outp dc 0 ac 1
icn 0 outn dc 0 ac -1

* band and gain code pins
vband0 band0src 0 dc {supply * (floor(band/1) - 2*floor(band/2))}
vband1 band1src 0 dc {supply * (floor(band/2) - 2*floor(band/4))}
vband2 band2src 0 dc {supply * (floor(band/4) - 2*floor(band/8))}
vband3 band3src 0 dc {supply * (floor(band/8) - 2*floor(band/16))}
rband0 band0src band0 200
rband1 band1src band1 200
rband2 band2src band2 200
rband3 band3src band3 200
vcode0 code0src 0 dc {supply * (floor(code/1) - 2*floor(code/2))}
vcode1 code1src 0 dc {supply * (floor(code/2) - 2*floor(code/4))}
vcode2 code2src 0 dc {supply * (floor(code/4) - 2*floor(code/8))}
vcode3 code3src 0 dc {supply * (floor(code/8) - 2*floor(code/16))}
vcode4 code4src 0 dc {supply * (floor(code/16) - 2*floor(code/32))}
rcode0 code0src code0 200
rcode1 code1src code1 200
rcode2 code2src code2 200
rcode3 code3src code3 200
rcode4 code4src code4 200

* logic pins as after calibration: done high, so the input short is open
vquench quenchsrc 0 dc 0
vkick kicksrc 0 dc 0
vstrobe strobesrc 0 dc 0
vdone donesrc 0 dc {supply}
rquench quenchsrc quench 200
rkick kicksrc kick 200
rstrobe strobesrc strobe 200
rdone donesrc done 200
cosc osc 0 10f

xdut inp inn outp outn vdd 0 irefpin band0 band1 band2 band3
+ code0 code1 code2 code3 code4 quench kick strobe osc done qtank_analog

.csparam band_first = {band_first}
.csparam band_last = {band_last}
.csparam code_first = {code_first}
.csparam code_last = {code_last}
.csparam code_step = {code_step}
.csparam start_hz = {start_hz}
.csparam stop_hz = {stop_hz}
.csparam points = {points}

.control
let sweep_band = band_first
while sweep_band <= band_last
  let sweep_code = code_first
  while sweep_code <= code_last
    set band_text = $&sweep_band
    set code_text = $&sweep_code
    alterparam band = $&sweep_band
    alterparam code = $&sweep_code
    reset
    ac lin $&points $&start_hz $&stop_hz
    wrdata ac_dm_{$band_text}_{$code_text}.txt v(outp) v(outn) v(inp) v(inn)
    let sweep_code = sweep_code + code_step
  end
  let sweep_band = sweep_band + 1
end
rusage time
.endc

.end
