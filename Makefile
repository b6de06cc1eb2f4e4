SIGNOFF ?= signoff
CONFIG = signoff/bouts.toml
PATTERNS = build/patterns
SIM = build/signoff/bouts.sim
CROSSED = benches/crossed.toml
MISMATCH = benches/mismatch.toml
LEAKAGE = benches/leakage.toml
JOBS ?= 2
VENV = build/venv
PYTHON = $(VENV)/bin/python

# The benches' post scripts run as python3 from signoff, so the environment goes first on PATH
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

# One thread a process, as for ngspice. OpenBLAS's own threads doubled the CPU time of the pattern
# build and took more from every post script and model run, for no gain in wall time.
export OPENBLAS_NUM_THREADS := 1
export OMP_NUM_THREADS := 1

.PHONY: all venv patterns check test signoff tone-tt layout extracted layout-plot plots plot-ac plot-tone plot-wake plot-sfdr headroom \
	crossed mismatch cm_step_check wake_phase_sweep receiver_leakage schematic_figures matched_caps clean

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

# LAYOUT
# Each block is drawn by its own script, layout/BLOCK.tcl, in a work folder of its own
LAYOUT = build/layout
BLOCKS = bouts_ota bouts_driver bouts_mfb bouts_bias
MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

layout: $(BLOCKS:%=$(LAYOUT)/%.gds)

$(LAYOUT)/%.gds: layout/%.tcl layout/draw.tcl layout/extblock.py
	rm -rf $@ $(LAYOUT)/$*
	mkdir -p $(LAYOUT)/$*
	LAYOUT_GDS=$(CURDIR)/$@ LAYOUT_WORK=$(CURDIR)/$(LAYOUT)/$* \
		magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl < /dev/null > $(LAYOUT)/$*.log 2>&1
	@test -s $@ || { tail -20 $(LAYOUT)/$*.log; echo "magic wrote no GDS for $*"; exit 1; }
	$(KLAYOUT_PYTHON) layout/extblock.py $@

# The rows of the main configuration simulate Magic's extraction of each block with the fingers of
# each device merged into one multi-finger device, named as in the schematic where it matches one
# device there. ngspice then runs the long transients about four times faster than with a device a
# finger. Each block is extracted through its own configuration, with its merged netlist taken away
# so that signoff gives Magic's.
EXTRACTED = build/extracted

extracted: $(BLOCKS:%=$(LAYOUT)/%_merged.spice)

.PRECIOUS: $(LAYOUT)/%.gds $(EXTRACTED)/%.spice

$(EXTRACTED)/%.spice: $(LAYOUT)/%.gds signoff/%.toml
	$(SIGNOFF) extract -D merged= signoff/$*.toml $*

$(LAYOUT)/%_merged.spice: $(EXTRACTED)/%.spice layout/merge_fingers.py cells/%.spice
	python3 layout/merge_fingers.py $(EXTRACTED)/$*.spice cells/$*.spice $@

# Capacitance of each matched net of the core and the driver, and of each coupling across the
# halves, from Magic's extraction
matched_caps: $(EXTRACTED)/bouts_ota.spice $(EXTRACTED)/bouts_driver.spice
	python3 layout/matched_caps.py $(EXTRACTED)/bouts_ota.spice
	python3 layout/matched_caps.py --block bouts_driver $(EXTRACTED)/bouts_driver.spice

layout-plot: layout
	$(KLAYOUT_PYTHON) layout/plot.py $(LAYOUT)/bouts_ota.gds doc/bouts_ota_layout.png
	$(KLAYOUT_PYTHON) layout/plot.py $(BLOCKS:%=$(LAYOUT)/%.gds) doc/bouts_layout.png

# MAIN JOB
tone-tt: patterns extracted
	$(SIGNOFF) sim $(CONFIG) tone --corner tt --at range=0
	$(PYTHON) benches/datasheet_plots.py tone $(SIM).tone/spec/tone build/tone_tt_narrow.png

# DATASHEET PLOTS
# Each plot reruns its own benches into a folder of its own, emptied first, so that no stale run
# is drawn. The SFDR plot fails until the model bench exists.
PLOT_RUNS = build/signoff/plots
PLOT = $(PYTHON) benches/datasheet_plots.py

plots: plot-ac plot-tone plot-wake layout-plot plot-sfdr

# Both ranges run under both corner rows, so signoff's verdict is ignored here. A run that
# failed leaves no response, and the plot fails on it.
plot-ac: patterns extracted
	rm -rf $(PLOT_RUNS)/ac
	-$(SIGNOFF) sim $(CONFIG) ac --corner tt,ss,ff --at range=0,1 --at temp=-40,85 -j $(JOBS) --out $(PLOT_RUNS)/ac
	$(PLOT) ac $(PLOT_RUNS)/ac doc/ac_response.png

plot-tone: patterns extracted
	rm -rf $(PLOT_RUNS)/tone
	$(SIGNOFF) sim $(CONFIG) tone --corner tt --at range=0 -j 1 --out $(PLOT_RUNS)/tone
	$(PLOT) tone $(PLOT_RUNS)/tone doc/tone_tt_narrow.png

plot-wake: patterns extracted
	rm -rf $(PLOT_RUNS)/idle
	$(SIGNOFF) sim $(CONFIG) idle --corner tt --at range=1 --at temp=-40,85 -j $(JOBS) --out $(PLOT_RUNS)/idle
	$(PLOT) wake $(PLOT_RUNS)/idle doc/wake_tt_wide.png

plot-sfdr: patterns extracted
	rm -rf $(PLOT_RUNS)/model
	$(SIGNOFF) sim $(CONFIG) model --corner tt,ss,ff --at range=0 --at temp=-40,85 --samples 10 -j $(JOBS) --out $(PLOT_RUNS)/model
	$(PLOT) sfdr $(PLOT_RUNS)/model doc/sfdr_model.png

# RECORDED RUNS
# Outside CI: each block's shortest bench at the crossed corners, ten mismatch samples at tt and a
# common-mode step on the core at every corner
crossed: patterns extracted
	$(SIGNOFF) sim $(CROSSED) loop ac asym startup -j $(JOBS) --corner ff_low_supply,ss_bcs,ff_wcs --samples 0 \
		--at temp=-40,85 --out build/signoff/crossed

mismatch: patterns extracted
	$(SIGNOFF) sim $(MISMATCH) loop ac -j $(JOBS) --corner tt --samples 10 --out build/signoff/mismatch
	$(PYTHON) benches/mismatch_report.py build/signoff/mismatch
	$(SIGNOFF) sim $(MISMATCH) tone -j $(JOBS) --corner tt --samples 10 --at range=0 --out build/signoff/mismatch_tone
	$(PYTHON) benches/mismatch_report.py build/signoff/mismatch_tone

cm_step_check: patterns extracted
	$(SIGNOFF) sim $(CONFIG) cm_step -j $(JOBS) --corner tt,ss,ff --at range=0,1 --at temp=-40,85 --out build/signoff/cm_step

# SCHEMATICS
# The rows' benches at the rows' points with every block's schematic in place of its extraction. Each
# sweep also covers points that some of its rows leave out, so signoff's verdict is ignored and the
# figures come from each run's own entry in values.csv. The tone sweep, the longest, goes first.
SCHEMATIC_RUNS = build/signoff/schematic
SCHEMATIC_SIM = $(SIGNOFF) sim $(CONFIG)
SCHEMATIC_AT = --schematic -j $(JOBS) --corner tt,ss,ff

schematic_figures: patterns
	rm -rf $(SCHEMATIC_RUNS)
	-$(SCHEMATIC_SIM) tone startup $(SCHEMATIC_AT) --at range=0,1 --out $(SCHEMATIC_RUNS)/tone_startup
	-$(SCHEMATIC_SIM) loop ac idle $(SCHEMATIC_AT) --at range=0,1 --at temp=-40,85 --out $(SCHEMATIC_RUNS)/loop_ac_idle
	-$(SCHEMATIC_SIM) noise $(SCHEMATIC_AT) --at range=1 --at temp=85 --out $(SCHEMATIC_RUNS)/noise
	$(PYTHON) benches/schematic_report.py $(SCHEMATIC_RUNS)

# OUTPUT HEADROOM
# Tone at ss, 85 C, where vcm is highest against the lowest supply. signoff judges every locked tone
# row against both ranges here, so its verdict is ignored and each run's own log must hold the figures.
# The output PMOS is probed by its device name, which only the schematic core keeps.
HEADROOM = build/signoff/headroom/spec/tone

headroom: patterns extracted
	-$(SIGNOFF) sim $(CONFIG) tone --corner ss --at range=0,1 --at temp=85 --at headroom=1 --schematic -j 2 --out build/signoff/headroom
	@for range in 0 1; do \
		log=$$(ls $(HEADROOM)/ss_*_range_$$range.0_temp_85.0/post.log) || exit 1; \
		echo "$$log"; \
		grep -E "^(hd[0-9]|outp|outn)" "$$log" && grep "^headroom_mv" "$$log" || exit 1; \
	done

# WAKE AGAINST THE RELEASE PHASE
# The idle bench at tt, 27 C with every release of pd delayed by k/8 of a bit, k = 0 to 7. signoff
# judges the wake rows of both ranges against every run here, so its verdict is ignored and the
# report reads the figures from each run's log.
wake_phase_sweep: patterns extracted
	-$(SIGNOFF) sim $(CONFIG) idle --corner tt --at range=0,1 --at release_phase=0,1,2,3,4,5,6,7 --at temp=27 \
		-j $(JOBS) --out build/signoff/wake_phase_sweep
	$(PYTHON) benches/wake_phase_report.py build/signoff/wake_phase_sweep

# RECEIVER LEAKAGE
# BOUTS asleep with both outputs held at 0.6 V and then at 0.85 and 0.35 V, at ff, 85 C and at tt,
# 27 C for the typical figures
receiver_leakage: extracted
	$(SIGNOFF) sim $(LEAKAGE) leakage --corner ff,tt --at range=0,1 -j $(JOBS) --out build/signoff/receiver_leakage

# CI
check: test signoff

test: patterns
	$(PYTHON) -m pytest -q tests

# Every configuration runs even when an earlier one fails. Two runs at a time, as on a two-core CI
# machine: on eight cores each ngspice run took 1.7 times the CPU time that it takes alone with
# eight at a time, 1.1 to 1.3 times with four and the same with two (design notes, CPU time).
CONFIGS = $(CONFIG) $(BLOCKS:%=signoff/%.toml)
SIGNOFF_JOBS ?= 2

signoff: patterns layout extracted
	status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config -j $(SIGNOFF_JOBS) || status=1; done; exit $$status

clean:
	rm -rf build
