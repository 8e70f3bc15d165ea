qtank transconductor current at the kick after a supply ramp and after each quench release
* rows dac_recovery and dac_reference_startup

.param ramp=100n start=700n band=8

* supply and reference current from zero, through the package
vsup vsrc 0 dc 0 pwl(0 0 {ramp} {vdd})
rsup vsrc vs1 0.5
lsup vs1 vdd 1n
iload vdd 0 pulse(0 4m 0 0.1n 0.1n 1n 20n)
iref 0 irefpin dc 0 pwl(0 0 {ramp} 50u)
rir irefpin 0 1meg
cir irefpin 0 1p

* bias, reference, dac and transconductors as in the ip
* the transconductor gates take their ac coupling from vdd, not from the tanks,
* so that no trial code can oscillate and the current seen is the bias alone.
Xbias irefpin nbias casc gbias ibdet iin vdd 0 qtank_bias
Xref dacref vdd 0 qtank_dac_reference
Xdac srcp srcn dacref code0 code1 code2 code3 code4 quench vdd 0 qtank_gm_dac
Xgb vdd vdd gmgp gmgn srcp srcn gbias vdd 0 qtank_gm_bias
Xgm gmgp gmgn srcp srcn drainp drainn casc vdd 0 qtank_gm_pair

* tanks, input stage and decoupling, so that the kick reaches the supply
Xtp outp vdd drainp secp qtank_xfmr
Xtn outn vdd drainn secn qtank_xfmr
Xvp outp band0 band1 band2 band3 vdd 0 qtank_varicap
Xvn outn band0 band1 band2 band3 vdd 0 qtank_varicap
Xinb inp inn gatep gaten iin done vdd 0 qtank_input_bias
Xin outp outn gatep gaten nbias kick vdd 0 qtank_input_pair
Xdecap vdd 0 qtank_decap
rsp inp 0 50
rsn inn 0 50
cop outp 0 100f
con outn 0 100f
rload outp outn 5k

* secondary returns, where the transconductor current is read
vsecp secp 0 0
vsecn secn 0 0

* logic pins through 200 ohm with 0.3 ns edges
* three trials of four 50 ns clocks: quench and code load on a falling edge,
* release one clock later, kick 25 ns after the release. the codes 16, 15 and
* 28 are trial codes of the search, and the step to 15 switches every bit.
* the first trial starts at 700 ns, as start rises 500 ns after the ramp and
* passes two flops. until then the dac is quenched at code 0.
vquench quenchsrc 0 pwl(0 0 {ramp} {vdd} {start+50n} {vdd} {start+50.3n} 0 {start+200n} 0 {start+200.3n} {vdd}
+ {start+250n} {vdd} {start+250.3n} 0 {start+400n} 0 {start+400.3n} {vdd} {start+450n} {vdd} {start+450.3n} 0)
rquench quenchsrc quench 200
vkick kicksrc 0 pwl(0 0 {start} 0 {start+0.3n} {vdd} {start+75n} {vdd} {start+75.3n} 0
+ {start+200n} 0 {start+200.3n} {vdd} {start+275n} {vdd} {start+275.3n} 0
+ {start+400n} 0 {start+400.3n} {vdd} {start+475n} {vdd} {start+475.3n} 0)
rkick kicksrc kick 200
vlow lowsrc 0 pwl(0 0 {start+200n} 0 {start+200.3n} {vdd})
vtop topsrc 0 pwl(0 0 {start} 0 {start+0.3n} {vdd} {start+200n} {vdd} {start+200.3n} 0 {start+400n} 0 {start+400.3n} {vdd})
vmid midsrc 0 pwl(0 0 {start+200n} 0 {start+200.3n} {vdd} {start+400n} {vdd} {start+400.3n} 0)
rcode0 midsrc code0 200
rcode1 midsrc code1 200
rcode2 lowsrc code2 200
rcode3 lowsrc code3 200
rcode4 topsrc code4 200
vdone done 0 dc {vdd}
vband0 band0 0 dc {vdd*(floor(band/1)-2*floor(band/2))}
vband1 band1 0 dc {vdd*(floor(band/2)-2*floor(band/4))}
vband2 band2 0 dc {vdd*(floor(band/4)-2*floor(band/8))}
vband3 band3 0 dc {vdd*(floor(band/8)-2*floor(band/16))}

.control
save i(vsecp) v(xref.loop)
tran 20p 1.3u 0 200p

* reference start-up
meas tran loop_settled find v(xref.loop) at=680n
let loop_target = 0.99*loop_settled
meas tran reference_startup_s when v(xref.loop)=$&loop_target rise=1
let reference_startup_ns = reference_startup_s*1e9
echo reference_startup_ns = $&reference_startup_ns

* current just before each kick against its settled value
meas tran kick1 avg i(vsecp) from=774n to=775n
meas tran kick2 avg i(vsecp) from=974n to=975n
meas tran kick3 avg i(vsecp) from=1174n to=1175n
meas tran settled1 avg i(vsecp) from=890n to=899n
meas tran settled2 avg i(vsecp) from=1090n to=1099n
meas tran settled3 avg i(vsecp) from=1290n to=1299n
meas tran quenched avg i(vsecp) from=730n to=749n
let lsb = (settled3 - settled2)/13
let error1 = abs(kick1 - settled1)/lsb
let error2 = abs(kick2 - settled2)/lsb
let error3 = abs(kick3 - settled3)/lsb
let recovery_lsb = error1
if error2 gt recovery_lsb
  let recovery_lsb = error2
end
if error3 gt recovery_lsb
  let recovery_lsb = error3
end
echo first_release_lsb = $&error1
echo recovery_lsb = $&recovery_lsb
let lsb_ua = lsb*1e6
let quenched_ua = abs(quenched)*1e6
echo lsb_ua = $&lsb_ua
echo quenched_ua = $&quenched_ua
.endc
.end
