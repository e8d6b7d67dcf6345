PYTHON ?= python3
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIG := signoff/bomvey.toml
CORNERS := tt ss_cold ss_hot ff_hot
BENCHES := function thd_h thd_l buffer zy noise beta power loop_ycg loop_follower
REVIEW := review_follower_sweep review_headroom review_mirror_pole
REVIEW_CORNERS := tt ss_cold

.PHONY: all table test check signoff review plots layout-trial clean

all: table

# typical-corner characterisation of every bench, printed as one table of the rows
table:
	@mkdir -p build/table
	@for bench in $(BENCHES) pole; do \
		signoff sim $(CONFIG) $$bench --corner tt > build/table/$$bench.txt 2>&1 || { cat build/table/$$bench.txt; exit 1; }; \
	done
	@head -n 2 build/signoff/bomvey.sim.function/spec/table.md
	@for bench in $(BENCHES) pole; do tail -n +3 build/signoff/bomvey.sim.$$bench/spec/table.md; done

test:
	$(PYTHON) -m pytest -q

signoff:
	@status=0; for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue ;; esac; \
		signoff run $$config || status=1; \
	done; exit $$status

check: test signoff

# the figures are copied from the run log too, because the summary line of signoff sim shortens long lists
review:
	@mkdir -p build/review
	@status=0; for bench in $(REVIEW); do for corner in $(REVIEW_CORNERS); do \
		out=build/review/$${bench}_$$corner.txt; \
		signoff sim $(CONFIG) $$bench --corner $$corner --schematic > $$out 2>&1 || status=1; \
		grep -E '^[a-z][a-z0-9_]* *= *-?[0-9]' build/signoff/bomvey.sim.$$bench/spec/$$bench/$$corner/run.log >> $$out || status=1; \
		head -n 1 $$out; \
	done; done; exit $$status

# datasheet curves, generated from tt runs of the schematic
plots:
	signoff sim $(CONFIG) pole --corner tt > /dev/null
	signoff sim $(CONFIG) thd_h --corner tt > /dev/null
	PYTHONPATH=. $(PYTHON) doc/plots.py

# trial cell of the layout scheme, drawn with the python that has klayout.db
layout-trial:
	$(LAYOUT_PYTHON) -m layout.trial.draw build/gds/layout_trial.gds
	signoff run layout/trial/trial.toml

clean:
	rm -rf build
