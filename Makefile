# sukdecade: autoranging transimpedance front end on SKY130.
#   make            one conversion at the typical corner (IIN=6.3u by default)
#   make IIN=630n   the same at another current, 20 nA to 2 mA
#   make test       the logic's bench, then the whole sign-off
SHELL := /bin/bash
IIN ?= 6.3u
IVERILOG ?= iverilog
VVP ?= vvp

RTL := rtl/ctrl.sv
PDK_ROOT ?= /opt/pdk
MAGIC ?= magic
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CORE := bank scamp
.PHONY: all conv rtl lint ctrl-tb layout signoff results test clean

all: conv

conv: rtl
	python3 scripts/conv.py "$(IIN)"

# The logic as d_cosim runs it in the decks.
rtl: build/rtl/ctrl_cosim.vvp
build/rtl/ctrl_cosim.vvp: $(RTL) rtl/ctrl_cosim.sv
	mkdir -p build/rtl
	$(IVERILOG) -g2012 -o $@ $^

# The drawn core: each layout/CELL.tcl runs in Magic (batch, from the kit's
# device generators) in build/layout/ and writes CELL.mag and CELL.gds there;
# `make layout` draws every core cell whose script is present.
layout: $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard $(CORE:%=layout/%.tcl)))
build/layout/%.gds: layout/%.tcl
	mkdir -p build/layout
	cd build/layout && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$*.tcl </dev/null >$*.log 2>&1 || { tail -20 $*.log; exit 1; }
	test -s $@ || { echo "layout: $@ was not written (see build/layout/$*.log)"; exit 1; }

lint:
	verilator --lint-only -Wall $(RTL)

ctrl-tb: build/rtl/ctrl_tb.vvp
	$(VVP) -n $< | tee build/rtl/ctrl_tb.log
	grep -Eq '^[0-9]+ passed, 0 failed$$' build/rtl/ctrl_tb.log
build/rtl/ctrl_tb.vvp: $(RTL) benches/ctrl_tb.sv
	mkdir -p build/rtl
	$(IVERILOG) -g2012 -o $@ $^

# signoff's last line is the verdict; only SIGNOFF PASS is signed off.
signoff: rtl layout
	mkdir -p build/signoff
	signoff run signoff/sukdecade.toml 2>&1 | tee build/signoff/sukdecade.log; exit $${PIPESTATUS[0]}

# README's table of results, from the last `make test` on a committed tree.
results:
	python3 scripts/results_table.py

test: lint ctrl-tb signoff

clean:
	rm -rf build spec

# the layout script reads the schematic for its devices and nets
build/layout/bank.gds: spice/bank.spice

# the layout's picture in doc/ (committed; the GDS is not)
doc/%-layout.png: build/layout/%.gds scripts/layout_png.py
	klayout -zz -r scripts/layout_png.py -rd gds=$< -rd png=$@
