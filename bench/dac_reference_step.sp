qtank dac reference loop response to a supply step
* rows dac_reference_ring and dac_reference_settle

.param step=30m

* supply through the package, stepped down and back up with 1 ns edges
vsup vsrc 0 dc {vdd} pwl(0 {vdd} 100n {vdd} 101n {vdd-step} 300n {vdd-step} 301n {vdd})
rsup vsrc vs1 0.5
lsup vs1 vdd 1n

* reference into the dac diode, dac quenched
Xref dacref vdd 0 qtank_dac_reference
Xdac vdd vdd dacref 0 0 0 0 0 quench vdd 0 qtank_gm_dac
rquench vdd quench 200

.control
save v(xref.loop) v(xref.core) v(vdd)
tran 10p 500n 0 100p

* the loop node before and after the rising step, and its extremes between
meas tran before find v(xref.loop) at=299n
meas tran after find v(xref.loop) at=495n
meas tran highest max v(xref.loop) from=301n to=495n
meas tran lowest min v(xref.loop) from=301n to=495n
* the supply edge couples straight into the loop node, so its first excursion
* is no overshoot. a ringing loop also crosses to the far side of its final
* value, and ring_pct is the smaller of the two excursions.
let change = after - before
let above = highest - after
let below = after - lowest
let ring = above
if below lt ring
  let ring = below
end
let ring_pct = 100*ring/abs(change)
let loop_change_mv = change*1e3
echo loop_change_mv = $&loop_change_mv
echo ring_pct = $&ring_pct

* settling: last time the loop node lies outside 2% of the change from its final value
let band = 0.02*abs(change)
let outside = abs(v(xref.loop) - after) gt band
let late = outside*(time gt 301e-9)*time
let settle_ns = (vecmax(late) - 301e-9)*1e9
echo settle_ns = $&settle_ns
.endc
.end
