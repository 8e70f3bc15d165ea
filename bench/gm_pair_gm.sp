transconductor pair at the calibrated current, drawn cell alone
* serves the row gm_pair_gm of signoff/qtank_gm_pair.toml

.param vdd=1.2
.param source_current=0.764m
.param gate_dc=0.269
.param casc_dc=0.018

Vdd vdd 0 {vdd}

* each source fed by the dac current at the tt calibrated code (code 12 at band 7, 0.76 ma), bypassed to vdd
* gate and cascode biases as qtank_bias gives them at tt
Ip vdd srcp {source_current}
In vdd srcn {source_current}
Cbp srcp vdd 100p
Cbn srcn vdd 100p

* gates at the bias, cascode gates at theirs
Vgp gatep 0 dc {gate_dc} ac 1
Vgn gaten 0 dc {gate_dc}
Vc casc 0 {casc_dc}

* drains to vss through ammeters, as the secondaries hold them
Vdp drainp 0 0
Vdn drainn 0 0

Xdut gatep gaten srcp srcn drainp drainn casc vdd 0 qtank_gm_pair

.control
op
let source_p = v(srcp)
let middle_p = v(xdut.drainp_mid)
print source_p middle_p
ac lin 1 2.4g 2.4g
let gm_ms = abs(i(Vdp)) * 1e3
let gm_other_ms = abs(i(Vdn)) * 1e3
print gm_ms gm_other_ms
.endc
.end
