# mesa-quad build and checks

PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3

LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=build/netlist/%.spice)

.PHONY: all setup netlist test lock lock-full behavioural crossings signoff clean

all: netlist

netlist: $(NETLISTS)

# Netlist one leaf. xschem comments out the top cell's .subckt lines, so they are restored
# here and the netlists can be included by the hand-written levels above.
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	@echo "netlist $*"
	@cd $(@D) && xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	    -o $(CURDIR)/$(@D) $(CURDIR)/$< >$*.log 2>&1
	@if grep -q "IS MISSING" $@; then grep "IS MISSING" $@; rm -f $@; exit 1; fi
	@sed -i -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $@

test: setup netlist
	$(PYTHON) -m pytest -q tests

setup:
	@$(PYTHON) -m pip install -q -r requirements.txt
	@mkdir -p $(HOME)/.xschem

# Lock at typical: split run, figures and the lock transient plot
lock: setup netlist
	signoff sim signoff/qpll.toml lock --corner typical
	$(PYTHON) doc/plot_lock.py build/signoff/qpll.sim.lock/spec/lock/typical doc/lock_transient.png \
	    "Settling run of the lock bench, typical (signoff sim lock)"

# The whole loop on transistors for 1.5 us at one corner, about 75 CPU minutes
CORNER ?= typical
lock-full: setup netlist
	signoff sim signoff/qpll.toml lock_full --corner $(CORNER)
	$(PYTHON) doc/plot_lock.py build/signoff/qpll.sim.lock_full/spec/lock_full/$(CORNER) doc/lock_full_$(CORNER).png \
	    "Whole transistor loop, $(CORNER) (signoff sim lock_full)"

# Close the loop on behavioural blocks
behavioural:
	@mkdir -p build/behavioural
	@cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/behavioural/
	@echo "set num_threads=1" >>build/behavioural/.spiceinit
	cd build/behavioural && ngspice -b $(CURDIR)/benches/loop_behavioural.sp >loop_behavioural.log 2>&1
	$(PYTHON) -m qpll.lock build/behavioural/loop_behavioural.txt "v(ref)" "v(vfb)" "v(vvco)"

# Shortest bench of each block at the crossings of the specification's ranges
CROSSINGS := slow_cold,fast_hot,fast_mos_high_mim,slow_mos_low_mim
crossings: setup netlist
	@mkdir -p build
	signoff sim crossings/crossings.toml bands divider pfd pump --corner $(CROSSINGS) -j 4 \
	    2>&1 | tee build/crossings.log

signoff: netlist
	signoff run signoff/qpll.toml

clean:
	rm -rf build
