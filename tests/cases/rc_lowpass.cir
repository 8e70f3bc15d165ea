rc low-pass sample for the spice_io tests
v1 in 0 dc 0 ac 1 sin(0 1 1meg)
r1 in out 1k
c1 out 0 1n
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 2 1k 1meg
wrdata rc_ac.wrdata v(out) v(in)
tran 1u 3u
meas tran vmax max v(out)
meas tran tw trig v(out) val=0.1 rise=1 targ v(out) val=0.1 fall=1
meas tran pavg avg i(v1) from=1u to=2u
print vmax
echo "supply_current = $&pavg"
.endc
.end
