CONFIG  := signoff/launchgain.toml
PYTHON  ?= python3
SIGNOFF ?= signoff
JOBS    ?= $(shell nproc)

.PHONY: all netlists sim check test pending crossings clean

all: rtl netlists

include rtl/rtl.mk

# GENERATED NETLISTS
# the committed DAC netlist must be what its generator types out
netlists: build/netlists/lg_trimdac.spice
build/netlists/lg_trimdac.spice: scripts/gen_trimdac.py analog/lg_trimdac.spice
	mkdir -p $(@D)
	$(PYTHON) scripts/gen_trimdac.py > $@
	diff -u analog/lg_trimdac.spice $@

# WHOLE CIRCUIT AT TYPICAL
sim: all
	$(SIGNOFF) sim $(CONFIG) top --corner tt -j $(JOBS) --out build/sim
	cat build/sim/spec/table.md

# CROSSINGS OF THE RANGES
# each block's shortest bench at every crossing that the locked corners leave out; outside CI
CROSSING_BENCHES := ol stab load noise thd cmsweep trimrange startup cmp
crossings: all
	$(SIGNOFF) sim crossings/crossings.toml $(CROSSING_BENCHES) --samples 0 -j $(JOBS) \
	  --corner $$(sed -n 's/^name = "\(.*_[0-9]*c\)"$$/\1/p' crossings/crossings.toml | paste -sd,) \
	  --out build/crossings | tee build/crossings.log
	$(PYTHON) scripts/results_table.py --config crossings/crossings.toml --by-corner build/crossings

# SIGN-OFF
test: all
	$(PYTHON) -m pytest -q tests
	ngspice -b tests/cases/bench_arithmetic.sp > build/bench_arithmetic.log 2>&1 || { tail -n 20 build/bench_arithmetic.log; exit 1; }
	grep -x 'failures = 0' build/bench_arithmetic.log

check: test rtl-smoke
	$(SIGNOFF) run $(CONFIG) -j $(JOBS)
	@$(MAKE) --no-print-directory pending

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
