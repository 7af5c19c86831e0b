CONFIG  := signoff/launchgain.toml
CORE    := signoff/launchgain_core.toml
PYTHON  ?= python3
PYTHON_EXE ?= python3
SIGNOFF ?= signoff
NGSPICE ?= ngspice
JOBS    ?= $(shell nproc)

.PHONY: all netlists layout layout-rules extracted picture sim check test pending crossings clean trim300 trim-powerup datasheet-sweep datasheet flow \
  logic model-trim300 model-gain-amplitude model-spectrum

all: rtl netlists layout extracted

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

# EXTRACTION
# Magic's netlist has one device a finger; the merged one, which every row simulates, one a
# schematic instance, with all of Magic's capacitance
extracted: build/layout/lg_core_extracted.spice
build/layout/lg_core_extracted.spice: build/layout/lg_core.gds scripts/merge_fingers.py analog/lg_core.spice layout/extract.toml
	$(SIGNOFF) extract layout/extract.toml lg_core
	$(PYTHON) scripts/merge_fingers.py build/extracted/lg_core.spice analog/lg_core.spice $@

# the kit's rule licon.15, which the sign-off's DRC deck leaves out, on the drawn core
layout-rules: build/layout/lg_core.gds
	$(PYTHON_EXE) scripts/layout_rules.py $<

picture: build/layout/lg_core.gds
	$(PYTHON_EXE) scripts/layout_png.py $< doc/lg_core_layout.png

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

# TRIM YIELD
# 300 fixed-seed samples at typical, outside CI; a sample that failed counts against the yield
trim300: all
	$(SIGNOFF) sim $(CONFIG) trim --corner tt --samples 300 -j $(JOBS) --out build/trim300 > build/trim300.log 2>&1 \
	  || { tail -n 20 build/trim300.log; echo "trim300: the bench failed on some samples"; }
	$(PYTHON) scripts/trim_yield.py build/trim300/spec/values.csv signoff/launchgain.limits.toml 300

# TRIM POINT FROM POWER-UP
# ngspice runs with signoff's compatibility mode, which picks each model bin by W/NF; without it
# the multi-finger devices fall into other bins and the circuit is not the one signed off
# make trim-powerup RUN=build/trim300/spec/trim/tt_sample_N CODE=63 TEMP=0 AVDD=0.72 INCM=0.36
trim-powerup:
	test -f $(RUN)/header.spice && test -f $(RUN)/cells.spice
	mkdir -p build/trim_powerup
	cp $(RUN)/header.spice $(RUN)/cells.spice build/trim_powerup/
	printf '.param code=%s avdd=%s dvdd=%s incm=%s\n.temp %s\n' $(CODE) $(AVDD) $(or $(DVDD),1.8) $(INCM) $(TEMP) > build/trim_powerup/point.inc
	printf 'set ngbehavior=hsa\n' > build/trim_powerup/.spiceinit
	cd build/trim_powerup && $(NGSPICE) -b ../../tests/cases/trim_powerup.sp > run.log 2>&1 || { tail -n 20 run.log; exit 1; }
	! grep -E '^(Error|ERROR)' build/trim_powerup/run.log
	grep -E '^[a-z_0-9]+ = ' build/trim_powerup/run.log

# DATASHEET
# The THD sweep over output amplitude runs outside CI. The other curves come from the last whole
# run of `make check`, whose benches write them into their run folders.
THD_AMPLITUDES := 0.0125,0.025,0.0375,0.05,0.0625,0.075
# The largest amplitudes go past full scale and miss the THD rows on purpose, so the sweep's exit
# status is not used; every point must still be measured.
datasheet-sweep: all
	-$(SIGNOFF) sim $(CONFIG) thd --corner tt,ss_cold,ff_hot,ss_hot --samples 0 --at amplitude=$(THD_AMPLITUDES) \
	  -j $(JOBS) --out build/datasheet > build/datasheet.log 2>&1
	grep -q '^Not a sign-off' build/datasheet.log || { tail -n 20 build/datasheet.log; exit 1; }
	! grep -E 'not measured|runs gave no value' build/datasheet.log
	test $$(grep -c '^thd .*thd_dbc=' build/datasheet.log) -eq 24

datasheet:
	$(PYTHON) scripts/datasheet_plots.py --run build/signoff/launchgain --thd-sweep build/datasheet/spec/thd --out doc/plots
	$(PYTHON) scripts/results_table.py --datasheet
	$(PYTHON) scripts/datasheet_plots.py --run build/signoff/launchgain --model-table
	$(PYTHON) scripts/datasheet_plots.py --run build/signoff/launchgain --reported

# DIGITAL FLOW
# the trim FSM through OpenROAD-flow-scripts to a routed block, at its slow and fast Liberty corners
flow:
	bash scripts/flow.sh

# LOGIC BENCH
# the trim search on the amplifier model, and the reset test on the RTL and the gate netlist
logic:
	bash scripts/logic_bench.sh

# TRIM SEARCH ON THE MODEL
# 300 fixed-seed offsets through the FSM and the model's default DAC, outside CI
model-trim300:
	mkdir -p build/logic
	iverilog -g2012 -Wall -Wno-timescale -s lg_trim300_tb -o build/logic/trim300.vvp \
	  benches/logic/lg_trim300_tb.sv rtl/lg_trim_fsm.sv rtl/lg_amp_model.sv
	timeout 3600 vvp -n build/logic/trim300.vvp > build/logic/trim300.log 2>&1 || { tail -n 20 build/logic/trim300.log; exit 1; }
	grep -E '^(drawn offsets|codes from)' build/logic/trim300.log
	grep -E '^(within_1mv|worst_residual_mv) = ' build/logic/trim300.log

# MODEL RECORDS
# outside CI; the model runs with the parameters of the model bench's own run at tt
MODEL_TT := build/model_tt/spec/model/tt/model_parameters.json

$(MODEL_TT): build/layout/lg_core_extracted.spice scripts/model_bench.py
	$(SIGNOFF) sim $(CONFIG) model --corner tt --out build/model_tt

model-gain-amplitude: $(MODEL_TT)
	$(PYTHON) scripts/model_records.py gain-amplitude $(MODEL_TT) build/model_gain_amplitude.csv

model-spectrum: $(MODEL_TT)
	$(PYTHON) scripts/model_records.py spectrum $(MODEL_TT) build/model_spectrum.csv

# SIGN-OFF
test: all layout-rules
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
