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

signoff: setup
	@for config in $(filter-out %.limits.toml,$(CONFIGS)); do signoff run $$config || exit 1; done

clean:
	rm -rf build
