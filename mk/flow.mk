FLOW_HOME ?= /opt/orfs/flow
FLOW_WORK := build/flow
FLOW_RESULTS := $(FLOW_WORK)/results/ihp-sg13g2/qtank_cal/base
FLOW_INPUTS := rtl/qtank_cal.sv flow/config.mk flow/qtank_cal.sdc flow/make_tracks.tcl flow/fastroute.tcl

.PHONY: flow flow-png

# Benches that start the flow together wait for one another on the lock, and the later one then
# finds the results up to date.
flow:
	@mkdir -p build
	@flock build/flow.lock $(MAKE) --no-print-directory $(FLOW_RESULTS)/6_final.odb

# Yosys's abc hangs when TMPDIR is long, so it is set to /tmp. Every run starts afresh, which
# keeps stages of an earlier configuration out of the results.
$(FLOW_RESULTS)/6_final.odb: $(FLOW_INPUTS)
	rm -rf $(FLOW_WORK)
	mkdir -p $(FLOW_WORK)
	cd $(FLOW_WORK) && TMPDIR=/tmp /usr/bin/time -f 'wall %e s, user %U s, system %S s' -o flow.time \
	  $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(abspath flow/config.mk) \
	  WORK_HOME=$(abspath $(FLOW_WORK)) NUM_CORES=2 > flow.log 2>&1 || { tail -n 30 flow.log; exit 1; }

flow-png: flow
	$(PYTHON) flow/routed_png.py
