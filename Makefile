CONFIG := signoff/bomvey.toml
BENCHES := function thd_h thd_m thd_l thd_h_offset thd_m_offset thd_l_offset buffer zy noise beta power range_open powerdown_pins loop_ycg loop_follower startup pole offset thd_1mhz thd_1mhz_m thd_1mhz_l powerdown_open model
SCHEMATIC_BENCHES := $(filter-out model,$(BENCHES))
REVIEW := review_current_sensitivity review_follower_sweep review_headroom review_mirror_pole review_offset_sensitivity review_powerdown_op
REVIEW_CORNERS := tt ss_cold ss_hot

# every script and post script runs in the project's own environment
VENV := build/venv
PYTHON_EXE ?= /opt/eda/bin/python3
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export OPENBLAS_NUM_THREADS := 1

GDS := build/gds/core.gds build/gds/network.gds build/gds/bomvey.gds build/gds/bomvey_iq.gds
BLOCKS := ycg xmirror follower bias range
BLOCK_GDS := $(BLOCKS:%=build/gds/blocks/%.gds)
OSDI := build/model/bomvey.osdi
LAYOUT_SOURCES := $(wildcard layout/*.py) $(wildcard cells/*.spice)

.PHONY: all venv gds model table test check blocks signoff results review bias-match crossings mismatch model-records datasheet clean

all: gds model table

venv: $(VENV)/ready

$(VENV)/ready: pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet numpy scipy matplotlib pytest
	touch $@

gds: $(GDS)

# each leaf cell has its own script, layout/CELL.py
build/gds/%.gds: $(LAYOUT_SOURCES)
	@mkdir -p $(dir $@)
	$(PYTHON_EXE) -m layout.$* $@

# each block of the core drawn alone in its own arrangement (layout/block.py)
build/gds/blocks/%.gds: $(LAYOUT_SOURCES)
	@mkdir -p $(dir $@)
	$(PYTHON_EXE) -m layout.block $* $@

# the macros place the drawn leaves and write their abstracts beside them
build/gds/bomvey.gds: build/gds/core.gds build/gds/network.gds layout/top.py layout/macro.py layout/spice.py cells/bomvey.spice
	$(PYTHON_EXE) -m layout.top $@ build/lef/bomvey.lef

build/gds/bomvey_iq.gds: build/gds/bomvey.gds layout/iq.py layout/top.py layout/macro.py layout/spice.py cells/bomvey_iq.spice
	$(PYTHON_EXE) -m layout.iq $@ build/lef/bomvey_iq.lef

model: $(OSDI)

$(OSDI): model/bomvey.va
	@mkdir -p $(dir $@)
	openvaf $< -o $@

# typical-corner characterisation of every bench, printed as one table of the rows; the benches
# run side by side, one core and one run folder each
JOBS ?= $(shell nproc)

table: venv gds model
	@rm -rf build/table; mkdir -p build/table
	@printf '%s\n' model $(SCHEMATIC_BENCHES) | xargs -P $(JOBS) -I BENCH sh -c \
		'signoff sim $(CONFIG) BENCH --corner tt -j 1 --out build/table/BENCH > build/table/BENCH.txt 2>&1 || { cat build/table/BENCH.txt; exit 1; }'
	@head -n 2 build/table/function/spec/table.md
	@for bench in $(BENCHES); do tail -n +3 build/table/$$bench/spec/table.md; done

test: venv
	python3 -m pytest -q

signoff: venv gds model
	@status=0; for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue ;; esac; \
		signoff run $$config || status=1; \
	done; exit $$status

# DRC and LVS of every block drawn alone against its own subcircuit; the blocks carry no row
# of their own, so their runs leave out the extraction
blocks: $(BLOCK_GDS)
	@status=0; for block in $(BLOCKS); do \
		signoff run layout/blocks/block.toml -D cell=$$block --only drc,lvs || status=1; \
	done; exit $$status

check: test blocks signoff

# the figures are copied from the run log too, because the summary line of signoff sim shortens long lists
review: venv
	@mkdir -p build/review
	@status=0; for bench in $(REVIEW); do for corner in $(REVIEW_CORNERS); do \
		out=build/review/$${bench}_$$corner.txt; \
		signoff sim $(CONFIG) $$bench --corner $$corner --schematic > $$out 2>&1 || status=1; \
		grep -E '^[a-z][a-z0-9_]* *= *-?[0-9]' build/signoff/bomvey.sim.$$bench/spec/$$bench/$$corner/run.log >> $$out || status=1; \
		head -n 1 $$out; \
	done; done; exit $$status

# the two channels' bias currents in the pair, 30 mismatch samples at each review corner on the
# schematic, with each sample's difference between the channels (doc/review_runs.rst)
bias-match: venv
	@mkdir -p build/review
	@status=0; for corner in $(REVIEW_CORNERS); do \
		out=build/review/bias_match_$$corner.txt; \
		signoff sim $(CONFIG) review_bias_match --corner $$corner --schematic --samples 30 > $$out 2>&1 || status=1; \
		head -n 1 $$out; \
	done; exit $$status

# results tables of the README: the extracted figures of the last make check beside a schematic
# run of the same benches, and the rows of the drawn macros from their own runs
MACROS := top iq

results: venv
	@for config in bomvey $(MACROS); do test -f build/signoff/$$config/spec/values.csv || { echo "run make check first"; exit 1; }; done
	@# a row missed on the schematic is still a figure for the table, but a row that gave no value is not
	signoff sim $(CONFIG) $(SCHEMATIC_BENCHES) --schematic --out build/schematic > build/schematic.txt 2>&1 || \
		{ grep -q "^row .*, missed on the schematic" build/schematic.txt && ! grep -q "not measured" build/schematic.txt; } || \
		{ cat build/schematic.txt; exit 1; }
	python3 doc/results.py $(CONFIG) build/signoff/bomvey/spec/values.csv build/schematic/spec/values.csv README.md \
		$(foreach macro,$(MACROS),signoff/$(macro).toml=build/signoff/$(macro)/spec/values.csv)

# 300-sample mismatch runs: the follower loop at tt and ss_cold, with the worst samples by current
# and margin; beta at ss_cold; thd in range H at ss_hot, and in ranges H and L at ss_cold, each with its worst
# samples by thd beside the output-stage current of the same sample (equal seeds draw equally in
# loop_follower and thd); a missed row still leaves its listing and makes the target fail
SAMPLE_FIGURE = grep -H "^$(1) = " $(2)/*/*.log | sed 's|.*/\([a-z_]*sample_[0-9]*\)/.*= *|\1 |' | sort -g -k2
LOOP_RUNS := build/signoff/bomvey.sim.loop_follower/spec/loop_follower

mismatch: venv gds
	@mkdir -p build/mismatch
	@status=0; for corner in tt ss_cold; do \
		out=build/mismatch/loop_follower_$$corner.txt; \
		signoff sim $(CONFIG) loop_follower --corner $$corner --samples 300 > $$out 2>&1 || status=1; \
		for figure in output_current_ua phase_margin_deg; do \
			echo "lowest $$figure at $$corner:" >> $$out; \
			$(call SAMPLE_FIGURE,$$figure,$(LOOP_RUNS)) | grep "^$${corner}_" | head -n 5 >> $$out; \
		done; \
		echo "highest output_current_ua at $$corner:" >> $$out; \
		$(call SAMPLE_FIGURE,output_current_ua,$(LOOP_RUNS)) | grep "^$${corner}_" | tail -n 5 >> $$out; \
		cat $$out; \
	done; \
	$(call SAMPLE_FIGURE,output_current_ua,$(LOOP_RUNS)) | grep "^ss_cold_" | sort -k1,1 > build/mismatch/current_ss_cold.txt; \
	signoff sim $(CONFIG) beta --corner ss_cold --samples 300 > build/mismatch/beta_ss_cold.txt 2>&1 || status=1; \
	cat build/mismatch/beta_ss_cold.txt; \
	for run in thd_h:ss_hot thd_h:ss_cold thd_l:ss_cold; do \
		bench=$${run%:*}; corner=$${run#*:}; out=build/mismatch/$${bench}_$$corner.txt; \
		signoff sim $(CONFIG) $$bench --corner $$corner --samples 300 > $$out 2>&1 || status=1; \
		echo "highest thd_dbc at $$corner, with hd2, hd3 and the output-stage current at ss_cold:" >> $$out; \
		runs=build/signoff/bomvey.sim.$$bench/spec/$$bench; \
		$(call SAMPLE_FIGURE,thd_dbc,$$runs) | grep "^$${corner}_sample" | tail -n 8 | while read sample thd; do \
			hd2=$$(sed -n 's/^thd_dbc_h2_dbc = //p' $$runs/$$sample/post.log); \
			hd3=$$(sed -n 's/^thd_dbc_h3_dbc = //p' $$runs/$$sample/post.log); \
			current=$$(awk -v sample=ss_cold_sample_$${sample##*_} '$$1 == sample {print $$2}' build/mismatch/current_ss_cold.txt); \
			echo "$$sample thd $$thd hd2 $$hd2 hd3 $$hd3 current_ua $${current:-none}"; \
		done >> $$out; \
		cat $$out; \
	done; exit $$status

# a short bench of each block, THD at 1 MHz, the model and power-down at the crossings of the
# specification's ranges and the skewed corners, outside CI; the powered-down operating point
# probes device currents, so it runs on the schematic
crossings: venv gds
	@mkdir -p build/crossings
	@status=0; signoff run review/crossings.toml --only spec || status=1; \
	signoff sim review/crossings.toml powerdown_op --schematic --out build/crossings/powerdown_op > build/crossings/powerdown_op.txt 2>&1 || status=1; \
	grep -H -E '^(supply|largest_path|mirror_output|xmq1_ycg|follower_output|other)_na_mid = ' \
		build/crossings/powerdown_op/spec/powerdown_op/*/run.log > build/crossings/powerdown_paths.txt || status=1; \
	sed 's|.*/powerdown_op/\([a-z_]*\)/run.log:|\1 |' build/crossings/powerdown_paths.txt; \
	exit $$status

# model records outside CI: the model fitted at every corner, its thd swept against
# frequency and amplitude at tt and at ss_hot, where thd at 100 kHz is worst, and the
# transistors' thd at 100 kHz beside it
CORNERS := tt ss_cold ss_hot ff_hot
RECORD_CORNERS := tt ss_hot
RECORDS := build/model-records

model-records: venv gds model
	@mkdir -p $(RECORDS)
	@signoff sim $(CONFIG) model > $(RECORDS)/model.txt 2>&1 || { cat $(RECORDS)/model.txt; exit 1; }
	@for corner in $(CORNERS); do \
		rm -rf $(RECORDS)/$$corner; cp -r build/signoff/bomvey.sim.model/spec/model/$$corner $(RECORDS)/$$corner; \
	done
	@for corner in $(RECORD_CORNERS); do \
		python3 -m model.sweep $(RECORDS)/$$corner --output $(RECORDS)/sweep_$$corner.csv > /dev/null || exit 1; \
		for bench in thd_h thd_m thd_l; do \
			signoff sim $(CONFIG) $$bench --corner $$corner --samples 0 > $(RECORDS)/$${bench}_$$corner.txt 2>&1 || { cat $(RECORDS)/$${bench}_$$corner.txt; exit 1; }; \
		done; \
	done
	python3 doc/records.py $(RECORDS) $(RECORD_CORNERS) > doc/model_records.rst

# datasheet curves and parameter table from the model records, psrr and offset runs, and the layout
datasheet: model-records
	signoff sim $(CONFIG) psrr --corner tt > $(RECORDS)/psrr_tt.txt 2>&1 || { cat $(RECORDS)/psrr_tt.txt; exit 1; }
	signoff sim $(CONFIG) offset --corner tt --samples 30 > $(RECORDS)/offset_tt.txt 2>&1 || { cat $(RECORDS)/offset_tt.txt; exit 1; }
	PYTHONPATH=. python3 doc/plots.py $(RECORDS)
	python3 doc/parameters.py $(RECORDS) $(CORNERS) doc/datasheet.md
	$(PYTHON_EXE) layout/plot.py build/gds/core.gds doc/core_layout.png 900
	$(PYTHON_EXE) layout/plot.py build/gds/network.gds doc/network_layout.png 600
	$(PYTHON_EXE) layout/plot.py build/gds/bomvey.gds doc/bomvey_layout.png 900
	$(PYTHON_EXE) layout/plot.py build/gds/bomvey_iq.gds doc/bomvey_iq_layout.png 1200
	python3 doc/symbols.py
	python3 doc/pins.py build/lef/bomvey.lef build/lef/bomvey_iq.lef doc/datasheet.md

clean:
	rm -rf build
