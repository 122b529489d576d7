# mesa-quad build and checks

PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3

LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=build/netlist/%.spice)

.PHONY: all netlist test lock signoff clean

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

test: netlist
	$(PYTHON) -m pytest -q tests

lock: netlist
	$(PYTHON) benches/lock.py --corner typical --plot doc/lock_transient.png

signoff: netlist
	signoff run signoff/qpll.toml

clean:
	rm -rf build
