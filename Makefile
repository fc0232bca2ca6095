# medwell: layouts, netlists and checks of the SKY130 primitives

PYTHON_SYSTEM ?= python3.11
VENV := .venv
PYTHON := $(VENV)/bin/python
CONFIGS := signoff/primitives.toml

SOURCES := $(shell find medwell -name '*.py')
STAMP := build/.layouts

.PHONY: all layouts netlists summary check pytest ring-check ring-net signoff ron-compare hand-compare pending clean \
	devices sizing sizes characterise cell-sim cell-tables cell-figures stage-sim

all: summary sizing

$(VENV)/.installed: requirements.txt
	$(PYTHON_SYSTEM) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# one Magic run per cell writes build/gds, the netlist writer build/netlists
$(STAMP): $(VENV)/.installed $(SOURCES)
	@mkdir -p build
	@start=$$(date +%s); \
	$(PYTHON) -m medwell.build --out build > build/summary.txt || { cat build/summary.txt; exit 1; }; \
	echo "layout generation wall time: $$(( $$(date +%s) - start )) s (budget 60 s)" >> build/summary.txt
	touch $@

layouts netlists: $(STAMP)

summary: $(STAMP)
	@cat build/summary.txt

ring-check: $(STAMP)
	$(PYTHON) -m medwell.checks.rings build/gds/switch_*.gds build/gds/isolated_*.gds

ring-net: $(STAMP)
	$(PYTHON) -m medwell.checks.ring_net build/gds/ptap_ring_*.gds build/gds/nwell_ring_*.gds

pytest: $(VENV)/.installed
	$(PYTHON) -m pytest -q tests

# signoff ends OPEN (exit 0) while signoff/pending holds the failing rows
signoff: $(STAMP)
	@for config in $(CONFIGS); do \
		start=$$(date +%s); \
		signoff run $$config || exit 1; \
		echo "signoff run $$config wall time: $$(( $$(date +%s) - start )) s on $$(nproc) cores (budget 1500 s on 2 cores)"; \
		spec=build/signoff/$$(basename $$config .toml)/spec; \
		echo "ngspice runs in $$spec: $$(grep -rl 'as Direct Linear Solver' $$spec | wc -l), of which KLU: $$(grep -rl 'Using KLU as Direct Linear Solver' $$spec | wc -l)"; \
	done

ron-compare: $(VENV)/.installed
	$(PYTHON) -m medwell.checks.ron_compare
	$(PYTHON) -m medwell.checks.ron_compare --tile m1

# each primitive's row at tt 27 C against its hand calculation, from the last signoff run
hand-compare: $(VENV)/.installed
	$(PYTHON) -m medwell.checks.hand_pair
	$(PYTHON) -m medwell.checks.hand_mirror
	$(PYTHON) -m medwell.checks.hand_mim
	$(PYTHON) -m medwell.checks.hand_res
	$(PYTHON) -m medwell.checks.hand_pnp
	$(PYTHON) -m medwell.checks.hand_devices
	$(PYTHON) -m medwell.checks.hand_cells
	$(PYTHON) -m medwell.checks.hand_sizing
	$(PYTHON) -m medwell.checks.hand_stage
	$(PYTHON) -m medwell.checks.hand_md

# device data per micron: the five locked corners in CI against the committed fifteen
DEVICES := medwell/sizing/devices.csv
build/sizing/devices.csv: $(VENV)/.installed medwell/sizing/devices.py signoff/sido.limits.toml cells/sido_stage.spice
	$(PYTHON) -m medwell.sizing.devices --out $@

devices: build/sizing/devices.csv
	$(PYTHON) -m medwell.sizing.devices --compare build/sizing/devices.csv $(DEVICES)

sizing: devices
	$(PYTHON) -m medwell.sizing.report --devices $(DEVICES)

# rewrites the committed sizes file from the committed device data
sizes: $(VENV)/.installed
	$(PYTHON) -m medwell.sizing.report --devices $(DEVICES) --write-sizes

# all fifteen corners, rewrites the committed device data, whose first line quotes this command
characterise: $(VENV)/.installed
	$(PYTHON) -m medwell.sizing.devices --corners all --out $(DEVICES)
	$(PYTHON) -m medwell.sizing.report --devices $(DEVICES) --all-corners

# the cell benches of benches/cells, one ngspice run a bench and corner, failing on a figure out of bounds
CELL_CORNERS ?= tt_27
cell-sim: $(VENV)/.installed
	@start=$$(date +%s); \
	$(PYTHON) -m medwell.benches.cell_sim --corners $(CELL_CORNERS) --jobs $$(nproc) || exit 1; \
	echo "cell-sim wall time: $$(( $$(date +%s) - start )) s on $$(nproc) cores"

# every cell bench at the locked corners, or at all fifteen with CORNERS=all, as the tables of doc/stage.rst
CORNERS ?= locked
cell-tables: $(VENV)/.installed
	$(PYTHON) -m medwell.benches.cell_sim --corners $(CORNERS) --jobs $$(nproc) --rst build/cell-sim/tables-$(CORNERS).rst

# the doubler, drivers and window benches at all fifteen corners, rewriting the figures that the sizing takes
CELL_FIGURES := medwell/sizing/cells.csv
cell-figures: $(VENV)/.installed
	$(PYTHON) -m medwell.benches.cell_sim --corners all --bench doubler --bench drivers --bench window --jobs $$(nproc) --csv $(CELL_FIGURES)

# the stage benches at schematic level, every run of benches/stage_runs.toml, or those marked ci with STAGE_RUNS=ci
STAGE_RUNS ?= all
stage-sim: $(VENV)/.installed
	@start=$$(date +%s); \
	$(PYTHON) -m medwell.benches.stage_sim --runs $(STAGE_RUNS) --jobs $$(nproc) --rst build/stage-sim/table-$(STAGE_RUNS).rst \
		--figures efficiency_pct,ripple_mv,vx_on_m1_v,vx_on_mb_v,vx_peak_run_v,vx_least_run_v,il_residual_min_ma,md_decay_ns,vddg_droop_v,il_start_ma,n_vbat_packets \
		--commit $$(git rev-parse --short HEAD 2>/dev/null || echo unknown) || exit 1; \
	echo "stage-sim wall time: $$(( $$(date +%s) - start )) s on $$(nproc) cores"

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

check: $(STAMP)
	@cat build/summary.txt
	$(MAKE) --no-print-directory pytest
	$(MAKE) --no-print-directory sizing
	$(MAKE) --no-print-directory cell-sim
	$(MAKE) --no-print-directory stage-sim STAGE_RUNS=ci
	$(MAKE) --no-print-directory ring-check
	$(MAKE) --no-print-directory ring-net
	$(MAKE) --no-print-directory signoff
	$(MAKE) --no-print-directory ron-compare
	$(MAKE) --no-print-directory hand-compare
	@$(MAKE) --no-print-directory pending

clean:
	rm -rf build
