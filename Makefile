XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES := bias osc_core tune_dac sequencer driver limiter divider level_up
NETLISTS := $(LEAVES:%=build/xschem/%.spice)

.PHONY: all netlists ctrl test run review signoff clean

all: netlists ctrl

netlists: $(NETLISTS)

# xschem needs a writable ~/.xschem, and an in-memory undo store when many runs start at once
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(@D) -N $(@F) $< > $(@D)/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no subcircuit"; exit 1; }

ctrl: build/ctrl/cal_ctrl.vvp

build/ctrl/cal_ctrl.vvp: rtl/cal_ctrl.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

test:
	tclsh tests/run.tcl

# the whole circuit at tt: calibration from reset, then four bits; draws the first pulse
run: all
	signoff sim signoff/hinpulse.toml system --corner tt
	tclsh doc/plot_pulse.tcl build/signoff/hinpulse.sim.system/spec/system/tt/antenna.txt \
	  12.499u 12.53u doc/img/pulse_tt.png "whole circuit at tt, first bit after calibration"

# review runs too long for CI, at tt
review: all
	signoff sim review/review.toml review_window --corner tt
	signoff sim review/review.toml review_tail --corner tt

signoff: all
	signoff run signoff/hinpulse.toml

clean:
	rm -rf build
