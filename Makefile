SIGNOFF ?= signoff
CONFIG = signoff/bouts.toml
CORE_CONFIG = signoff/bouts_ota.toml
PATTERNS = build/patterns
SIM = build/signoff/bouts.sim
VENV = build/venv
PYTHON = $(VENV)/bin/python

# The benches' post scripts run as python3 from signoff, so the environment goes first on PATH
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all venv patterns check test signoff tone-tt headroom clean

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

# OUTPUT HEADROOM
# Tone at ss, 85 C, where vcm is highest against the lowest supply. signoff judges every locked tone
# row against both ranges here, so its verdict is ignored and each run's own log must hold the figures.
HEADROOM = build/signoff/headroom/spec/tone

headroom: patterns
	-$(SIGNOFF) sim $(CONFIG) tone --corner ss --at range=0,1 --at temp=85 --at headroom=1 -j 2 --out build/signoff/headroom
	@for range in 0 1; do \
		log=$$(ls $(HEADROOM)/ss_*_range_$$range.0_temp_85.0/post.log) || exit 1; \
		echo "$$log"; \
		grep -E "^(hd[0-9]|outp|outn)" "$$log" && grep "^headroom_mv" "$$log" || exit 1; \
	done

# CI
check: test signoff

test: patterns
	$(PYTHON) -m pytest -q tests

signoff: patterns
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
