detector and comparator trip swing
* rows detector_trip_spread, detector_trip_level and detector_tone_quiet

.include header.spice
.include cells.spice

* runs with the tanks quiet: the margin and the strobes under a supply tone
.param quiet_runs = 1

.param swing=0
* supply, with a 10 MHz tone in four of the quiet runs, and reference
Vdd vdd 0 dc {vdd} sin({vdd} 0 10meg 0)
Iref 0 iref 50u
Rref iref 0 1meg
Cref iref 0 1p
Xbias iref nbias cascode gbias ib input_bias vdd 0 qtank_bias
Rcascode vdd cascode 10k
Rinput_bias input_bias 0 10k

* The gain stages take their bias from the DAC reference, so it is here with the
* DAC at code 0, whose release edge kicks dacref as in a trial.
Xreference dacref vdd 0 qtank_dac_reference
Xdac source_p source_n dacref 0 0 0 0 0 quench vdd 0 qtank_gm_dac
Rsource_p source_p 0 5k
Rsource_n source_n 0 5k

* tanks
* Each tank is a passive primary (Q 5 at 2.4 GHz) driven by a tone current, so the
* detector sees the tank's impedance and swing is measured on outp, not assumed.
* The input pair's 1.7 mA flows through each coil except while the tail is open.
Lcoil_p outp coil_p 1.6n
Rcoil_p coil_p vdd 4.83
Ctank_p outp 0 2.72p
Lcoil_n outn coil_n 1.6n
Rcoil_n coil_n vdd 4.83
Ctank_n outn 0 2.72p
Ipair_p outp 0 pulse(1.7m 0 85n 1n 1n 49n 1)
Ipair_n outn 0 pulse(1.7m 0 85n 1n 1n 49n 1)

* tones in phase on both tanks, as the common mode that the search finds
* In the quiet runs a previous trial ends oscillating at 150 mV, stopped after
* exactly 24 cycles, so that the quench has to clear a tripped detector.
Iprevious_p 0 outp sin(0 {150m/120.5} 2.4g 50n)
Iprevious_n 0 outn sin(0 {150m/120.5} 2.4g 50n)
Istop_p 0 outp sin(0 {-150m/120.5} 2.4g 60n)
Istop_n 0 outn sin(0 {-150m/120.5} 2.4g 60n)

* The trial's tone starts 30 ns before the strobe rather than at the kick, because
* the hold and the gain stages' couplings settle within a few ns and the carrier's
* cycles set the cost of every run. It stops 5 ns after the strobe, after exactly
* 84 cycles. The comparator has decided by then, although osc rises only 5 to 10 ns
* after the strobe. The trials set these amplitudes with alter.
Itone_p 0 outp sin(0 {swing/120.5} 2.4g 155n)
Itone_n 0 outn sin(0 {swing/120.5} 2.4g 155n)
Itone_stop_p 0 outp sin(0 {-swing/120.5} 2.4g 190n)
Itone_stop_n 0 outn sin(0 {-swing/120.5} 2.4g 190n)

* logic edges through the IP's buffers, quench high from the start as in reset
Vquench quench_source 0 pwl(0 {vdd} 20n {vdd} 20.3n 0 60n 0 60.3n {vdd} 110n {vdd} 110.3n 0)
Rquench quench_source quench_pin 200
Xquench_buffer quench quench_pin vdd 0 sg13g2_buf_1
* strobe 75 ns after the release and 50 ns after the tail closes
Vstrobe strobe_source 0 pulse(0 {vdd} 185n 0.3n 0.3n 49.7n 1)
Rstrobe strobe_source strobe_pin 200
Xstrobe_buffer strobe strobe_pin vdd 0 sg13g2_buf_1

Xdetector outp outn det thr quench ib dacref vdd 0 qtank_detector
Xcomparator det thr strobe verdict vdd 0 qtank_comparator
Xverdict_buffer osc verdict vdd 0 sg13g2_buf_1
Cosc osc 0 5f

.csparam quiet_runs = {quiet_runs}

.control
set num_threads=1
save v(outp) v(det) v(thr) v(osc) v(vdd)

* The ratio is taken to the 12.5 mV that the detector gives at tt, which puts the
* decision 50 ns after the kick at or just below the zero-damping code
* (note "A gain stage ahead of the oscillation detector").
set nominal = 12.5e-3

* quiet tanks
if quiet_runs > 0
  tran 1n 205n
  meas tran detected find v(det) at=183n
  meas tran threshold find v(thr) at=183n
  let margin_mv = (threshold - detected)*1e3
  print margin_mv
end

* quiet tanks under a 20 mVpp supply tone, strobed at four phases of it
if quiet_runs > 0
  let nominal_supply = @vdd[dc]
  set nominal_supply = "$&nominal_supply"
  set tone_trips = 0
  set tone_margin = 1e3
  foreach delay 5n 30n 55n 80n
    alter @vdd[sin] = [ $nominal_supply 10m 10meg $delay ]
    tran 1n 205n
    meas tran detected_tone find v(det) at=183n
    meas tran threshold_tone find v(thr) at=183n
    meas tran level_tone find v(osc) at=203n
    meas tran rail_tone find v(vdd) at=203n
    let phase_margin = (threshold_tone - detected_tone)*1e3
    if phase_margin lt $tone_margin
      set tone_margin = "$&phase_margin"
    end
    if (level_tone gt 0.1*rail_tone) and (level_tone lt 0.9*rail_tone)
      echo "error: the verdict under the tone at $delay is not a logic level"
    end
    if level_tone gt rail_tone/2
      let trips = $tone_trips + 1
      set tone_trips = "$&trips"
    end
  end
  alter @vdd[sin] = [ $nominal_supply 0 10meg 0 ]
  let tone_margin_mv = $tone_margin
  let tone_trips = $tone_trips
  print tone_margin_mv tone_trips
end

* bisection on the drive
* Drives lie on a grid of 64 steps up to twice the nominal. The search starts
* over 0.5 to 1.5 times the nominal, the row's limits taken as drive, and runs an
* end of that range only when the last step ends beside it. When that end
* disagrees, the search goes on below 0.5 or above 1.5 times the nominal, so it
* ends on the same step as a bisection over the whole grid.
* Plain variables carry the search from run to run, because every tran starts a
* new plot and vectors made by let stay behind in the old one.
* Every trial is a run of its own from the operating point, because 150 ns after
* a strobe the comparator's tail node has not recovered and the comparator trips
* sooner (note "Detector bench cost"). The trials set the drive with alter instead
* of reloading the deck, and they leave out the previous trial's tone.
* Without that tone the first quench cycle clears nothing, so the trials start in
* the operating point's quench-high state and release at 30 ns. Tail, release,
* tone, strobe and the tone's stop keep their spacing, 80 ns earlier than in the
* quiet runs, whose sources stay as written.
* Each trial stops at its tone's start, a breakpoint, so that the solver takes the
* tone from its first cycle. After the quiet runs ngspice warns that this stop lies
* in the past and is ignored, but it holds for every later tran.
alter @iprevious_p[sin] = [ 0 0 2.4g 50n ]
alter @iprevious_n[sin] = [ 0 0 2.4g 50n ]
alter @istop_p[sin] = [ 0 0 2.4g 60n ]
alter @istop_n[sin] = [ 0 0 2.4g 60n ]
let supply_level = @vdd[dc]
set supply_level = "$&supply_level"
alter @vquench[pwl] = [ 0 $supply_level 30n $supply_level 30.3n 0 ]
alter @ipair_p[pulse] = [ 1.7m 0 5n 1n 1n 49n 1 ]
alter @ipair_n[pulse] = [ 1.7m 0 5n 1n 1n 49n 1 ]
alter @vstrobe[pulse] = [ 0 $supply_level 105n 0.3n 0.3n 49.7n 1 ]
stop when time = 75n
set low = 16
set high = 48
set low_known = 0
set high_known = 0
set low_swing = 0
set high_swing = 0
repeat 10
  if ($high - $low gt 1) or ($low_known eq 0) or ($high_known eq 0)
    if $high - $low gt 1
      let next = floor(($low + $high)/2)
    else
      if $low_known eq 0
        let next = $low
      else
        let next = $high
      end
    end
    set next = "$&next"
    let drive = $next*2*$nominal/64
    let current = drive/120.5
    alter @itone_p[sin] = [ 0 $&current 2.4g 75n ]
    alter @itone_n[sin] = [ 0 $&current 2.4g 75n ]
    alter @itone_stop_p[sin] = [ 0 -$&current 2.4g 110n ]
    alter @itone_stop_n[sin] = [ 0 -$&current 2.4g 110n ]
    set drive = "$&drive"
    tran 1n 125n
    resume
    meas tran level find v(osc) at=123n
    meas tran supply find v(vdd) at=123n
    meas tran mean avg v(outp) from=80n to=100n
    let ripple = (v(outp) - mean)^2
    meas tran power avg ripple from=80n to=100n
    let amplitude = sqrt(2*power)
    if (level gt 0.1*supply) and (level lt 0.9*supply)
      echo "error: the verdict at $drive is not a logic level"
    end
    if level gt supply/2
      if $next eq $low
        set low = 0
        set low_swing = 0
        set low_known = 1
      end
      set high = $next
      set high_swing = "$&amplitude"
      set high_known = 1
    else
      if $next eq $high
        set high = 64
        set high_swing = 0
        set high_known = 1
      end
      set low = $next
      set low_swing = "$&amplitude"
      set low_known = 1
    end
  end
end

if $high_swing eq 0
  echo "error: no swing up to twice the nominal trips"
else
  let trip_mv = ($low_swing + $high_swing)/2*1e3
  let trip_ratio = trip_mv/($nominal*1e3)
  print trip_mv trip_ratio
end
.endc

.end
