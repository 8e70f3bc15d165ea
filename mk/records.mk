comma := ,
CROSSINGS := $(shell sed -n 's/^name = "\(.*\)"/\1/p' bench/crossings.toml)
JOBS ?= 8

.PHONY: crossings

# the dac, band and detector benches at every crossing of process, passives, supply and temperature;
# outside CI, results in build/crossings/BENCH/spec/table.md
crossings: build
	signoff sim bench/crossings.toml dac band detector --corner $(subst $(eval) ,$(comma),$(CROSSINGS)) -j $(JOBS) --samples 0 --out build/crossings
