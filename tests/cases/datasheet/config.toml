name = "small"

[[cell]]
name = "pair"
schematic = "circuit/pair.spice"
layout = "build/layout/pair.gds"
extracted = "build/extracted/pair.spice"

[[cell]]
name = "bias"
schematic = "circuit/bias.spice"

[[bench]]
name = "calibrated"
command = "python3 -m qtank.benches calibrated"
cell = ["bias", "pair"]

[[bench]]
name = "detector"
deck = "bench/detector.sp"
cell = ["bias"]

[[bench]]
name = "model"
command = "python3 -m qtank.benches model"
cell = ["bias", "pair"]

[[bench]]
name = "logic"
command = "vvp -n build/rtl/tb.vvp"
no_corners = "the bench runs the RTL in Icarus"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[spec]]
name = "gain"
figure = "calibrated.gain_db"
min = 12
unit = "dB"
about = "Gain at 2.4 GHz"

[[spec]]
name = "bandwidth"
figure = "calibrated.bw_mhz"
min = 60
max = 300
unit = "MHz"
about = "-3 dB bandwidth"

[[spec]]
name = "trip"
figure = "detector.trip_mv"
max = 18.75
unit = "mV"
about = "Detector trip"

[[spec]]
name = "agreement"
figure = "model.peak_gain_error_db"
max = 1.5
unit = "dB"
about = "Model against transistors"

[[spec]]
name = "failures"
figure = "logic.failures"
max = 0
about = "Failed checks"

[[spec]]
name = "iip3"
figure = "calibrated.iip3_dbm"
min = -20
unit = "dBm"
stretch = true
about = "Input intercept"
