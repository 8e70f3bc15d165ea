qtank analog top, AC sweeps and noise at fixed band and gain codes
* rows tank_re_zin_falls, input_short_isolation, dac_threshold_code, band_step, and after
* calibration gain_typ, gain, bandwidth, noise_figure, gm_headroom, gain_2g3, gain_2g5 and
* model_agreement

.include header.spice
.include cells.spice
.include circuit/qtank_analog.spice

* sweep plan
.param band_first = 8
.param band_last = 8
.param code_first = 0
.param code_last = 31
.param code_step = 1
.param probe_runs = 1
.param gain_runs = 0
.param zin_runs = 0
.param final_run = 0
.param shorted_runs = 0
.param start_hz = 1.9g
.param stop_hz = 2.9g
.param points = 501
.param noise_hz = 2.4g

* temperature runs: probe runs over the codes and a gain run at the first code, at each temperature
.param temp_runs = 0
.param temp_first = 27
.param temp_last = 27
.param temp_step = 5

* the direct newton iteration from zero fails in every run of this deck, and ngspice then
* starts gmin stepping from zero, so every operating point skips it
.option noopiter

* supply through the package, with the logic's ripple at the pin
vsup vsrc 0 dc {vdd}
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

* 100 ohm source in two halves, noiseless because the noise figure adds their 290 k noise
rsp inp emfp 50 noisy=0
rsn inn emfn 50 noisy=0
vep emfp 0 dc 0 ac 0
ven emfn 0 dc 0 ac 0

* probe current into both tanks, in phase or opposed
icp 0 outp dc 0 ac 0
icn 0 outn dc 0 ac 0

* band and gain code pins, set by the control block for each run
vband0 band0src 0 dc 0
vband1 band1src 0 dc 0
vband2 band2src 0 dc 0
vband3 band3src 0 dc 0
rband0 band0src band0 200
rband1 band1src band1 200
rband2 band2src band2 200
rband3 band3src band3 200
vcode0 code0src 0 dc 0
vcode1 code1src 0 dc 0
vcode2 code2src 0 dc 0
vcode3 code3src 0 dc 0
vcode4 code4src 0 dc 0
rcode0 code0src code0 200
rcode1 code1src code1 200
rcode2 code2src code2 200
rcode3 code3src code3 200
rcode4 code4src code4 200

* logic pins
vquench quenchsrc 0 dc 0
vkick kicksrc 0 dc 0
vstrobe strobesrc 0 dc 0
vdone donesrc 0 dc 0
rquench quenchsrc quench 200
rkick kicksrc kick 200
rstrobe strobesrc strobe 200
rdone donesrc done 200
cosc osc 0 10f

xdut inp inn outp outn vdd 0 irefpin band0 band1 band2 band3
+ code0 code1 code2 code3 code4 quench kick strobe osc done qtank_analog

.csparam supply_v = {vdd}
.csparam band_first = {band_first}
.csparam band_last = {band_last}
.csparam code_first = {code_first}
.csparam code_last = {code_last}
.csparam code_step = {code_step}
.csparam probe_runs = {probe_runs}
.csparam gain_runs = {gain_runs}
.csparam zin_runs = {zin_runs}
.csparam final_run = {final_run}
.csparam shorted_runs = {shorted_runs}
.csparam start_hz = {start_hz}
.csparam stop_hz = {stop_hz}
.csparam points = {points}
.csparam temp_runs = {temp_runs}
.csparam temp_first = {temp_first}
.csparam temp_last = {temp_last}
.csparam temp_step = {temp_step}
.csparam noise_low_hz = {0.99 * noise_hz}
.csparam noise_high_hz = {1.01 * noise_hz}

* pins and sources are set with alter, because alterparam needs a reset, and a reset parses
* and expands the netlist again at a cost above that of the operating point and the sweep
.control
define bit(word, index) floor(word / 2^index) - 2 * floor(word / 2^(index + 1))

let sweep_band = band_first
while sweep_band <= band_last
  set band_text = $&sweep_band
  alter vband0 dc = supply_v * bit(sweep_band, 0)
  alter vband1 dc = supply_v * bit(sweep_band, 1)
  alter vband2 dc = supply_v * bit(sweep_band, 2)
  alter vband3 dc = supply_v * bit(sweep_band, 3)
  alter vquench dc = 0
  let sweep_code = code_first
  while sweep_code <= code_last
    set code_text = $&sweep_code
    alter vcode0 dc = supply_v * bit(sweep_code, 0)
    alter vcode1 dc = supply_v * bit(sweep_code, 1)
    alter vcode2 dc = supply_v * bit(sweep_code, 2)
    alter vcode3 dc = supply_v * bit(sweep_code, 3)
    alter vcode4 dc = supply_v * bit(sweep_code, 4)

    * probe runs hold done low: the trials see the tanks with the input pins shorted
    if probe_runs > 0
      alter vdone dc = 0
      alter vep acmag = 0
      alter ven acmag = 0
      alter icp acmag = 1
      alter icn acmag = 1
      ac lin $&points $&start_hz $&stop_hz
      wrdata ac_cm_{$band_text}_{$code_text}.txt v(outp) v(outn) v(inp) v(inn)
      alter icn acmag = -1
      ac lin $&points $&start_hz $&stop_hz
      wrdata ac_dm_{$band_text}_{$code_text}.txt v(outp) v(outn) v(inp) v(inn)
    end

    if zin_runs > 0
      alter vdone dc = 0
      alter vep acmag = 0
      alter ven acmag = 0
      alter icp acmag = 1
      alter icn acmag = 1
      ac lin $&points $&start_hz $&stop_hz
      wrdata zin_{$band_text}_{$code_text}.txt v(outp) v(vdd) l.xdut.xtp.l1#branch
    end

    * gain runs hold done high, as in operation
    if gain_runs > 0
      alter vdone dc = supply_v
      alter vep acmag = 0.5
      alter ven acmag = -0.5
      alter icp acmag = 0
      alter icn acmag = 0
      ac lin $&points $&start_hz $&stop_hz
      wrdata ac_gain_{$band_text}_{$code_text}.txt v(outp) v(outn) v(inp) v(inn)
    end

    * the same gain run with done low, the input pins shorted as during the trials
    if shorted_runs > 0
      alter vdone dc = 0
      alter vep acmag = 0.5
      alter ven acmag = -0.5
      alter icp acmag = 0
      alter icn acmag = 0
      ac lin $&points $&start_hz $&stop_hz
      wrdata ac_shorted_{$band_text}_{$code_text}.txt v(outp) v(outn) v(inp) v(inn)
    end

    let sweep_code = sweep_code + code_step
  end
  let sweep_band = sweep_band + 1
end

* operating points and noise at the first band and code
if final_run > 0
  set band_text = $&band_first
  set code_text = $&code_first
  alter vband0 dc = supply_v * bit(band_first, 0)
  alter vband1 dc = supply_v * bit(band_first, 1)
  alter vband2 dc = supply_v * bit(band_first, 2)
  alter vband3 dc = supply_v * bit(band_first, 3)
  alter vep acmag = 0.5
  alter ven acmag = -0.5
  alter icp acmag = 0
  alter icn acmag = 0

  * reset state as the logic holds it before start
  alter vcode0 dc = 0
  alter vcode1 dc = 0
  alter vcode2 dc = 0
  alter vcode3 dc = 0
  alter vcode4 dc = 0
  alter vquench dc = supply_v
  alter vdone dc = 0
  op
  let detector_bias = v(xdut.xdet.gain_bias)
  let reference = v(xdut.dacref)
  let bias = v(xdut.nbias)
  echo reset_point_v $&detector_bias $&reference $&bias

  alter vcode0 dc = supply_v * bit(code_first, 0)
  alter vcode1 dc = supply_v * bit(code_first, 1)
  alter vcode2 dc = supply_v * bit(code_first, 2)
  alter vcode3 dc = supply_v * bit(code_first, 3)
  alter vcode4 dc = supply_v * bit(code_first, 4)
  alter vquench dc = 0
  alter vdone dc = supply_v
  op
  let supply_current = i(vamm)
  let positive_vsd = @n.xdut.xgm.xmp.nsg13_lv_pmos[vds]
  let positive_vdsat = @n.xdut.xgm.xmp.nsg13_lv_pmos[vdss]
  let negative_vsd = @n.xdut.xgm.xmn.nsg13_lv_pmos[vds]
  let negative_vdsat = @n.xdut.xgm.xmn.nsg13_lv_pmos[vdss]
  echo supply_current_a $&supply_current
  echo gm_positive_v $&positive_vsd $&positive_vdsat
  echo gm_negative_v $&negative_vsd $&negative_vdsat
  noise v(outp,outn) vep lin 3 $&noise_low_hz $&noise_high_hz
  setplot previous
  wrdata noise_{$band_text}_{$code_text}.txt onoise_spectrum
end

* temperature runs at the first band
if temp_runs > 0
  set band_text = $&band_first
  alter vband0 dc = supply_v * bit(band_first, 0)
  alter vband1 dc = supply_v * bit(band_first, 1)
  alter vband2 dc = supply_v * bit(band_first, 2)
  alter vband3 dc = supply_v * bit(band_first, 3)
  alter vquench dc = 0
  let sweep_temp = temp_first
  while sweep_temp <= temp_last
    set temp_text = $&sweep_temp
    option temp=$&sweep_temp
    let sweep_code = code_first
    while sweep_code <= code_last
      set code_text = $&sweep_code
      alter vcode0 dc = supply_v * bit(sweep_code, 0)
      alter vcode1 dc = supply_v * bit(sweep_code, 1)
      alter vcode2 dc = supply_v * bit(sweep_code, 2)
      alter vcode3 dc = supply_v * bit(sweep_code, 3)
      alter vcode4 dc = supply_v * bit(sweep_code, 4)
      alter vdone dc = 0
      alter vep acmag = 0
      alter ven acmag = 0
      alter icp acmag = 1
      alter icn acmag = 1
      ac lin $&points $&start_hz $&stop_hz
      wrdata drift_cm_{$temp_text}_{$band_text}_{$code_text}.txt v(outp) v(outn) v(inp) v(inn)
      alter icn acmag = -1
      ac lin $&points $&start_hz $&stop_hz
      wrdata drift_dm_{$temp_text}_{$band_text}_{$code_text}.txt v(outp) v(outn) v(inp) v(inn)
      let sweep_code = sweep_code + code_step
    end
    set code_text = $&code_first
    alter vcode0 dc = supply_v * bit(code_first, 0)
    alter vcode1 dc = supply_v * bit(code_first, 1)
    alter vcode2 dc = supply_v * bit(code_first, 2)
    alter vcode3 dc = supply_v * bit(code_first, 3)
    alter vcode4 dc = supply_v * bit(code_first, 4)
    alter vdone dc = supply_v
    alter vep acmag = 0.5
    alter ven acmag = -0.5
    alter icp acmag = 0
    alter icn acmag = 0
    ac lin $&points $&start_hz $&stop_hz
    wrdata drift_gain_{$temp_text}_{$band_text}_{$code_text}.txt v(outp) v(outn) v(inp) v(inn)
    let sweep_temp = sweep_temp + temp_step
  end
end

rusage time
.endc

.end
