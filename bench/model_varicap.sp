model block run, tank capacitance against band from the varicap bank with the coil
* serves the row model_agreement through the model's tank capacitance

.include header.spice
.include cells.spice

* supplies and bands swept, frequency sweep around the bank's own resonance
.param supply_first = 1.08
.param supply_step = 0.12
.param supply_count = 3
.param band_first = 0
.param band_last = 15
.param start_hz = 2.4g
.param stop_hz = 4.4g
.param points = 2001

* set by the control block for each run
.param supply = 1.2
.param band = 0

vsup vdd 0 dc {supply}

* band pins
vband0 band0src 0 dc {supply * (floor(band/1) - 2*floor(band/2))}
vband1 band1src 0 dc {supply * (floor(band/2) - 2*floor(band/4))}
vband2 band2src 0 dc {supply * (floor(band/4) - 2*floor(band/8))}
vband3 band3src 0 dc {supply * (floor(band/8) - 2*floor(band/16))}
rband0 band0src band0 200
rband1 band1src band1 200
rband2 band2src band2 200
rband3 band3src band3 200

* probe current into the primary; the secondary is left open, so the coil is L1 alone
iprobe 0 tank dc 0 ac 1
rsecondary drain 0 1g

xcoil tank vdd drain 0 qtank_xfmr
xbank tank band0 band1 band2 band3 vdd 0 qtank_varicap

.csparam supply_first = {supply_first}
.csparam supply_step = {supply_step}
.csparam supply_count = {supply_count}
.csparam band_first = {band_first}
.csparam band_last = {band_last}
.csparam start_hz = {start_hz}
.csparam stop_hz = {stop_hz}
.csparam points = {points}

.control
let index = 0
while index < supply_count
  let level = supply_first + index * supply_step
  set index_text = $&index
  alterparam supply = $&level
  let sweep_band = band_first
  while sweep_band <= band_last
    set band_text = $&sweep_band
    alterparam band = $&sweep_band
    reset
    ac lin $&points $&start_hz $&stop_hz
    wrdata varicap_{$index_text}_{$band_text}.txt v(tank)
    let sweep_band = sweep_band + 1
  end
  let index = index + 1
end
rusage time
.endc

.end
