CONFIG  := signoff/launchgain.toml
CORE    := signoff/launchgain_core.toml
PYTHON  ?= python3
PYTHON_EXE ?= python3
SIGNOFF ?= signoff
JOBS    ?= $(shell nproc)

.PHONY: all netlists layout picture sim check test pending clean

all: rtl netlists layout

include rtl/rtl.mk

# GENERATED NETLISTS
# the committed DAC and core netlists must be what their generators type out
LEAVES := analog/lg_input.spice analog/lg_stage2.spice analog/lg_cmfb.spice

netlists: build/netlists/lg_trimdac.spice build/netlists/lg_core.spice
build/netlists/lg_trimdac.spice: scripts/gen_trimdac.py analog/lg_trimdac.spice
	mkdir -p $(@D)
	$(PYTHON) scripts/gen_trimdac.py > $@
	diff -u analog/lg_trimdac.spice $@
build/netlists/lg_core.spice: scripts/gen_core.py analog/lg_core.spice $(LEAVES)
	mkdir -p $(@D)
	$(PYTHON) scripts/gen_core.py > $@
	diff -u analog/lg_core.spice $@

# LAYOUT
# PYTHON_EXE is a Python with the klayout module
layout: build/layout/lg_core.gds
build/layout/lg_core.gds: layout/lg_core.py analog/lg_core.spice $(LEAVES)
	$(PYTHON_EXE) layout/lg_core.py $@

picture: build/layout/lg_core.gds
	$(PYTHON_EXE) scripts/layout_png.py $< doc/lg_core_layout.png

# WHOLE CIRCUIT AT TYPICAL
sim: all
	$(SIGNOFF) sim $(CONFIG) top --corner tt -j $(JOBS) --out build/sim
	cat build/sim/spec/table.md

# SIGN-OFF
test: all
	$(PYTHON) -m pytest -q tests
	ngspice -b tests/cases/bench_arithmetic.sp > build/bench_arithmetic.log 2>&1 || { tail -n 20 build/bench_arithmetic.log; exit 1; }
	grep -x 'failures = 0' build/bench_arithmetic.log

check: test rtl-smoke
	$(SIGNOFF) run $(CONFIG) -j $(JOBS)
	$(SIGNOFF) run $(CORE) -j $(JOBS)
	@$(MAKE) --no-print-directory pending

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
