comma := ,
CROSSINGS := $(shell sed -n 's/^name = "\(.*\)"/\1/p' bench/crossings.toml)
JOBS ?= 8

.PHONY: crossings

# the dac and band benches at every crossing of process, passives, supply and temperature;
# outside CI, results in build/crossings/BENCH/spec/table.md
crossings: build
	signoff sim bench/crossings.toml dac band --corner $(subst $(eval) ,$(comma),$(CROSSINGS)) -j $(JOBS) --samples 0 --out build/crossings
