export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

CELLS := bias mixer oscillator prescaler if_amplifier envelope_detector comparator
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
NETLISTS := $(patsubst %,build/netlist/%.spice,$(CELLS))

.PHONY: all netlist rtl layout clean
all: netlist rtl layout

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

MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/layout/oscillator.gds build/drawn/oscillator.spice

# the drawn cell's schematic is the netlist without its wire estimates, which extraction replaces
build/drawn/oscillator.spice: build/netlist/oscillator.spice
	@mkdir -p $(dir $@)
	sed -E '/^C[0-9]+ [^ ]+ vss [0-9.]+f m=1$$/d' $< > $@
	@! grep -q '^C[0-9]' $@ || { echo "$@ still holds an ideal capacitor"; exit 1; }

# Magic leaves EXTBlock off its rppd resistors, so extblock.py adds it to the GDS.
build/layout/oscillator.gds: $(wildcard layout/*.tcl) layout/extblock.py
	@mkdir -p $(dir $@)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/oscillator.tcl < /dev/null > build/layout/oscillator.log 2>&1 \
		|| { tail -20 build/layout/oscillator.log; exit 1; }
	@test -s $@ || { tail -20 build/layout/oscillator.log; echo "magic wrote no $@"; exit 1; }
	python3 layout/extblock.py $@

clean:
	rm -rf build

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIDE_CONFIGS := $(filter-out signoff/gotif.toml,$(CONFIGS))

# The receiver's run keeps the cores busy for over an hour and ends on a few long benches,
# so the other configurations run beside it, each into its own log, printed when it ends.
.PHONY: test receiver
test: all
	python3 -m pytest -q
	@mkdir -p build/logs; pids=""; \
	for config in $(SIDE_CONFIGS); do \
		signoff run $$config > build/logs/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	echo "== signoff run signoff/gotif.toml"; \
	signoff run signoff/gotif.toml; status=$$?; \
	set -- $$pids; \
	for config in $(SIDE_CONFIGS); do \
		wait $$1 || status=1; shift; \
		echo "== signoff run $$config, run beside the receiver's"; \
		cat build/logs/$$(basename $$config .toml).log; \
	done; \
	exit $$status

receiver: all
	signoff sim signoff/gotif.toml receiver --corner tt

.PHONY: drift
drift: all
	signoff sim signoff/gotif.toml drift --corner tt --samples 0

.PHONY: crossings
crossings: all
	python3 benches/crossings.py

ZERO_LEVEL_JOBS ?= 2
ZERO_LEVEL_CORNERS := tt ss_cold ss_hot ff_cold ff_hot

.PHONY: zero_level
zero_level: netlist
	@for corner in $(ZERO_LEVEL_CORNERS); do \
		echo "== zero level, $$corner"; \
		PYTHONPATH=$(CURDIR) python3 benches/zero_level.py --corner $$corner --jobs $(ZERO_LEVEL_JOBS) || exit 1; \
	done

NOISE_CHECK_JOBS ?= 3

.PHONY: noise_check
noise_check: netlist
	PYTHONPATH=$(CURDIR) python3 benches/noise_check.py --jobs $(NOISE_CHECK_JOBS)
