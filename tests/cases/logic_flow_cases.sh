#!/usr/bin/env bash
# Makes the logic_flow test cases from a finished `make flow` and runs of both benches:
# the router's log and report of the finished route, a route stopped after its second
# iteration (13 violations), one timing session's log and the routed bench's output.
set -euo pipefail
cd "$(dirname "$0")/../.."

results=build/flow/results/ihp-sg13g2/qtank_cal/base
cases=tests/cases

cp build/flow/logs/ihp-sg13g2/qtank_cal/base/5_2_route.log $cases/logic_route_clean.log
cp build/flow/reports/ihp-sg13g2/qtank_cal/base/5_route_drc.rpt $cases/logic_route_clean.rpt
cp build/flow/bench_timing/sta_slow.log $cases/logic_sta_slow.log
cp build/flow/bench_routed/vvp.log $cases/logic_routed_vvp.log

script=$(mktemp)
cat > "$script" <<TCL
read_db $results/5_1_grt.odb
read_guides $results/route.guide
set_thread_count 2
detailed_route -output_drc $cases/logic_route_13.rpt -droute_end_iter 1 -verbose 1
TCL
openroad -no_init -exit "$script" > $cases/logic_route_13.log 2>&1
rm "$script"
