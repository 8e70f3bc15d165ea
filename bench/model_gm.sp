model block run, transconductance of the input pair against supply
* serves the row model_agreement through the model's gm_in

.include header.spice
.include cells.spice

* supplies swept, frequency of the reading
.param supply_first = 1.08
.param supply_step = 0.12
.param supply_count = 3
.param frequency = 2.4g

* set by the control block for each run
.param supply = 1.2

vsup vdd 0 dc {supply}

* reference current
iref 0 irefpin 50u
rir irefpin 0 1meg
cir irefpin 0 1p

* pins driven in antiphase at 0 V dc, the gates biased by the input bias
vep inp 0 dc 0 ac 0.5
ven inn 0 dc 0 ac -0.5

* done high opens the input short
vdone donesrc 0 dc {supply}
rdone donesrc done 200
vkick kick 0 dc 0

* the pair's drains held at vdd through ammeters
vdp vdd outp dc 0
vdn vdd outn dc 0

xbias irefpin nbias casc gbias ibdet iin vdd 0 qtank_bias
xinb inp inn gatep gaten iin done vdd 0 qtank_input_bias
xin outp outn gatep gaten nbias kick vdd 0 qtank_input_pair

.csparam supply_first = {supply_first}
.csparam supply_step = {supply_step}
.csparam supply_count = {supply_count}
.csparam frequency = {frequency}

.control
let index = 0
while index < supply_count
  let level = supply_first + index * supply_step
  set index_text = $&index
  alterparam supply = $&level
  reset
  ac lin 1 $&frequency $&frequency
  wrdata gm_{$index_text}.txt v(gatep) v(gaten) i(vdp) i(vdn)
  let index = index + 1
end
rusage time
.endc

.end
