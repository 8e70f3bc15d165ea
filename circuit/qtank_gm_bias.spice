.subckt qtank_gm_bias tankp tankn gatep gaten srcp srcn gbias vdd vss
* tank to gate coupling, 2 pf against about 0.3 pf of gate
XCCP tankp gatep cap_cmim w=36.5u l=36.5u
XCCN tankn gaten cap_cmim w=36.5u l=36.5u
* gate feed, 5 kohm of rhigh
* the source steps by up to 0.35 v at each quench release and kicks the gate
* through its cgs. against 2 pf the gate recovers with 10 ns, well before the
* kick, at the cost of a little more tank loss.
XRGP gatep gbias vss rhigh w=0.5u l=1.85u b=0
XRGN gaten gbias vss rhigh w=0.5u l=1.85u b=0
* source bypass to vdd, 8 pf: 8 ohm at 2.4 ghz against 1/gm of 75 ohm
XCSP srcp vdd cap_cmim w=73u l=73u
XCSN srcn vdd cap_cmim w=73u l=73u
.ends
