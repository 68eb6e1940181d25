SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/reuband.toml
CORNER ?= tt
JOBS ?= 4

export MPLCONFIGDIR ?= $(CURDIR)/build/mpl

.PHONY: setup rtl logic-bench layout flow sim whole check test signoff pending review crossings datasheet clean

# SET-UP
build/.setup: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --no-cache-dir -q -r requirements.txt
	touch $@

setup: build/.setup

# LOGIC
build/rtl/reuband_seq.vvp: rtl/reuband_seq.sv
	mkdir -p build/rtl
	iverilog -g2012 -s reuband_seq -o $@ $<

rtl: build/rtl/reuband_seq.vvp

# LOGIC BENCHES
# Failed checks still exit 0, because the printed figure carries the verdict. The target
# fails only when a bench does not build or stops before its figure, which is its last line.
LOGIC_BENCHES := reuband_seq_tb:failures reuband_seq_reset_tb:reset_unknowns

logic-bench:
	@mkdir -p build/logic
	@for entry in $(LOGIC_BENCHES); do \
	  bench=$${entry%%:*}; figure=$${entry#*:}; \
	  iverilog -g2012 -Wall -s $$bench -o build/logic/$$bench.vvp tb/$$bench.sv tb/reuband_macro.sv rtl/reuband_seq.sv || exit 1; \
	  vvp -n build/logic/$$bench.vvp | tee build/logic/$$bench.log || exit 1; \
	  tail -n 1 build/logic/$$bench.log | grep -Eq "^$$figure = [0-9]+$$" || \
	    { echo "make: $$bench ended without its figure $$figure (build/logic/$$bench.log)" >&2; exit 1; }; \
	done

# LAYOUT
# The drawn core, from the kit's device generators. Sign-off extracts it with
# resistance and capacitance, so the routes are counted from the drawing.
layout:
	mkdir -p build/layout
	rm -f build/layout/reuband_core.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/reuband_core.tcl < /dev/null > build/layout/magic.log 2>&1
	@grep -i "error" build/layout/magic.log; test -s build/layout/reuband_core.gds

# FLOW
# The sequencer through the stock OpenROAD flow on sky130hd at its slow and fast corners.
FLOW_RUN := build/flow
FLOW_STEM := sky130hd/reuband_seq/base

flow:
	bash flow/run.sh
	$(PYTHON) python/flow_report.py --logs $(FLOW_RUN)/logs/$(FLOW_STEM) --reports $(FLOW_RUN)/reports/$(FLOW_STEM)

# MAIN JOB
# The S-parameters and the noise figure at one corner without the mismatch samples, a few
# minutes in all. The noise bench runs at the three supplies of its rows. Each table is read
# from the run's folder, since the printed line is cut short.
# signoff sim exits 1 when a row misses as well as when a run fails, and the NF rows miss at
# tt (signoff/pending). Status 1 is left to summary.py, which fails on a run that gave no
# value, and any other status stops the target.
SIM_PLOT := build/sim/sparam_$(CORNER).png

sim: setup layout
	$(SIGNOFF) sim $(CONFIG) sparam noise --corner $(CORNER) --samples 0 -j $(JOBS) --out build/sim || [ $$? -eq 1 ]
	$(PYTHON) python/sparam.py build/sim/spec/sparam/$(CORNER) --plot $(SIM_PLOT) > /dev/null
	@echo "S-parameter plot: $(SIM_PLOT)"
	$(PYTHON) python/summary.py $(CONFIG) build/sim sparam noise

# WHOLE MACRO
# The macro with its sequencer in Icarus, one tone per band step, at one corner, 20 to
# 30 minutes with the core extracted with resistance. Exit status 1 is left to the table as above.
whole: setup rtl layout
	$(SIGNOFF) sim $(CONFIG) whole --corner $(CORNER) --samples 0 --out build/whole || [ $$? -eq 1 ]
	$(PYTHON) python/summary.py $(CONFIG) build/whole whole

# TESTS
test: setup
	$(PYTHON) -m pytest -q tests

# Only a last line of SIGNOFF PASS or SIGNOFF OPEN passes, so a crash or a run with no verdict fails too.
# The configurations run at the same time, so that the core's short run uses cores that the
# macro's long benches leave idle, and each report is printed when both have ended.
CONFIGS := signoff/reuband.toml signoff/reuband_core.toml

define run_signoff
for config in $(CONFIGS); do \
  name=$$(basename $$config .toml); \
  rm -f build/signoff_$$name.txt build/signoff_$$name.status; \
  { $(SIGNOFF) run $$config > build/signoff_$$name.txt 2>&1; echo $$? > build/signoff_$$name.status; } & \
done; \
wait; \
failed=0; \
for config in $(CONFIGS); do \
  name=$$(basename $$config .toml); \
  cat build/signoff_$$name.txt; \
  status=$$(cat build/signoff_$$name.status 2>/dev/null || echo missing); \
  [ "$$status" = 0 ] || { echo "make: signoff run $$config exited with status $$status" >&2; failed=1; }; \
  tail -n 1 build/signoff_$$name.txt | grep -Eq '^SIGNOFF (PASS|OPEN)( |$$)' || \
    { echo "make: the last line of build/signoff_$$name.txt is not SIGNOFF PASS or SIGNOFF OPEN" >&2; failed=1; }; \
done; \
exit $$failed
endef

signoff: setup rtl
	mkdir -p build
	@$(run_signoff)

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# The pytest cases run beside the sign-off, and their report is printed after it.
check: setup rtl layout
	@mkdir -p build
	@rm -f build/pytest.txt build/pytest.status
	@{ $(PYTHON) -m pytest -q tests > build/pytest.txt 2>&1; echo $$? > build/pytest.status; } & \
	( $(run_signoff) ); signoff_status=$$?; \
	wait; \
	echo "== pytest"; cat build/pytest.txt; \
	pytest_status=$$(cat build/pytest.status 2>/dev/null || echo missing); \
	[ "$$pytest_status" = 0 ] || echo "make: pytest exited with status $$pytest_status" >&2; \
	echo "Open items (signoff/pending):"; cat signoff/pending; pending_status=$$?; \
	[ "$$signoff_status" = 0 ] && [ "$$pytest_status" = 0 ] && [ "$$pending_status" = 0 ]

# DESIGN-REVIEW RUNS
# Each prints its figures; the results are copied into doc/design_review.rst.
# The noise shares and the headroom group the extracted core's pieces under the
# schematic's device names, so both run on the extracted core.
REVIEW := review/reuband_review.toml
review: setup rtl layout
	$(SIGNOFF) sim $(REVIEW) noise_share --corner tt,ss_hot -j 2
	$(SIGNOFF) sim $(REVIEW) headroom --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2
	$(SIGNOFF) sim $(CONFIG) startup --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2
	$(SIGNOFF) sim $(CONFIG) power --corner ff_hot
	$(SIGNOFF) sim $(CONFIG) wake --corner tt
	$(SIGNOFF) sim $(CONFIG) testmode --corner tt

# CROSSING RUNS
# Kept out of signoff/ so that CI's sign-off run never picks up the unlocked crossing corners.
CROSSINGS := crossings/reuband_crossings.toml
CROSSING_BENCHES := sparam noise wake startup testmode headroom
CROSSING_CORNERS := ss_cold_rclow,ss_hot_rclow,ff_hot_1v62_rclow,ff_hot_1v62,ff_cold_rcnom,tt_rchigh,tt_rclow

crossings: setup rtl layout
	mkdir -p build
	$(SIGNOFF) sim $(CROSSINGS) $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) --samples 0 -j $(JOBS) --out build/crossings | tee build/crossings.txt

# DATASHEET
# RUN is the out folder of a signoff run, and CORE_RUN that of the core's layout run (empty to leave the area out).
RUN ?= build/signoff/reuband
CORE_RUN ?= build/signoff/reuband_core

datasheet: setup
	$(PYTHON) python/datasheet.py $(RUN) $(CORE_RUN) $(if $(RUN_NAME),--name "$(RUN_NAME)")

clean:
	rm -rf build
