VENV := build/venv
PYTHON := $(VENV)/bin/python3
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PYTHONPATH := $(CURDIR)/py

CONFIGS := $(wildcard signoff/*.toml)
XIN := -0.5,-0.25,0.0,0.25,0.5

.PHONY: setup dc test pytest signoff clean

setup: $(VENV)/.done

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

# DC transfer at typical, one run per input. The exit status stays non-zero while any
# row of the bench is unmet, model_agreement included.
dc: setup layout
	signoff sim signoff/cutloss.toml modulator_dc --corner tt --at xin=$(XIN)

test: pytest signoff

pytest: setup
	$(PYTHON) -m pytest -q tests

signoff: setup layout
	@for config in $(filter-out %.limits.toml,$(CONFIGS)); do signoff run $$config || exit 1; done

clean:
	rm -rf build

# LAYOUT
# The drawn core from the kit's device generators. The old GDS is removed first, so that a
# script that stops early leaves nothing to sign off.
.PHONY: layout

layout:
	rm -f build/layout/cutloss_ih_core.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/cutloss_ih_core.tcl </dev/null
	test -s build/layout/cutloss_ih_core.gds

# FINE-STEP REFERENCE
# modulator_dc cut to REFERENCE_CYCLES beside the same circuit with a 20 ps step, at each
# corner. Kept out of CI, because each reference run takes about nine minutes of CPU.
REFERENCE_CORNERS := tt,ss_cold,ff_hot
REFERENCE_CYCLES := 40

.PHONY: reference

reference: setup layout
	signoff sim tests/reference.toml modulator_cut modulator_ref --corner $(REFERENCE_CORNERS) --at xin=0.25 --at cycles=$(REFERENCE_CYCLES) -j 2 --out build/reference
	$(PYTHON) -m cutloss.reference build/reference/spec $(REFERENCE_CORNERS)

# CPU PROFILE
# modulator_dc cut to PROFILE_CYCLES at tt, then the same deck run twice more by the profiler:
# once with the phases saved, once stopped at every window boundary, so that time points,
# Newton iterations and CPU are split by window. Kept out of CI, about 12 minutes of CPU.
PROFILE_CYCLES := 40
PROFILE_RUN := build/cpu-profile/spec/modulator_cut/tt_cycles_$(PROFILE_CYCLES).0_xin_0.25

.PHONY: cpu-profile

cpu-profile: setup layout
	signoff sim tests/reference.toml modulator_cut --corner tt --at xin=0.25 --at cycles=$(PROFILE_CYCLES) --out build/cpu-profile
	$(PYTHON) -m cutloss.cpu_profile $(PROFILE_RUN)

# CROSSINGS AND OFFSET
# Kept out of CI. The block benches run at the corners of the locked rows and at the crossings
# that the ranges of the specification allow, and the modulator starts up at xin = 0.5 last.
# signoff sim exits with 1 while any row is unmet, so only a higher status stops here, and the
# tables fail on any value that a run did not give.
LOCKED_CORNERS := tt,ss_cold,ff_hot
CROSSINGS := ss_hot_lv,ff_cold_hv,ff_hot_lv,tt_cold,ss_lowrc,ff_highrc
CROSSINGS_BENCHES := clkgen comparator gm_cm_loop ih_thd ih_loss
CROSSINGS_ROWS := clkgen_phi1,clkgen_phi2,clkgen_phi2_max,clkgen_phir,clkgen_nonoverlap,comparator_delay,gm_cm_stability,ih_thd,technique_gain
MODULATOR_ROWS := density_error,vicm_settled,power
SIM_JOBS := 3

.PHONY: crossings crossings-blocks crossings-modulator crossings-table offset comparator-offset

crossings:
	$(MAKE) crossings-blocks
	$(MAKE) crossings-modulator
	$(MAKE) crossings-table

crossings-blocks: setup layout
	signoff sim crossings/cutloss_crossings.toml $(CROSSINGS_BENCHES) --corner $(LOCKED_CORNERS),$(CROSSINGS) -j $(SIM_JOBS) --out build/crossings/blocks; test $$? -le 1
	$(PYTHON) -m cutloss.tabulate crossings crossings/cutloss_crossings.toml build/crossings/blocks/spec/values.csv --rows $(CROSSINGS_ROWS) --corners $(LOCKED_CORNERS),$(CROSSINGS)

crossings-modulator: setup layout
	signoff sim crossings/cutloss_crossings.toml modulator_dc --corner $(LOCKED_CORNERS),$(CROSSINGS) --at xin=0.5 -j $(SIM_JOBS) --out build/crossings/modulator; test $$? -le 1
	$(PYTHON) -m cutloss.tabulate crossings crossings/cutloss_crossings.toml build/crossings/modulator/spec/values.csv --rows $(MODULATOR_ROWS) --corners $(LOCKED_CORNERS),$(CROSSINGS)

crossings-table: setup
	$(PYTHON) -m cutloss.tabulate crossings crossings/cutloss_crossings.toml build/crossings/blocks/spec/values.csv build/crossings/modulator/spec/values.csv --rows $(CROSSINGS_ROWS),$(MODULATOR_ROWS) --corners $(LOCKED_CORNERS),$(CROSSINGS) --write build/crossings/table.rst

# Ten whole modulator runs at zero input with mismatch, beside one without. The exit status
# is non-zero also when the sigma of the offset is over its budget.
OFFSET_SAMPLES := 10
OFFSET_BUDGET := 0.01

offset: setup layout
	signoff sim crossings/cutloss_offset.toml modulator_dc --corner tt --at xin=0.0 --samples $(OFFSET_SAMPLES) -j $(SIM_JOBS) --out build/offset; test $$? -le 1
	$(PYTHON) -m cutloss.tabulate offset build/offset/spec/values.csv --row offset_samples --samples $(OFFSET_SAMPLES) --nominal offset_nominal --budget $(OFFSET_BUDGET) --runs build/offset/spec

# The decision comparator alone over the same number of seeds, from slow ramps of its input.
# The loop turns its offset into about 0.0061 FS per mV at tt (model), so the budget is 1.6 mV,
# the same as the row comp_offset_sigma in crossings/cutloss_offset.toml.
COMPARATOR_OFFSET_BUDGET := 1.6

comparator-offset: setup
	signoff sim crossings/cutloss_offset.toml comparator_offset --corner tt --samples $(OFFSET_SAMPLES) -j $(SIM_JOBS) --out build/comparator-offset; test $$? -le 1
	$(PYTHON) -m cutloss.tabulate offset build/comparator-offset/spec/values.csv --row comp_offset_samples --samples $(OFFSET_SAMPLES) --nominal comp_offset_nominal --budget $(COMPARATOR_OFFSET_BUDGET) --unit mV --bench comparator_offset --runs build/comparator-offset/spec

# DECIMATOR
# The self-checking bench around the model, the reset test and the stock sky130hd flow.
.PHONY: decimator

decimator: setup
	signoff sim signoff/cutloss.toml decimator_bench
	signoff sim signoff/cutloss.toml decimator_reset
	signoff sim signoff/cutloss.toml decimator_flow

# DATASHEET PLOTS
# Drawn from the records of the last `signoff run signoff/cutloss.toml`, so run that first.
.PHONY: plots

plots: setup
	$(VENV)/bin/pip install --quiet --no-cache-dir -r requirements-plots.txt
	$(PYTHON) -m cutloss.plots build/signoff/cutloss/spec doc
