# sukdecade: autoranging transimpedance front end on SKY130.
#   make            one conversion at the typical corner (IIN=6.3u by default)
#   make IIN=630n   the same at another current, 20 nA to 2 mA
#   make test       the logic's bench, the drawn core, then the whole sign-off
#   make flow       the logic through the OpenROAD flow (sky130hd) into build/flow/
#   make datasheet  doc/datasheet.md and its curves from the last make test's runs
#   make crossings  each block's shortest bench at the crossings of the ranges (RV-2; not in make test)
SHELL := /bin/bash
IIN ?= 6.3u
IVERILOG ?= iverilog
VVP ?= vvp

RTL := rtl/ctrl.sv
PDK_ROOT ?= /opt/pdk
MAGIC ?= magic
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CORE := bank scamp
.PHONY: all conv rtl lint ctrl-tb layout pictures signoff results test clean trim-ck itest-drift flow datasheet

all: conv

conv: rtl
	python3 scripts/conv.py "$(IIN)"

# The logic as d_cosim runs it in the decks.
rtl: build/rtl/ctrl_cosim.vvp
build/rtl/ctrl_cosim.vvp: $(RTL) rtl/ctrl_cosim.sv
	mkdir -p build/rtl
	$(IVERILOG) -g2012 -o $@ $^

# The drawn core: each layout/CELL.tcl runs in Magic (batch, from the kit's
# device generators) in build/layout/ and writes CELL.mag and CELL.gds there.
layout: $(CORE:%=build/layout/%.gds)
build/layout/%.gds: layout/%.tcl
	mkdir -p build/layout
	cd build/layout && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$*.tcl </dev/null >$*.log 2>&1 || { tail -20 $*.log; exit 1; }
	test -s $@ || { echo "layout: $@ was not written (see build/layout/$*.log)"; exit 1; }

lint:
	verilator --lint-only -Wall $(RTL)

ctrl-tb: build/rtl/ctrl_tb.vvp
	$(VVP) -n $< | tee build/rtl/ctrl_tb.log
	grep -Eq '^[0-9]+ passed, 0 failed$$' build/rtl/ctrl_tb.log
build/rtl/ctrl_tb.vvp: $(RTL) benches/ctrl_tb.sv benches/ctrl_standin.svh
	mkdir -p build/rtl
	$(IVERILOG) -g2012 -I benches -o $@ $(RTL) benches/ctrl_tb.sv

# The sign-off: the drawn blocks' own configurations (DRC, LVS, extraction
# and a row on each block alone), then the whole specification on the
# extracted core. Each run's last line is its verdict; only SIGNOFF PASS is
# signed off. Every configuration runs even when one before it fails.
CONFIGS := $(CORE) sukdecade
signoff: rtl layout
	mkdir -p build/signoff
	rc=0; for c in $(CONFIGS); do \
	  signoff run signoff/$$c.toml 2>&1 | tee build/signoff/$$c.log; \
	  s=$${PIPESTATUS[0]}; [ $$s -eq 0 ] || rc=$$s; \
	done; \
	echo "== verdicts"; for c in $(CONFIGS); do tail -n 1 build/signoff/$$c.log; done; \
	exit $$rc

# The reading formula's c_k of the ten ranges (model/trim_ck.txt, committed): the trim bench's
# own fit at tt, on the model of the current tree.
trim-ck: rtl layout
	rm -rf build/trim_ck
	signoff sim signoff/sukdecade.toml trim --corner tt --samples 0 --out build/trim_ck
	python3 scripts/trim_ck.py build/trim_ck/spec/trim/tt/command.log $$(git rev-parse --short=12 HEAD)

# The test current's drift constants (model/itest_drift.txt, committed; PC-2):
# the itest bench at tt at -40, 27 and 85 C, each run with its supply ends
# 1.62 and 1.98 V, and scripts/itest_drift.py's fit over the nine points. The
# runs' own rows are not what this target makes (their post script reads the
# constants being replaced, or finds none), so signoff's status is printed,
# not taken: the fit reads each run's log and fails on any point missing.
# The commit it names is HEAD, "-dirty" when the tree differs from it in more
# than the constants file.
itest-drift: rtl layout
	rm -rf build/itest_drift
	signoff sim signoff/sukdecade.toml itest --corner tt --samples 0 --at temp=-40,27,85 -j 2 --out $(CURDIR)/build/itest_drift \
	  || echo "itest-drift: signoff sim exited $$?; the fit reads the runs' logs"
	python3 scripts/itest_drift.py fit build/itest_drift/spec/itest \
	  $$(git rev-parse --short=12 HEAD)$$([ -z "$$(git status --porcelain --untracked-files=no -- . ':!model/itest_drift.txt')" ] || echo -dirty)

# README's table of results, from the last `make test` on a committed tree.
results:
	python3 scripts/results_table.py

test: lint ctrl-tb signoff

# The datasheet: scripts/datasheet.py writes doc/datasheet.md and its curves
# (doc/datasheet-*.png) from the three sign-off runs in RUNS, made on COMMIT.
# By default the last `make test` in this tree, on HEAD, which must then have
# no changes (the generated files aside); RUNS=... COMMIT=... for a run made
# elsewhere, such as a clean clone's build/signoff. It fails, writing nothing,
# when any file or figure it needs is missing.
RUNS ?= build/signoff
datasheet:
	@[ -n "$(COMMIT)" ] || [ -z "$$(git status --porcelain --untracked-files=no -- . ':!doc/datasheet*')" ] \
	  || { echo "datasheet: the work tree has changes, so its runs name no commit; commit first, or give COMMIT="; exit 1; }
	python3 scripts/datasheet.py $(RUNS) $(or $(COMMIT),HEAD)

clean:
	rm -rf build spec

# the layout script reads the schematic for its devices and nets
build/layout/bank.gds: spice/bank.spice

# the layouts' pictures in doc/ (committed; the GDS is not)
pictures: $(CORE:%=doc/%-layout.png)
doc/%-layout.png: build/layout/%.gds scripts/layout_png.py
	klayout -zz -r scripts/layout_png.py -rd gds=$< -rd png=$@

# The logic through the OpenROAD flow scripts ($FLOW_HOME) on sky130hd, from
# scratch, every run folder in FLOW_DIR (build/flow/ by default; the flow
# bench gives each of its runs its own, since signoff runs a no_corners
# command bench at every corner at once) (flow/config.mk, flow/constraint.sdc).
# First the activity bench (flow/activity_tb.sv in Icarus) whose VCD gives the
# switching activity of the flow's power figures (flow/power.tcl). Fails when
# any step fails; scripts/flow_figures.py reads the flow's reports.
# The recipe is silent (signoff reads this bench's output for figures): the
# steps' output is in build/flow/*.log.
FLOW_DIR ?= $(CURDIR)/build/flow
flow:
	@[ -n "$(FLOW_HOME)" ] && [ -f "$(FLOW_HOME)/Makefile" ] || { echo "flow: FLOW_HOME does not hold the OpenROAD flow scripts: '$(FLOW_HOME)'"; exit 1; }
	@rm -rf $(FLOW_DIR) && mkdir -p $(FLOW_DIR)
	@echo "flow: activity bench (flow/activity_tb.sv)"
	@$(IVERILOG) -g2012 -I benches -DACTIVITY_VCD='"$(FLOW_DIR)/activity.vcd"' -o $(FLOW_DIR)/activity_tb.vvp $(RTL) flow/activity_tb.sv \
	  > $(FLOW_DIR)/activity_tb.log 2>&1 && $(VVP) -n $(FLOW_DIR)/activity_tb.vvp >> $(FLOW_DIR)/activity_tb.log 2>&1 \
	  || { tail -n 20 $(FLOW_DIR)/activity_tb.log | sed 's/=/:/g'; echo "flow: the activity bench failed (build/flow/activity_tb.log)"; exit 1; }
	@python3 scripts/vcd_activity.py $(FLOW_DIR)/activity.vcd activity_tb.dut 4000 $(FLOW_DIR)/activity.tcl
	@echo "flow: OpenROAD flow scripts on sky130hd (build/flow/flow.log)"
	@cd $(FLOW_DIR) && $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile \
	  FLOW_HOME=$(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/flow/config.mk \
	  WORK_HOME=$(FLOW_DIR) RESULTS_DIR=$(FLOW_DIR)/results LOG_DIR=$(FLOW_DIR)/logs \
	  REPORTS_DIR=$(FLOW_DIR)/reports OBJECTS_DIR=$(FLOW_DIR)/objects \
	  finish > $(FLOW_DIR)/flow.log 2>&1 \
	  || { grep -E 'ERROR|Error' $(FLOW_DIR)/flow.log | tail -n 10 | sed 's/=/:/g'; echo "flow: the OpenROAD flow failed (build/flow/flow.log)"; exit 1; }

# The crossings of the specification's ranges (review finding RV-2), outside
# CI and not part of `make test`: each block's shortest bench, and conv at
# three currents, once at each corner of signoff/crossings.toml (the drawn
# core extracted, as in CI), two simulations at a time; then
# scripts/crossings_table.py judges each figure beside the sign-off row that
# judges it and prints the table of doc/design-notes.md ("Crossings of the
# specification's ranges (RV-2)"). Each run's output is CROSS_DIR/CORNER/RUN.log
# (the last line its exit status) and its folder CROSS_DIR/CORNER/RUN/; a run
# whose log exists is not run again (remove CROSS_DIR to start over), and
# CROSS_DIR/commit names the commit that the first run started on.
CROSS_DIR ?= build/crossings
CROSSINGS := xs_cold_low xs_hot_low xf_hot_162_low xf_hot_high xsf_cold xfs_cold
CROSS_BENCHES := bank itest bias clkgen cmp cmp_op ota_op scamp noise power
CROSS_IIN := 63n 196n 2m
# the long conv runs first, so that two at a time end together
CROSS_RUNS := $(foreach c,$(CROSSINGS),$(foreach i,$(CROSS_IIN),$(CROSS_DIR)/$(c)/conv_$(i).log)) \
  $(foreach c,$(CROSSINGS),$(foreach b,$(CROSS_BENCHES),$(CROSS_DIR)/$(c)/$(b).log))
# $(1) corner, $(2) run name, $(3) bench, $(4) extra arguments
define cross_run
$(CROSS_DIR)/$(1)/$(2).log: | build/rtl/ctrl_cosim.vvp $(CORE:%=build/layout/%.gds)
	@mkdir -p $(CROSS_DIR)/$(1)
	@echo "crossings: $(3) at $(1) $(4)"
	@signoff sim signoff/crossings.toml $(3) --corner $(1) --samples 0 $(4) --out $(abspath $(CROSS_DIR))/$(1)/$(2) > $$@.part 2>&1; \
	  echo "exit status $$$$?" >> $$@.part; mv $$@.part $$@
endef
$(foreach c,$(CROSSINGS),$(foreach b,$(CROSS_BENCHES),$(eval $(call cross_run,$(c),$(b),$(b),))) \
  $(foreach i,$(CROSS_IIN),$(eval $(call cross_run,$(c),conv_$(i),conv,--at iin=$(i)))))
.PHONY: crossings crossings-runs
crossings: rtl layout
	@mkdir -p $(CROSS_DIR); [ -f $(CROSS_DIR)/commit ] || git describe --always --dirty --abbrev=12 > $(CROSS_DIR)/commit
	$(MAKE) --no-print-directory -j 2 crossings-runs
	python3 scripts/crossings_table.py $(CROSS_DIR)
crossings-runs: $(CROSS_RUNS)
