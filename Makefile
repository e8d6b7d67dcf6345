CONFIG := signoff/bomvey.toml
BENCHES := function thd_h thd_l buffer zy noise beta power loop_ycg loop_follower startup pole
REVIEW := review_follower_sweep review_headroom review_mirror_pole
REVIEW_CORNERS := tt ss_cold

# every script and post script runs in the project's own environment
VENV := build/venv
PYTHON_EXE ?= /opt/eda/bin/python3
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export OPENBLAS_NUM_THREADS := 1

GDS := build/gds/core.gds
LAYOUT_SOURCES := $(wildcard layout/*.py) $(wildcard cells/*.spice)

.PHONY: all venv gds table test check signoff review crossings mismatch plots layout-trial clean

all: gds table

venv: $(VENV)/ready

$(VENV)/ready: pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet numpy scipy matplotlib pytest
	touch $@

gds: $(GDS)

$(GDS): $(LAYOUT_SOURCES)
	@mkdir -p $(dir $@)
	$(PYTHON_EXE) -m layout.core $@

# typical-corner characterisation of every bench, printed as one table of the rows
table: venv gds
	@mkdir -p build/table
	@for bench in $(BENCHES); do \
		signoff sim $(CONFIG) $$bench --corner tt > build/table/$$bench.txt 2>&1 || { cat build/table/$$bench.txt; exit 1; }; \
	done
	@head -n 2 build/signoff/bomvey.sim.function/spec/table.md
	@for bench in $(BENCHES); do tail -n +3 build/signoff/bomvey.sim.$$bench/spec/table.md; done

test: venv
	python3 -m pytest -q

signoff: venv gds
	@status=0; for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue ;; esac; \
		signoff run $$config || status=1; \
	done; exit $$status

check: test signoff

# the figures are copied from the run log too, because the summary line of signoff sim shortens long lists
review: venv
	@mkdir -p build/review
	@status=0; for bench in $(REVIEW); do for corner in $(REVIEW_CORNERS); do \
		out=build/review/$${bench}_$$corner.txt; \
		signoff sim $(CONFIG) $$bench --corner $$corner --schematic > $$out 2>&1 || status=1; \
		grep -E '^[a-z][a-z0-9_]* *= *-?[0-9]' build/signoff/bomvey.sim.$$bench/spec/$$bench/$$corner/run.log >> $$out || status=1; \
		head -n 1 $$out; \
	done; done; exit $$status

# datasheet curves, generated from tt runs of the schematic
plots: venv
	signoff sim $(CONFIG) pole --corner tt > /dev/null
	signoff sim $(CONFIG) thd_h --corner tt > /dev/null
	PYTHONPATH=. python3 doc/plots.py

# trial cell of the layout scheme
layout-trial:
	@mkdir -p build/gds
	$(PYTHON_EXE) -m layout.trial.draw build/gds/layout_trial.gds
	signoff run layout/trial/trial.toml

clean:
	rm -rf build
