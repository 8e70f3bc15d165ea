detector and comparator trip amplitude

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../../circuit/qtank_detector.spice
.include ../../circuit/qtank_comparator.spice

.param vdd=1.2

* supplies and bias
* The detector has a supply source of its own, so that its current, ib included, can be read.
Vdd vdd 0 {vdd}
Vdetector vdd_detector 0 {vdd}
Ibias vdd_detector ib 20u

* tank tone
* Each 200 ns trial quenches for 50 ns, starts the tone at 75 ns and strobes at 175 ns,
* as the calibration logic does. High and low steps alternate, so that every quench
* has to clear a tripped detector.
Venvelope envelope 0 pwl(0 0 85n 0 86n 150m 210n 150m 211n 0 285n 0 286n 40m 410n 40m 411n 0
+ 485n 0 486n 120m 610n 120m 611n 0 685n 0 686n 70m 810n 70m 811n 0
+ 885n 0 886n 110m 1010n 110m 1011n 0 1085n 0 1086n 80m 1210n 80m 1211n 0
+ 1285n 0 1286n 100m 1410n 100m 1411n 0 1485n 0 1486n 90m 1610n 90m 1611n 0)
Btone tone 0 v={vdd} + v(envelope)*sin(2*pi*2.4e9*time)
Vprobe drive_p tone dc 0 ac 1
Rsource_p drive_p outp 20
Rsource_n tone outn 20

* logic inputs
Vquench quench_source 0 pulse(0 {vdd} 10n 0.3n 0.3n 49.7n 200n)
Rquench quench_source quench 200
Vstrobe strobe_source 0 pulse(0 {vdd} 185n 0.3n 0.3n 24.7n 200n)
Rstrobe strobe_source strobe 200

Xdetector outp outn det thr quench ib vdd_detector 0 qtank_detector
Xcomparator det thr strobe decision vdd 0 qtank_comparator
Xbuffer logic decision vdd 0 sg13g2_buf_1
Cload logic 0 10f

.control
set num_threads=1

* tank load at 2.4 GHz, quench low
ac lin 1 2.4g 2.4g
let admittance = -i(vprobe)/v(outp)
let load_ff = imag(admittance)/(2*pi*2.4e9)*1e15
let load_us = real(admittance)*1e6
print load_ff load_us

save v(logic) v(vdd) v(det) v(thr) i(vdetector)
tran 20p 1.61u 0 20p
meas tran idle avg i(vdetector) from=2n to=9n
meas tran quenched avg i(vdetector) from=40n to=58n
let idet_ua = -idle*1e6
let idet_quench_ua = -quenched*1e6
print idet_ua idet_quench_ua

* decision and det - thr in mV, 20 ns after each strobe
compose amplitudes values 150 40 120 70 110 80 100 90
let trip_mv = 1e3
let highest_miss = 0
let k = 0
while k lt length(amplitudes)
  let amplitude = amplitudes[k]
  let at = 205e-9 + k*200e-9
  meas tran level find v(logic) at=$&at
  meas tran supply find v(vdd) at=$&at
  meas tran detected find v(det) at=$&at
  meas tran threshold find v(thr) at=$&at
  let tripped = level gt supply/2
  let resolved = (level lt 0.1*supply) or (level gt 0.9*supply)
  let margin = (detected - threshold)*1e3
  if not resolved
    echo "error: the decision at $&amplitude mV is not a logic level"
  end
  echo "decision_$&amplitude = $&tripped"
  echo "margin_$&amplitude = $&margin"
  if tripped
    if amplitude lt trip_mv
      let trip_mv = amplitude
    end
  else
    if amplitude gt highest_miss
      let highest_miss = amplitude
    end
  end
  let k = k + 1
end

* one threshold between every miss and every trip
let monotonic = highest_miss lt trip_mv
print monotonic
if trip_mv lt 1e3
  print trip_mv
else
  echo "error: no amplitude trips"
end
.endc

.end
