export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

CELLS := bias mixer oscillator prescaler if_amplifier envelope_detector comparator
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
NETLISTS := $(patsubst %,build/netlist/%.spice,$(CELLS))

.PHONY: all netlist rtl clean
all: netlist rtl

netlist: $(NETLISTS)

build/netlist/%.spice: circuits/%.sch
	@mkdir -p $(dir $@) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
		-o $(abspath $(dir $@)) -N $(notdir $@) $<
	@grep -q '^\.subckt $*' $@ || { echo "no subckt in $@"; rm -f $@; exit 1; }

rtl: build/rtl/calibration.vvp

build/rtl/calibration.vvp: rtl/calibration.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $<

clean:
	rm -rf build

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: test receiver
test: all
	python3 -m pytest -q
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

receiver: all
	signoff sim signoff/gotif.toml receiver --corner tt

.PHONY: drift
drift: all
	signoff sim signoff/gotif.toml drift --corner tt --samples 0

.PHONY: crossings
crossings: all
	python3 benches/crossings.py
