# Valgap

SHELL := /bin/bash

PYTHON ?= python3
PYTHON_EXE ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup sim test netlists plots sweeps dc100 layout core-figures model logic flow

all: test

# Install the Python packages that the measurements and plots import
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# Run the whole macro at typical and print VREF, IPTAT and the supply current
sim: setup layout
	mkdir -p build
	signoff sim signoff/valgap.toml function --corner typical | tee build/sim.log | grep -E "^function|^row"

# Run the unit tests, then every signoff configuration
# Each configuration's output is also kept in build/ci, and the lines of the checks that did not
# pass are printed again at the end, so that the end of a long log names what failed.
test: setup layout
	$(PYTHON) -m pytest -v tests
	@rm -rf build/ci; mkdir -p build/ci; status=0; for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		echo "make: signoff run $$config"; \
		signoff run $$config 2>&1 | tee build/ci/$$name.log; \
		[ "$${PIPESTATUS[0]}" -eq 0 ] || status=1; \
	done; \
	if [ $$status -ne 0 ]; then \
		awk '/^(FAIL|ERROR) /{shown=1; print FILENAME ": " $$0; next} /^[A-Z\/]+ /{shown=0} \
			shown && /^        (fail|error|and [0-9]+ more)/{print FILENAME ": " $$0}' build/ci/*.log \
			> build/ci/missed.txt; \
		for log in $$(grep -o -E "build/signoff/[^ ;,()]+\.log" build/ci/missed.txt | sort -u | head -n 3); do \
			echo "make: the end of $$log"; tail -n 12 "$$log" || true; \
		done; \
		echo "make: what did not pass, as signoff printed it above"; \
		cat build/ci/missed.txt; \
		grep -h "^SIGNOFF" build/ci/*.log; \
	fi; exit $$status

# Regenerate the control netlist and the probed top levels
netlists:
	$(PYTHON) scripts/synth_control.py
	$(PYTHON) scripts/make_probed_top.py

# Redraw the datasheet plots from the last signoff run, and the picture of the drawn core
plots: setup layout
	$(PYTHON) scripts/plot_datasheet.py
	$(PYTHON) scripts/plot_core_layout.py build/valgap_core.gds doc/plots/core_layout.png

# Run the trim extremes of the temperature and rejection benches, outside CI
sweeps:
	mkdir -p build
	for corner in typical slow_cold fast_hot; do \
		signoff sim signoff/valgap.toml temperature --corner $$corner --at code=31; \
		signoff sim signoff/valgap.toml supply_rejection --corner $$corner --at code=31; \
	done 2>&1 | tee build/sweeps.log

# Run 100 mismatch samples of the dc bench at typical, outside CI
# The summary gives the sigma of VREF, the range of D1 less PG and the worst operating-point check.
dc100: setup layout
	mkdir -p build
	signoff sim signoff/valgap.toml dc --corner typical --samples 100 -j 2 --out build/dc100 | tee build/dc100.log

# Draw the core's layout and check the latch-up and wide-metal rules on it
layout:
	$(PYTHON_EXE) scripts/draw_core.py build/valgap_core.gds
	$(PYTHON) scripts/check_layout_rules.py build/valgap_core.gds valgap_core

# Extract the drawn core with its wiring and print its floating nets, the arms' wiring, the switches, the bit weights and the groups
core-figures: layout
	signoff extract signoff/valgap_core.toml valgap_core
	$(PYTHON) scripts/core_figures.py

# Fit the model and compare it with the transistors at typical, with its noise budget
model: setup layout
	signoff sim signoff/valgap.toml model --corner typical

# Run the control logic's Icarus bench and its OpenROAD flow
logic:
	signoff sim signoff/valgap.toml logic

flow:
	signoff sim signoff/valgap.toml flow
