coil resistor, kit rppd and sg13_lv_nmos at three temperatures set in the control loop
.include header.spice
.param step = 1
v1 a 0 dc 1
r1 a b 100 tc1=3e-3
v2 b 0 dc 0
xr a c 0 rppd w=1u l=10u
v3 c 0 dc 0
xm d g 0 0 sg13_lv_nmos w=1u l=0.13u
vg g 0 dc 0.6
vd d 0 dc 0.6
.control
foreach t -20 27 85
  alterparam step = 2
  reset
  option temp=$t
  op
  let coil = i(v2)
  let poly = i(v3)
  let drain = i(vd)
  echo loop_a $t $&coil $&poly $&drain
end
.endc
.end
