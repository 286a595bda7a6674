XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES := bias osc_core tune_dac sequencer driver limiter divider level_up
NETLISTS := $(LEAVES:%=build/xschem/%.spice)

.PHONY: all deps netlists ctrl test run pulse-plot review signoff clean

all: netlists ctrl layout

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

deps:
	.ci/deps

test:
	tclsh tests/run.tcl

# the whole circuit at tt: calibration from reset, then six bits; draws the first pulse into build/
run: deps all
	signoff sim signoff/hinpulse.toml system --corner tt
	@mkdir -p build/img
	tclsh doc/plot_pulse.tcl build/signoff/hinpulse.sim.system/spec/system/tt/antenna.txt \
	  24.699u 24.73u build/img/pulse_tt.png "whole circuit at tt, first bit after calibration"

# the README's pulse plot, redrawn from the system bench of a whole sign-off run
# (signoff run signoff/hinpulse.toml or .ci/run); RECORD names another run's antenna.txt
RECORD ?= build/signoff/hinpulse/spec/system/tt/antenna.txt
pulse-plot:
	tclsh doc/plot_pulse.tcl $(RECORD) 24.699u 24.73u doc/img/pulse_tt.png \
	  "whole circuit at tt, first bit after calibration"

# review runs too long for CI, at tt; review_tail reads the tail switches'
# currents by device name, which only the schematic of osc_core keeps;
# review_after compares bits after a calibration window with bits from idle
REVIEW_CORNERS := tt ss_cold ss_hot ff_cold
review: all
	signoff sim review/review.toml review_window --corner tt
	signoff sim review/review.toml review_tail --corner tt --schematic
	@mkdir -p build/review
	for corner in $(REVIEW_CORNERS); do \
	  signoff sim review/review.toml review_after --corner $$corner --samples 0 \
	    > build/review/after_$$corner.log 2>&1 || status=1; \
	  grep -E '^review_after|^row' build/review/after_$$corner.log; \
	done; exit $${status:-0}

signoff: all
	signoff run signoff/hinpulse.toml

clean:
	rm -rf build

# osc_core layout: Magic draws it from layout/osc_core.tcl, KLayout adds the resistor implants
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYERS := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp

.PHONY: layout layout-plot

layout: build/layout/osc_core.gds

build/layout/osc_core.gds: layout/osc_core.tcl layout/draw.tcl layout/implants.py
	@mkdir -p $(@D)
	@rm -f $(@D)/osc_core_magic.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/osc_core.tcl < /dev/null > $(@D)/osc_core.log 2>&1
	@test -s $(@D)/osc_core_magic.gds || { echo "magic wrote no layout, see $(@D)/osc_core.log"; exit 1; }
	@grep '^magic drc' $(@D)/osc_core.log
	klayout -zz -r layout/implants.py -rd input=$(@D)/osc_core_magic.gds -rd output=$@

layout-plot: build/layout/osc_core.gds
	klayout -zz -r layout/plot.py -rd input=$< -rd output=doc/img/osc_core_layout.png -rd layers=$(LAYERS)

# block benches at the crossings of the specification's ranges, outside CI, recorded in doc/crossings.md
# a failed run becomes a row of the report and does not stop make
# signoff sim empties its folder on every run, so the ngspice log of each corner is copied out
# every bench has a folder of its own, so make -j2 is safe
CROSS_BENCHES := level_up divider limiter sequencer driver dac osc
CROSS_CORNERS := ss_cold_typ ff_hot_low ss_hot_bcs ff_cold_wcs

.PHONY: crossings $(CROSS_BENCHES:%=crossings-%)

crossings: $(CROSS_BENCHES:%=crossings-%)
	tclsh crossings/report.tcl build/crossings doc/crossings.md

$(CROSS_BENCHES:%=crossings-%): crossings-%: netlists
	@mkdir -p build/crossings
	@rm -f build/crossings/$*.*
	@for corner in $(CROSS_CORNERS); do \
	  echo "signoff sim crossings/crossings.toml $* --corner $$corner"; \
	  signoff sim crossings/crossings.toml $* --corner $$corner > build/crossings/$*.$$corner.log 2>&1; \
	  echo $$? > build/crossings/$*.$$corner.rc; \
	  cp build/signoff/crossings.sim.$*/spec/$*/$$corner/run.log build/crossings/$*.$$corner.run.log 2>/dev/null || true; \
	done
