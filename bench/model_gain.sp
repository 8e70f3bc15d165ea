model of the stage, differential gain from the source EMF against frequency
* serves the row model_agreement and the records of gain against code and supply

* settings
.param code = 12
.param band = 8
.param supply = 1.2
.param celsius = 27
.param start_hz = 1.9g
.param stop_hz = 2.9g
.param points = 1001

* fitted at the corner by the block runs
.param vdd_nominal = 1.2
.param g_pin = 0
.param c_pin = 0
.param k_gate = 1
.param k_gate_vdd = 0
.param gm_in = 20m
.param gm_in_vdd = 0
.param c_band0 = 2p
.param c_band0_vdd = 0
.param c_step = 36f
.param c_step_vdd = 0
.param c_extra = 0
.param c_extra_slope = 0
.param c_extra_curve = 0
.param code_ref = 16
.param code_vdd = 0
.param g_ref = 0
.param g_slope = 0.4m
.param g_curve = 0

* supply, and 1 V of differential EMF
vsup vdd 0 dc {supply}
vep emfp 0 dc 0 ac 0.5
ven emfn 0 dc 0 ac -0.5

nstage emfp emfn outp outn vdd 0 qtank_stage
.model qtank_stage qtank code={code} band={band} vdd_nominal={vdd_nominal}
+ g_pin={g_pin} c_pin={c_pin} k_gate={k_gate} k_gate_vdd={k_gate_vdd}
+ gm_in={gm_in} gm_in_vdd={gm_in_vdd}
+ c_band0={c_band0} c_band0_vdd={c_band0_vdd} c_step={c_step} c_step_vdd={c_step_vdd}
+ c_extra={c_extra} c_extra_slope={c_extra_slope} c_extra_curve={c_extra_curve}
+ code_ref={code_ref} code_vdd={code_vdd} g_ref={g_ref} g_slope={g_slope} g_curve={g_curve}

.csparam celsius = {celsius}
.csparam start_hz = {start_hz}
.csparam stop_hz = {stop_hz}
.csparam points = {points}

.control
pre_osdi qtank.osdi
option temp = $&celsius
rusage time
ac lin $&points $&start_hz $&stop_hz
rusage time
wrdata model_gain.txt v(outp) v(outn)
.endc

.end
