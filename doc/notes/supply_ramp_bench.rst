Supply ramp bench
=================

The bench supply_ramp ramps vdd and iref from zero over 100 ns and raises
start a fixed wait after they arrive. Three things failed on the way, all
runs being ``signoff sim signoff/qtank.toml supply_ramp --corner tt`` on
2026-12-24.

The operating point was not at zero. With ``dc 1.2`` beside the ramp,
ngspice took the operating point at the dc value and stepped the supply to
0 at time zero. Fix: the ramped sources have dc 0.

The co-simulation stopped on a time reversal. With the clock running from
time zero at full swing while the supply ramped, ngspice cut back a step at
the clock edge at 50 ns after Icarus had already moved on, and the Icarus
shim reported "time reversal". The run went on, but the project's ngspice
wrapper fails any run whose log holds an error, as it should. Fix: in this
bench the clock, which comes from logic on the same supply, runs from the
end of the ramp.

The logic stayed unknown when start rose before the first clock edge. With
a wait of 0, start rose at 100 ns and the clock at 125 ns; the registers of
the logic, whose reset acts on the falling edge of start in the RTL, had seen
neither an edge of start nor a clock, and every code bit sat at mid-rail.
Silicon flops with a level reset would hold their reset from power-up, but
the ports now ask for clk to run while start is low, which the 500 ns wait
gives. A wait of 100 ns (two clocks) gave a valid calibration at code 14,
trials 16:0, 24:1, 20:1, 18:0, 19:1; the bench's own wait of 500 ns gave the
same. Both of these runs were made on copies that still had the input switch
across the gates (see the note on the input short), which does not touch the
biases; the bench with the final circuit, 500 ns of wait, gave the same code
and trials in the clean-clone CI run of commit 543519f.
