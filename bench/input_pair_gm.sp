input pair transconductance, drawn cell alone
* serves the row input_pair_gm of signoff/qtank_input_pair.toml

.param vdd=1.2
.param gate_dc=0.875

* supply and tail reference, as qtank_bias mirrors it
Vdd vdd 0 {vdd}
Iref vdd ref 50u
Xref ref ref 0 0 sg13_lv_nmos w=8u l=0.5u ng=1

* gates at the replica's bias at tt, driven in antiphase
Vgp gatep 0 dc {gate_dc} ac 0.5
Vgn gaten 0 dc {gate_dc} ac 0.5 180
Vkick kick 0 0

* drains held at vdd through ammeters, as the coils hold them
Vop vdd outp 0
Von vdd outn 0

Xdut outp outn gatep gaten ref kick vdd 0 qtank_input_pair

.control
op
let current_p_ma = i(Vop) * 1e3
let current_n_ma = i(Von) * 1e3
print current_p_ma current_n_ma
* at the carrier: the tail halves meet only through the tail cap, so at low
* frequency the pair is degenerated and carries no differential current
ac lin 1 2.4g 2.4g
let gm_ms = abs(i(Vop)) / 0.5 * 1e3
print gm_ms
.endc
.end
