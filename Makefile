PYTHON ?= python3
CONFIG := signoff/qtank.toml

.PHONY: all setup build calibrated mismatch check test signoff clean

all: build

include mk/rtl.mk
include mk/layout.mk
include mk/records.mk
include mk/flow.mk
include mk/model.mk

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

build: rtl layout extract flow model

calibrated: setup build
	signoff sim $(CONFIG) calibrated --corner tt

# twenty fixed seeds of the calibrated bench at typical, two runs at a time; not part of CI
mismatch: setup build
	signoff sim $(CONFIG) calibrated --corner tt --samples 20 -j 2 --out build/mismatch
	git describe --always --dirty --abbrev=7 > build/mismatch/commit

test: setup build
	$(PYTHON) -m pytest -q tests
	$(MAKE) --no-print-directory logic-bench logic-reset

signoff: build
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  /usr/bin/time -f "$$config: wall %e s, user %U s, system %S s" signoff run $$config || exit 1; \
	done

check: test signoff

clean:
	rm -rf build
