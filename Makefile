# mesa-quad build and checks

PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3

LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=build/netlist/%.spice)

.PHONY: all setup netlist layout layout-png core-loads test lock plots lock-full behavioural crossings signoff synth logic model-check clean

all: netlist layout

netlist: $(NETLISTS)

# The drawn QVCO core: Magic runs the layout script with the kit's generators
# and writes build/layout/qvco_core.gds (nothing of it is committed)
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3
layout: build/layout/qvco_core.pex.spice

build/layout/qvco_core.gds: layout/qvco_core.tcl layout/extblock.py
	@rm -rf $(@D)/magic && mkdir -p $(@D)/magic
	@echo "layout qvco_core"
	@LAYOUT_OUT=$(CURDIR)/$(@D)/magic magic -dnull -noconsole -rcfile $(MAGICRC) $< \
	    >$(@D)/magic/magic.log 2>&1 </dev/null
	@grep -q "^qvco_core bbox" $(@D)/magic/magic.log || { tail -20 $(@D)/magic/magic.log; exit 1; }
	@grep "^cross-connection" $(@D)/magic/magic.log
	@$(PYTHON_EXE) layout/extblock.py $(@D)/magic/qvco_core.gds
	@cp $(@D)/magic/qvco_core.gds $@

# Magic's flat C-only extraction of that GDS
build/layout/magic/qvco_core.ext.spice: build/layout/qvco_core.gds layout/extract.tcl
	@LAYOUT_OUT=$(CURDIR)/$(@D) magic -dnull -noconsole -rcfile $(MAGICRC) layout/extract.tcl \
	    >$(@D)/extract.log 2>&1 </dev/null
	@grep -q "^extracted qvco_core" $(@D)/extract.log || { tail -20 $(@D)/extract.log; exit 1; }
	@test -s $@

# The netlist that the benches simulate: that extraction with each
# transistor's fingers merged back into one multi-finger device, in the
# schematic's port order (layout/pex.py says why)
build/layout/qvco_core.pex.spice: build/layout/magic/qvco_core.ext.spice build/netlist/qvco_core.spice layout/pex.py
	@python3 layout/pex.py $< build/netlist/qvco_core.spice $@

# Input capacitance of the core's loads at the three corners (benches/core_loads.sp)
core-loads: netlist
	@for c in typical slow fast; do signoff sim signoff/qvco_core.toml core_loads --corner $$c --out build/core_loads/$$c | head -1; done

# doc/layout.png from the built layout (KLayout)
layout-png: layout
	$(PYTHON_EXE) doc/plot_layout.py build/layout/qvco_core.gds doc/layout.png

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
	$(MAKE) -s model-check

setup:
	@$(PYTHON) -m pip install -q -r requirements.txt
	@mkdir -p $(HOME)/.xschem

# Run a loop bench through signoff at one corner and show the loop script's progress as it runs.
# signoff sim exits non-zero while any row of the bench is open, so the target passes on the
# script's own locked = 1 and fails when the loop does not lock or a run fails.
define loop_bench
	@rm -rf build/signoff/qpll.sim.$(1)
	@mkdir -p build
	@echo "signoff sim $(1) at $(2), progress from build/signoff/qpll.sim.$(1)/spec/$(1)/$(2)/command.log"
	@log=build/signoff/qpll.sim.$(1)/spec/$(1)/$(2)/command.log; \
	signoff sim signoff/qpll.toml $(1) --corner $(2) >build/$(1)_$(2).log 2>&1 & pid=$$!; \
	while [ ! -f $$log ] && kill -0 $$pid 2>/dev/null; do sleep 2; done; \
	tail -n +1 --pid=$$pid -f $$log 2>/dev/null; wait $$pid; \
	grep -E "^(row|$(1) )" build/$(1)_$(2).log; \
	grep -q "^locked = 1$$" $$log || { echo "$(1): the loop did not lock or a run failed"; exit 1; }
endef

# Lock at typical: split run against the model, figures and the lock transient plot in build/
lock: setup netlist layout
	$(call loop_bench,lock,typical)
	$(PYTHON) doc/plot_lock.py build/signoff/qpll.sim.lock/spec/lock/typical build/lock_transient.png \
	    "Settling run of the lock bench against the model, typical (signoff sim lock)"

# Redraw the committed plots of the loop from a whole sign-off run (PLOT_RUN, as CI leaves it),
# with the run named in each title (PLOT_NAME, such as "CI run of 1234abc")
PLOT_RUN ?= build/signoff/qpll
PLOT_NAME ?= signoff run
plots:
	@test -d $(PLOT_RUN)/spec/model -a -d $(PLOT_RUN)/spec/lock || \
	    { echo "no sign-off run with the model and lock benches in $(PLOT_RUN)"; exit 1; }
	$(PYTHON) doc/plot_tuning.py $(PLOT_RUN)/spec/model/typical/loop_params.txt --out doc/tuning_curves.png \
	    --run "$(PLOT_NAME)"
	$(PYTHON) doc/plot_phase_noise.py $(PLOT_RUN)/spec/model/slow/phase_noise.csv --out doc/phase_noise.png \
	    --title "Phase noise by source, slow corner, estimate from device noise ($(PLOT_NAME))"
	$(PYTHON) doc/plot_lock.py $(PLOT_RUN)/spec/lock/typical doc/lock_transient.png \
	    "Settling run of the lock bench against the model, typical ($(PLOT_NAME))"

# The whole loop on transistors from its own preset, in antisymmetric pairs of steps past the static
# phase error (+-20 ps and +-0.5 ns) at typical, against the model: four runs of about 2 CPU hours each
PAIRS := lock_full_plus20 lock_full_minus20 lock_full_plus500 lock_full_minus500
PAIRS_RUN := build/lock_full/spec
lock-full: setup netlist layout
	@mkdir -p build
	@echo "signoff sim $(PAIRS) at typical, progress in $(PAIRS_RUN)/*/typical/command.log"
	-signoff sim loop_pairs/loop_pairs.toml $(PAIRS) --corner typical -j 4 --out build/lock_full >build/lock_full.log 2>&1
	$(PYTHON) benches/loop_pairs.py $(PAIRS_RUN) | tee build/lock_full_pairs.txt
	$(PYTHON) doc/plot_lock.py $(PAIRS_RUN)/lock_full_minus500/typical doc/lock_full_typical.png \
	    "Whole transistor loop against the model, typical, -0.5 ns past the static phase error (make lock-full)"

# Close the loop on behavioural blocks
behavioural:
	@mkdir -p build/behavioural
	@cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/behavioural/
	@echo "set num_threads=1" >>build/behavioural/.spiceinit
	cd build/behavioural && ngspice -b $(CURDIR)/benches/loop_behavioural.sp >loop_behavioural.log 2>&1
	$(PYTHON) -m qpll.lock build/behavioural/loop_behavioural.txt "v(ref)" "v(vfb)" "v(vvco)"

# Shortest bench of each block at the crossings of the specification's ranges
CROSSINGS := slow_cold,fast_hot,fast_mos_high_mim,slow_mos_low_mim
crossings: setup netlist layout
	@mkdir -p build
	signoff sim crossings/crossings.toml bands divider pfd pump order spur iq startup ring ring_divider sampler magnify selftest --corner $(CROSSINGS) -j 4 \
	    2>&1 | tee build/crossings.log

signoff: netlist layout
	signoff run signoff/qpll.toml

# Check and synthesise the logic, failing on a latch, a loop or an undriven signal
# read_slang leaves an undriven net as a constant, so the check runs on read_verilog first.
# The clock gates are the kit's cells, read from its Liberty as black boxes.
STDCELL_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
synth:
	@mkdir -p build/synth
	@echo "check rtl"
	@yosys -p "read_liberty -lib $(STDCELL_LIB); read_verilog -sv -D SYNTHESIS rtl/*.sv; hierarchy -check -top pll_ctrl; proc; flatten; check -assert -nolatches" \
	    >build/synth/check.log 2>&1 || { grep -i -E "warning|error" build/synth/check.log; exit 1; }
	@echo "synthesise pll_ctrl"
	@yosys -p "read_liberty -lib $(STDCELL_LIB); read_slang -D SYNTHESIS rtl/*.sv --top pll_ctrl; synth -top pll_ctrl; check -assert -nolatches; tee -o build/synth/stat.txt stat" \
	    >build/synth/synth.log 2>&1 || { grep -i -E "warning|error" build/synth/synth.log; exit 1; }
	@grep -q "Build succeeded: 0 errors, 0 warnings" build/synth/synth.log || { grep -i "warning" build/synth/synth.log; exit 1; }
	@if grep -h -i "warning" build/synth/check.log build/synth/synth.log | grep -i -E "latch|driver|undriven|unknown|undefined"; then exit 1; fi
	@grep -E "cells$$" build/synth/stat.txt

# The loop model alone: lock, hold path, hooks, planted assertions and the parameter reader
MODEL_PARAMS ?= tests/cases/loop_typical.txt
MODEL_READER_CASES := missing_file:cannot.open missing_key:missing.key garbled_line:garbled.line short_table:pump.lines

model-check:
	@mkdir -p build/model
	@test -f $(MODEL_PARAMS) || { echo "model-check: no parameter file $(MODEL_PARAMS)"; echo "0 passed, 1 failed"; exit 1; }
	iverilog -g2012 -o build/model/model_tb.vvp model/*.sv tb/model_tb.sv
	@rm -f build/model/missing_file.txt
	@sed '/^r1_ohm/d' $(MODEL_PARAMS) >build/model/missing_key.txt
	@sed 's/^c1_f .*/c1_f 70p/' $(MODEL_PARAMS) >build/model/garbled_line.txt
	@sed '0,/^pump /{/^pump /d}' $(MODEL_PARAMS) >build/model/short_table.txt
	@passed=0; failed=0; \
	for item in $(MODEL_READER_CASES); do \
	    name=$${item%%:*}; message=$${item#*:}; \
	    if vvp -n build/model/model_tb.vvp +params=build/model/$$name.txt >build/model/$$name.log 2>&1; then \
	        echo "case reader_$$name: FAIL (the run went on)"; failed=$$((failed + 1)); \
	    elif grep -q "$$message" build/model/$$name.log; then \
	        echo "case reader_$$name: PASS"; passed=$$((passed + 1)); \
	    else \
	        echo "case reader_$$name: FAIL (no message like $$message)"; failed=$$((failed + 1)); \
	    fi; \
	done; \
	vvp -n build/model/model_tb.vvp +params=$(MODEL_PARAMS) +passed=$$passed +failed=$$failed | tee build/model/model_tb.log
	@tail -n 1 build/model/model_tb.log | grep -q "^[0-9]* passed, 0 failed$$"

# The logic's self-checking bench around the loop model
logic:
	$(PYTHON) tb/logic_bench.py

# The self-test model's readings over ring frequencies within 15% of a model bench run's
# rings at one corner, point by point, with the samplers and ring settings that the run
# measured (signoff run, or signoff sim of the model bench at that corner)
SWEEP_CORNER ?= typical
SWEEP_RUN ?= build/signoff/qpll/spec/model/$(SWEEP_CORNER)
.PHONY: selftest-sweep
selftest-sweep:
	@test -f $(SWEEP_RUN)/selftest_samplers.json -a -f $(SWEEP_RUN)/selftest_rings.txt || \
	    { echo "no model bench run in $(SWEEP_RUN): run the model bench first"; exit 1; }
	@mkdir -p build
	$(PYTHON) model/selftest.py --sweep-only --spread 0.15 --points 301 $$(cat $(SWEEP_RUN)/selftest_rings.txt) \
	    --samplers $(SWEEP_RUN)/selftest_samplers.json | tee build/selftest_sweep_$(SWEEP_CORNER).log

# The logic through the stock OpenROAD flow into build/flow/, with slack, violations and power.
# The flow's own make lvs fails as installed and is left out.
.PHONY: flow
flow:
	$(PYTHON) flow/run_flow.py

clean:
	rm -rf build
