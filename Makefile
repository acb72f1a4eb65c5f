# DRUHM I channel
SHELL := /bin/bash
PYTHON ?= python3
PYTHON_EXE ?= $(PYTHON)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

# one HR3 figure: the channel bench at tt, fLO 120 MHz
HR3_RUN := signoff sim signoff/druhm.toml channel --corner tt --at flo=120e6
FLOOR_DIR := build/floor

# The second line of bash's times is the CPU of every finished child, user
# then system. times must not run in a pipe, whose subshell has no children.
CPU_SECONDS := awk 'NR == 2 { for (i = 1; i <= 2; i++) { split($$i, part, "m"); sub("s", "", part[2]); total += 60 * part[1] + part[2] } printf "%.1f", total }'
TEST_PARTS := build/test_parts.txt

.PHONY: sim test layout pytest signoff pending cpu floor crossed seeds model-params datasheet plots clean

sim: layout
	signoff sim signoff/druhm.toml channel --corner $(CORNER)

# The whole test records the CPU time after each part for make cpu, pass or
# fail. Every configuration runs even if an earlier one fails.
test:
	@mkdir -p build
	@status=0; : > $(TEST_PARTS); \
	part() { name=$$1; shift; "$$@" || status=1; times > build/test_times.txt; \
	  echo "$$name $$($(CPU_SECONDS) build/test_times.txt)" >> $(TEST_PARTS); }; \
	part layout $(MAKE) --no-print-directory layout; \
	part pytest $(MAKE) --no-print-directory pytest; \
	for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  part "signoff:$$(basename $$config .toml)" signoff run $$config; \
	done; \
	$(MAKE) --no-print-directory pending; \
	echo "make test: $$(awk '{ total = $$2 } END { printf "%.1f", total / 60 }' $(TEST_PARTS)) CPU-minutes"; \
	exit $$status

# The drawn core, its extraction, and the extraction with parallel fingers
# merged, which the sign-off simulates. The script stops on its first Tcl
# error without writing the GDS, so the old file is removed first.
CORE_GDS := build/layout/druhm_gm_core.gds
CORE_NETLIST := build/layout/druhm_gm_core_merged.spice

layout: $(CORE_NETLIST)

$(CORE_GDS): layout/druhm_gm_core.tcl
	mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/druhm_gm_core.tcl < /dev/null
	test -s $@

$(CORE_NETLIST): $(CORE_GDS) cells/druhm_gm_core.spice tools/merge_fingers.py
	rm -f build/extracted/druhm_gm_core.spice
	signoff extract signoff/druhm_gm_core.toml druhm_gm_core -D core_netlist=
	$(PYTHON) tools/merge_fingers.py build/extracted/druhm_gm_core.spice $@

# the layout picture in doc/, from the GDS
doc/druhm_gm_core.png: $(CORE_GDS) layout/druhm_gm_core_png.py
	$(PYTHON_EXE) layout/druhm_gm_core_png.py $@

pytest:
	$(PYTHON) -m pytest -q tests

# Every configuration, whole. The verdict is the last line of each run.
signoff:
	@set -e; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# CPU time of each part of the last make test, and the run time of each
# bench and fault in its sign-off folders
cpu:
	@$(PYTHON) tools/cpu_table.py --parts $(TEST_PARTS) $(foreach config,$(CONFIGS),--config $(basename $(notdir $(config)))=build/signoff/$(basename $(notdir $(config))))

# The bench's own step control against reltol 1e-4 with trtol 1, on a copy
# of the same deck.
floor: layout
	@$(HR3_RUN) || true; \
	set -e; \
	run=$$(ls -d build/signoff/*.sim.channel/spec/channel/tt_flo_120000000.0 | head -n 1); \
	rm -rf $(FLOOR_DIR); mkdir -p $(FLOOR_DIR); \
	cp -r $$run/. $(FLOOR_DIR)/; \
	rm -f $(FLOOR_DIR)/*.txt; \
	sed -i 's/^\.param pair_reltol = .*/.param pair_reltol = 1e-4/; s/^\.param pair_trtol = .*/.param pair_trtol = 1/' $(FLOOR_DIR)/run.sp; \
	grep -q '^\.param pair_reltol = 1e-4$$' $(FLOOR_DIR)/run.sp; \
	grep -q '^\.param pair_trtol = 1$$' $(FLOOR_DIR)/run.sp; \
	SPICE_USERINIT_DIR=$$run/../../../spice $(PYTHON) -c 'import sys; sys.path.insert(0, "tools"); import model_params; sys.stdout.write(model_params.spice_init())' > $(FLOOR_DIR)/.spiceinit; \
	echo "== reltol 1e-4, trtol 1 run in $(FLOOR_DIR)"; \
	(cd $(FLOOR_DIR) && ngspice -b run.sp > run.log 2>&1); \
	$(PYTHON) tools/floor.py --run $$run --reference $(FLOOR_DIR)

# Block benches at the crossed corners, outside CI; the table goes to doc/.
crossed:
	$(PYTHON) tools/crossed_corners.py --channel

# seed_cal at tt over mismatch seeds 1 to 10 at both fLO, outside CI: about
# five CPU-hours, so it is run once per change of the model. signoff sim
# exits 1 when a die misses row hr3_seed, and the table still lists it.
SEEDS_RUN := build/signoff/druhm.sim.seed_cal/spec/seed_cal
JOBS ?= $(shell nproc)

seeds: layout
	signoff sim signoff/druhm.toml seed_cal --corner tt --samples 10 --at flo=40e6,120e6 -j $(JOBS) || true
	$(PYTHON) tools/seed_table.py --runs $(SEEDS_RUN) --run-name "$(RUN_NAME)" -o doc/seed-table.md

# Each corner's nominal model parameters for cal_bench, generated into
# tests/cases/model_params/ and committed with this target as their source.
model-params: layout
	$(PYTHON) tools/corner_params.py

# The datasheet and its plots from the last make test. RUN_NAME names that run
# in the datasheet and in each plot's footer. The plots need matplotlib, which
# the test does not install, and gain-hr3-flo runs five parameter decks.
RUN_NAME ?= make test in this work tree
SPEC := build/signoff/druhm/spec
MODEL_RUN := $(SPEC)/model_cal/tt_flo_120000000.0

datasheet:
	$(PYTHON) tools/datasheet.py --run-name "$(RUN_NAME)" -o doc/datasheet.md

plots:
	$(PYTHON) tools/plots.py if-spectrum $(SPEC)/channel/tt_flo_120000000.0 --source "$(RUN_NAME)" -o doc/if_spectrum.png
	$(PYTHON) tools/plots.py hr3-codes $(MODEL_RUN)/nominal.txt --source "$(RUN_NAME)" -o doc/hr3_codes.png
	$(PYTHON) tools/plots.py hr3-seeds --run "40 MHz=$(SPEC)/model_cal/tt_flo_40000000.0" --run "120 MHz=$(MODEL_RUN)" --source "$(RUN_NAME)" -o doc/hr3_seeds.png
	$(PYTHON) tools/plots.py gain-hr3-flo --header $(MODEL_RUN)/header.spice --netlist $(MODEL_RUN)/cells.spice --values $(SPEC)/values.csv --source "$(RUN_NAME)" -o doc/gain_hr3_flo.png

clean:
	rm -rf build spec
