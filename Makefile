PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG = signoff/bouts.toml
PATTERNS = build/patterns
SIM = build/signoff/bouts.sim

.PHONY: all patterns check test signoff tone-tt clean

all: tone-tt

patterns: $(PATTERNS)/patterns.json

$(PATTERNS)/patterns.json: $(wildcard bouts/*.py)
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
