comma := ,
CROSSINGS := $(shell sed -n 's/^name = "\(.*\)"/\1/p' bench/crossings.toml)
CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot
JOBS ?= 8
RUN ?= build/signoff/qtank

.PHONY: crossings drift datasheet cpu

# the dac, band and detector benches at every crossing of process, passives, supply and temperature;
# outside CI, results in build/crossings/BENCH/spec/table.md
crossings: build
	signoff sim bench/crossings.toml dac band detector --corner $(subst $(eval) ,$(comma),$(CROSSINGS)) -j $(JOBS) --samples 0 --out build/crossings

# temperature drift after calibration at the five corners, two runs at a time; outside CI
drift: build
	signoff sim bench/records.toml drift --corner $(CORNERS) -j 2 --samples 0 --out build/drift
	git describe --always --dirty --abbrev=7 > build/drift/commit

# doc/datasheet.md and its plots from a signoff run (RUN may name several folders) and the records
datasheet:
	$(PYTHON) -m qtank.datasheet $(foreach run,$(RUN),--run $(run)) \
	  --cell signoff/qtank_input_pair.toml=build/signoff/qtank_input_pair \
	  --cell signoff/qtank_gm_pair.toml=build/signoff/qtank_gm_pair \
	  --model build/model-corners --mismatch build/mismatch --drift build/drift

# CPU of each bench of a signoff run in units of the reference job, whose CPU seconds on the
# same host REFERENCE gives (the README says how to run it)
cpu:
	@test -n "$(REFERENCE)" || { echo "give REFERENCE=seconds of the reference job on this host"; exit 2; }
	$(PYTHON) -m qtank.cpu $(RUN) --reference $(REFERENCE)
