SIGNOFF ?= signoff
CONFIG = signoff/bouts.toml
CORE_CONFIG = signoff/bouts_ota.toml
PATTERNS = build/patterns
SIM = build/signoff/bouts.sim
VENV = build/venv
PYTHON = $(VENV)/bin/python

# The benches' post scripts run as python3 from signoff, so the environment goes first on PATH
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all venv patterns check test signoff tone-tt clean

all: tone-tt

# ENVIRONMENT
venv: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	/usr/bin/python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -e ".[test]"
	touch $@

patterns: $(PATTERNS)/patterns.json

$(PATTERNS)/patterns.json: $(wildcard bouts/*.py) | venv
	$(PYTHON) -m bouts.build $(PATTERNS)

# MAIN JOB
tone-tt: patterns
	$(SIGNOFF) sim $(CONFIG) tone --corner tt --at range=0
	$(PYTHON) benches/tone_plot.py $(SIM).tone/spec/tone build/tone_tt_narrow.png

# CI
check: test signoff

test: patterns
	$(PYTHON) -m pytest -q tests

signoff: patterns
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
