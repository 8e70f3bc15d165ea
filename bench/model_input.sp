model block run, source EMF to the input pair's gates against frequency and supply
* serves the row model_agreement through the model's input network

.include header.spice
.include cells.spice

* supplies swept, frequency sweep
.param supply_first = 1.08
.param supply_step = 0.12
.param supply_count = 3
.param start_hz = 1.9g
.param stop_hz = 2.9g
.param points = 101

* set by the control block for each run
.param supply = 1.2

vsup vdd 0 dc {supply}

* reference current
iref 0 irefpin 50u
rir irefpin 0 1meg
cir irefpin 0 1p

* 100 ohm source in two halves, 1 V of differential EMF
rsp inp emfp 50
rsn inn emfn 50
vep emfp 0 dc 0 ac 0.5
ven emfn 0 dc 0 ac -0.5

* done high opens the input short, as after calibration
vdone donesrc 0 dc {supply}
rdone donesrc done 200
vkick kick 0 dc 0

* the pair's drains held at vdd through ammeters, where the coils hold them
vdp vdd outp dc 0
vdn vdd outn dc 0

xbias irefpin nbias casc gbias ibdet iin vdd 0 qtank_bias
xinb inp inn gatep gaten iin done vdd 0 qtank_input_bias
xin outp outn gatep gaten nbias kick vdd 0 qtank_input_pair

.csparam supply_first = {supply_first}
.csparam supply_step = {supply_step}
.csparam supply_count = {supply_count}
.csparam start_hz = {start_hz}
.csparam stop_hz = {stop_hz}
.csparam points = {points}

.control
let index = 0
while index < supply_count
  let level = supply_first + index * supply_step
  set index_text = $&index
  alterparam supply = $&level
  reset
  ac lin $&points $&start_hz $&stop_hz
  wrdata input_{$index_text}.txt v(inp) v(inn) v(gatep) v(gaten) i(vdp) i(vdn)
  let index = index + 1
end
rusage time
.endc

.end
