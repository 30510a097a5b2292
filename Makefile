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
dc: setup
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

reference: setup
	signoff sim tests/reference.toml modulator_cut modulator_ref --corner $(REFERENCE_CORNERS) --at xin=0.25 --at cycles=$(REFERENCE_CYCLES) -j 2 --out build/reference
	$(PYTHON) -m cutloss.reference build/reference/spec $(REFERENCE_CORNERS)
