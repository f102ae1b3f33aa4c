# CFIA readout amplifier: tables, logic, benches and sign-off

PYTHON ?= python3
SIGNOFF ?= signoff
JOBS ?= $(shell nproc)

GMID = build/gmid/nmos_tt.csv
LOGIC = build/logic/cfia_trim_sar.vvp

.PHONY: all build gmid logic burst pytest signoff test clean records ratio crossings slow-ramp

all: burst

build: gmid logic layout

gmid: $(GMID)

$(GMID): cfia/gmid.py cfia/kit.py signoff/cfia.limits.toml
	$(PYTHON) -m cfia.gmid

logic: $(LOGIC)

# the co-simulation image, and a synthesis check of the RTL alone
$(LOGIC): logic/cfia_trim_sar.sv bench/cfia_trim_sar_cosim.sv
	mkdir -p build/logic
	iverilog -g2012 -Wall -o $@ bench/cfia_trim_sar_cosim.sv logic/cfia_trim_sar.sv
	yosys -q -p "read_slang logic/cfia_trim_sar.sv; synth -top cfia_trim_sar; check -assert" -l build/logic/synth.log

burst: build
	@echo "burst at tt: the nominal run and 10 mismatch draws of 2 to 4 CPU minutes each, so 5 to 10 minutes"
	@echo "on 8 cores and 12 to 25 on 2; signoff prints nothing until every run has ended"
	$(SIGNOFF) sim signoff/cfia.toml burst --corner tt

pytest:
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, each judged whole; the first failure stops the target after both ran
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: build
	@echo "whole sign-off of $(CONFIGS) on $(JOBS) jobs: 160 to 340 core-minutes as the host goes (25 to 50 minutes on 8 cores), printed only at the end"
	status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config -j $(JOBS) || status=1; done; exit $$status

test: build pytest signoff

# recorded runs outside CI, failures kept: each folder of runs/ holds the command, what it printed and its table
RECORDS = bench/records.toml
CROSSINGS = ss_cold_high ff_hot_low ss_passive_fast ff_passive_slow
BLOCKS = level_shifter comparator offset bias signal signal_loops

records: ratio crossings slow-ramp

ratio: build
	mkdir -p runs/ratio
	echo "$(SIGNOFF) sim $(RECORDS) ratio --corner tt --samples 200" > runs/ratio/command.txt
	-$(SIGNOFF) sim $(RECORDS) ratio --corner tt --samples 200 > runs/ratio/output.txt 2>&1
	cp build/signoff/records.sim.ratio/spec/table.md build/signoff/records.sim.ratio/spec/values.csv runs/ratio/

crossings: build
	mkdir -p runs/crossings
	: > runs/crossings/command.txt
	: > runs/crossings/output.txt
	for block in $(BLOCKS); do for corner in $(CROSSINGS); do \
	  echo "$(SIGNOFF) sim $(RECORDS) $$block --corner $$corner" >> runs/crossings/command.txt; \
	  $(SIGNOFF) sim $(RECORDS) $$block --corner $$corner >> runs/crossings/output.txt 2>&1 || \
	    echo "$$block $$corner: run failed" >> runs/crossings/output.txt; \
	done; done

# the offset search on a 1 ms supply ramp, one folder a corner; make -j2 runs two corners at once
SLOW_RAMP_CORNERS = tt ss_cold ff_hot
SLOW_RAMP_RUNS = build/records/slow_ramp
SLOW_RAMP_TARGETS = $(addprefix slow-ramp-,$(SLOW_RAMP_CORNERS))

.PHONY: $(SLOW_RAMP_TARGETS)

slow-ramp: $(SLOW_RAMP_TARGETS)

$(SLOW_RAMP_TARGETS): slow-ramp-%: build
	mkdir -p runs/slow_ramp/$*
	echo "$(SIGNOFF) sim $(RECORDS) slow_ramp --corner $* --out $(SLOW_RAMP_RUNS)/$*" > runs/slow_ramp/$*/command.txt
	-$(SIGNOFF) sim $(RECORDS) slow_ramp --corner $* --out $(SLOW_RAMP_RUNS)/$* > runs/slow_ramp/$*/output.txt 2>&1
	-cp $(SLOW_RAMP_RUNS)/$*/spec/table.md $(SLOW_RAMP_RUNS)/$*/spec/values.csv runs/slow_ramp/$*/

clean:
	rm -rf build

# trim DAC one device a bit against unit cells, 20 draws at tt, recorded in runs/dac_compare
COMPARE = $(SIGNOFF) sim bench/dac_compare/dac_compare.toml dac_compare --corner tt --samples 20 -j 2
COMPARE_RUNS = build/signoff/dac_compare.sim.dac_compare/spec/dac_compare

.PHONY: dac-compare
dac-compare: build
	mkdir -p runs/dac_compare
	echo "$(COMPARE)" > runs/dac_compare/command.txt
	$(COMPARE) > runs/dac_compare/summary.txt
	for run in $$(ls -dv $(COMPARE_RUNS)/tt_sample_*); do \
	  echo "$${run##*/}"; grep -E "_(bit|unit) = |elapsed" $$run/run.log; \
	done > runs/dac_compare/samples.txt

# the whole amplifier's gain with the core extracted with its wiring resistance, 20 draws at each corner
CORE_RC = $(SIGNOFF) sim bench/core_rc.toml dc --samples 20 -j 2
CORE_RC_RUNS = build/signoff/core_rc.sim.dc/spec

.PHONY: core-rc
core-rc: build
	mkdir -p runs/core_rc
	echo "$(CORE_RC)" > runs/core_rc/command.txt
	-$(CORE_RC) > runs/core_rc/output.txt 2>&1
	cp $(CORE_RC_RUNS)/table.md $(CORE_RC_RUNS)/values.csv runs/core_rc/

# the drawn core from the kit's PCells; the folder layout/ shares the name, so the target is phony
.PHONY: layout
layout:
	$(PYTHON) layout/core.py

# the offset-search logic through the kit's OpenROAD flow, in build/flow
.PHONY: flow
flow:
	$(PYTHON) flow/run.py

# datasheet results table and curves from a whole sign-off run, written into doc/
RUN ?= build/signoff/cfia

.PHONY: plots
plots:
	$(PYTHON) -m cfia.plots $(RUN) --out doc $(if $(NAME),--name "$(NAME)")

# model records outside CI, each in runs/ with its command: a long burst sequence with the code held,
# and the offset search over 1000 drawn amplifiers from the spreads of 20 simulated draws
MODEL_RUNS = build/records/model
.PHONY: model-bursts offset-search

model-bursts: build
	mkdir -p runs/model_bursts
	echo "$(SIGNOFF) sim signoff/cfia.toml model --corner tt --samples 0 --out $(MODEL_RUNS)/nominal" > runs/model_bursts/command.txt
	echo "$(PYTHON) -m cfia.model bursts $(MODEL_RUNS)/nominal/spec/model/tt/params.json --count 5000 --seed 1" >> runs/model_bursts/command.txt
	-$(SIGNOFF) sim signoff/cfia.toml model --corner tt --samples 0 --out $(MODEL_RUNS)/nominal > runs/model_bursts/bench.txt 2>&1
	-$(PYTHON) -m cfia.model bursts $(MODEL_RUNS)/nominal/spec/model/tt/params.json --count 5000 --seed 1 > runs/model_bursts/output.txt 2>&1

offset-search: build
	mkdir -p runs/offset_search
	echo "$(SIGNOFF) sim signoff/cfia.toml model --corner tt --samples 20 -j $(JOBS) --out $(MODEL_RUNS)/draws" > runs/offset_search/command.txt
	echo "$(SIGNOFF) sim signoff/cfia.toml comp --corner tt --samples 20 -j $(JOBS) --out $(MODEL_RUNS)/comp" >> runs/offset_search/command.txt
	echo "$(PYTHON) -m cfia.model search $(MODEL_RUNS)/draws/spec/model --comparator $(MODEL_RUNS)/comp/spec/comp --count 1000 --seed 1" >> runs/offset_search/command.txt
	-$(SIGNOFF) sim signoff/cfia.toml model --corner tt --samples 20 -j $(JOBS) --out $(MODEL_RUNS)/draws > runs/offset_search/draws.txt 2>&1
	-$(SIGNOFF) sim signoff/cfia.toml comp --corner tt --samples 20 -j $(JOBS) --out $(MODEL_RUNS)/comp > runs/offset_search/comp.txt 2>&1
	-$(PYTHON) -m cfia.model search $(MODEL_RUNS)/draws/spec/model --comparator $(MODEL_RUNS)/comp/spec/comp --count 1000 --seed 1 > runs/offset_search/output.txt 2>&1
