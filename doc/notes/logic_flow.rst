The calibration logic through the stock OpenROAD flow
=====================================================

The calibration logic (qtank_cal) is taken from its SystemVerilog source to a
routed block by OpenROAD-flow-scripts as installed in ``$FLOW_HOME``, on the
platform ihp-sg13g2, at a 50 ns clock (20 MHz). The flow's own files are
used unchanged. The project gives it a configuration (flow/config.mk), an
SDC (flow/qtank_cal.sdc) and two short Tcl files for the routing tracks and
the global router's layer adjustment. ``make flow`` runs every stage from
synthesis to the final report in build/flow, and ``make build`` includes
it. Each run starts from an empty build/flow. The flow's default Verilog
frontend (Yosys read_verilog) reads the RTL, so the slang frontend is not
needed.

Constraints
-----------

=========================  ==================================================
Constraint                 Value
=========================  ==================================================
clk                        50 ns, uncertainty 0.2 ns setup and 0.05 ns hold
Derate                     0.95 early and 1.05 late, cells and nets
osc                        input delay 0 to 10 ns after the rising edge
start                      at most 10 ns to the synchroniser, no hold check
code, quench, kick,        output delay 0 to 10 ns before the rising edge
strobe, done
Inputs and outputs         driven by sg13g2_buf_4, loaded by 10 fF
=========================  ==================================================

The start input is asynchronous and only clears the two-stage synchroniser,
so its path keeps a bound and loses its hold (removal) check. The code and
quench registers switch on the falling edge and are timed as half-cycle
paths.

Flow settings
-------------

==========================  ==============================  ===============================================
Variable                    Value                           Why
==========================  ==============================  ===============================================
DIE_AREA, CORE_AREA         140 um square, core 100 um      the platform's power ring needs a core of at
                            square 20 um inside             least 100 um and 20 um to the die edge
CORNERS                     slow fast                       repair sees the slow and the fast Liberty
                                                            (the platform's SLOW_LIB_FILES and
                                                            FAST_LIB_FILES), not the typical one alone
HOLD_SLACK_MARGIN           0.1 ns                          hold repair leaves some margin at the fast corner
CTS_CLUSTER_SIZE            8                               Liberty limits every net to a fanout of 8, the
                                                            clock nets too
CTS_BUF_DISTANCE            100 um                          the same limit at the root of the tree
MAKE_TRACKS                 flow/make_tracks.tcl            0.48 um in x and 0.42 um in y on Metal1 to
                                                            Metal5, the cells' own grid, where the
                                                            platform's tracks miss it
FASTROUTE_TCL               flow/fastroute.tcl              layer adjustment 0.3 in place of 0.05
FILL_CELLS                  sg13g2_fill_1, _2, _4, _8       decap cells break rule M1.b
NUM_CORES                   2                               the machine's share for one job
TMPDIR                      /tmp                            Yosys's abc hangs with a long TMPDIR
==========================  ==============================  ===============================================

Benches
-------

The bench logic_flow (``python3 -m qtank.logic_flow timing``, after ``make
-s flow``) prints the router's violations and the worst setup and hold
slack at the slow and the fast corner. The violations are counted in the
detailed router's DRC report, and the bench fails unless the router's log
gives the same count for its last iteration. Each corner is timed in an
OpenSTA session of its own (flow/timing.tcl) that reads that corner's
Liberty alone, the routed netlist (6_final.v), the project's SDC with
propagated clocks and the 5% derates, and the SPEF that the flow's final
step extracts with OpenRCX and the platform's rules. The bench fails when
check_setup reports anything (unconstrained endpoints, missing clocks,
loops), when a driver other than a dummy clock-tree load has no
parasitics, or when a report line is missing or can't be read.

Note that the flow extracts one nominal RC corner, so the slow and fast
sessions read the same parasitics. The largest wire delay on the reported
paths is 5 ps, so the cells set every slack.

The bench logic_routed (``python3 -m qtank.logic_flow routed``) runs the
self-checking bench rtl/qtank_cal_tb.sv on the routed netlist with the
kit's cell models (sg13g2_stdcell.v and sg13g2_udp.v) in Icarus, and prints
its failure count. The models' specify blocks carry zero delays, so this
run checks function and reset, not timing. Fill and tap cells are left out
of the netlist by the flow, which writes no power pins, and the netlist
takes the bench's timescale. The own row logic_bench_routed allows no
failure.

Results
-------

``make flow`` and ``signoff sim signoff/qtank.toml BENCH --corner tt`` for
both benches, on commit d70761c, 2026-12-24:

=====================================  ==========================================
Figure                                 Value
=====================================  ==========================================
Cells besides fill                     130 (16 registers, 7 clock buffers,
                                       6 clock inverters, 19 repair buffers)
Cell area                              1842 um2, 20% of the core
Router violations                      0 (13 after the second iteration)
Setup slack, slow (1.08 V, 125 C)      9.64 ns (start bound), clk paths 13.85 ns
Hold slack, slow                       0.44 ns
Setup slack, fast (1.32 V, -40 C)      9.85 ns (start bound), clk paths 14.40 ns
Hold slack, fast                       0.15 ns
Routed bench                           0 failures, 20 clocks from start to done
Flow run time                          126 s wall, 127 s user and 24 s system
Bench run time                         2.5 s (logic_flow), 2.2 s (logic_routed)
=====================================  ==========================================

The slack figures include every check of their kind, so recovery and
removal of the internal reset (run) are judged with the data paths. The
worst setup slack at both corners is the start input's 10 ns bound. The
flow's own final report, which holds both corners in one session, gives
the same worst setup (9.64 ns) and hold (0.15 ns) slack. Hold repair after
the clock tree inserted one buffer.

.. image:: ../figures/logic_routed.png

The picture (``make flow-png``, flow/routed_png.py) shows the final GDS
without the top-metal power ring and straps.

Failure met
-----------

The routed bench first stopped in elaboration with "parameter MARGIN not
found", because synthesis folds the bench's MARGIN parameter into the gates.
The bench now compiles a copy of the routed netlist in its run folder in
which the module declares MARGIN with the RTL's default value. The
parameter changes nothing in the gates, so a bench that asks for another
margin fails its checks (with MARGIN 4 it counted 1276 failures).

Not run
-------

Timing in the gate-level run (no SDF is annotated), extraction at minimum
and maximum RC, and KLayout DRC and LVS of the routed block were not run.
