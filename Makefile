CORNER ?= tt_025C_1v80
PYTHON ?= python3

.PHONY: all check test flow flow-build logic-power loop loop-full wake blocks supply tuning loop-behavioural loop-swaps plots crossings signoff signoff-kirlock signoff-vco layout layout-plot clean ramp logic

all: loop

check:
	$(PYTHON) -m pytest -q tests

test: check signoff

MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# every simulation takes one of nproc core tokens (benches/cores.py), so the route of the
# logic and both configurations run side by side: the macro's with two workers more than
# the machine has cores, so that no bench waits for a worker while a core is idle and each
# fault run gets three, and the vco's with one worker inside one token, which also covers
# signoff's own DRC, LVS and extraction of the vco; the flow bench then finds the route
CORES := $(shell nproc)
KIRLOCK_WORKERS := $(shell echo $$(( $(CORES) + 2 )))

signoff: layout
	$(MAKE) -j3 -k -O flow-build signoff-kirlock signoff-vco

signoff-kirlock: layout
	signoff run -j $(KIRLOCK_WORKERS) signoff/kirlock.toml

signoff-vco: layout
	$(CORE) signoff run -j 1 signoff/vco.toml

layout: build/layout/vco.mag

build/layout/vco.mag: layout/vco.tcl
	rm -rf build/layout && mkdir -p build/layout
	cd build/layout && $(MAGIC) $(CURDIR)/layout/vco.tcl > magic.log 2>&1 || (tail -20 magic.log; false)
	grep -q "^vco drawn" build/layout/magic.log || (tail -20 build/layout/magic.log; false)

layout-plot: layout
	klayout -zz -r layout/plot.py -rd gds=build/layout/vco.gds -rd png=doc/layout.png

# the logic through the kit's stock OpenROAD flow into build/flow, once for the benches
# that read it (check.tcl, sta.tcl and power.tcl only read the route); the lock keeps a
# second request waiting, without a core token, until the first has routed it
FLOW_HOME ?= /opt/orfs/flow
FLOW_WORK ?= $(CURDIR)/build/flow
FLOW_LOCK ?= $(CURDIR)/build/flow.lock
FLOW_RESULTS = $(FLOW_WORK)/results/sky130hd/kirlock_ctrl/base
FLOW_REPORTS = $(FLOW_WORK)/reports/sky130hd/kirlock_ctrl/base
FLOW_LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__
CORE = $(PYTHON) benches/cores.py

flow-build:
	@mkdir -p $(dir $(FLOW_LOCK))
	@flock $(FLOW_LOCK) tclsh flow/build.tcl $(FLOW_HOME) $(FLOW_WORK)

# the flow bench: the routed block's violations, then its timing at the library's slow and
# fast corners one at a time; prints the flow bench's figures and nothing else
flow: flow-build
	@RESULTS=$(FLOW_RESULTS) REPORTS=$(FLOW_REPORTS) $(CORE) openroad -exit flow/check.tcl \
		> $(FLOW_WORK)/check.log 2>&1 || (tail -20 $(FLOW_WORK)/check.log >&2; false)
	@grep "^violations = " $(FLOW_WORK)/check.log
	@for corner in ss_100C_1v60 ff_n40C_1v95; do \
		LIBERTY=$(FLOW_LIBERTY)$$corner.lib RESULTS=$(FLOW_RESULTS) $(CORE) sta -no_init -exit flow/sta.tcl \
			> $(FLOW_WORK)/sta_$$corner.log 2>&1 || { tail -20 $(FLOW_WORK)/sta_$$corner.log >&2; exit 1; }; \
		grep -c "_slack_ns = " $(FLOW_WORK)/sta_$$corner.log | grep -qx 2 || { echo "no slack in sta_$$corner.log" >&2; exit 1; }; \
		grep "_slack_ns = " $(FLOW_WORK)/sta_$$corner.log; \
	done

# the logic's power while locked, N = 10 on the 100 MHz REFCLK: five microseconds of the
# logic bench's locked case, read onto the routed netlist and its parasitics at the Liberty
# of CORNER. The loop's corners are not the library's: ss_105C_1v71 takes ss_100C_1v60, the
# hot slow table nearest 1.71 V (the other is 1.40 V), and ff_n40C_1v89 takes ff_n40C_1v95,
# the cold fast table nearest 1.89 V (the next is 1.76 V); dynamic power goes about with the
# supply squared, so these read some 12 % low and 6 % high against the loop's own supplies
POWER_LIBRARY_tt_025C_1v80 = tt_025C_1v80
POWER_LIBRARY_ss_105C_1v71 = ss_100C_1v60
POWER_LIBRARY_ff_n40C_1v89 = ff_n40C_1v95
POWER_WORK = $(FLOW_WORK)/power/$(CORNER)

logic-power: flow-build
	@test -n "$(POWER_LIBRARY_$(CORNER))" || { echo "no Liberty for the corner $(CORNER)" >&2; exit 1; }
	@mkdir -p $(POWER_WORK)
	@$(PYTHON) benches/logic.py vcd --out $(POWER_WORK) --netlist $(FLOW_RESULTS)/6_final.v \
		> $(POWER_WORK)/vcd.log 2>&1 || { tail -20 $(POWER_WORK)/vcd.log >&2; exit 1; }
	@LIBERTY=$(FLOW_LIBERTY)$(POWER_LIBRARY_$(CORNER)).lib RESULTS=$(FLOW_RESULTS) VCD=$(POWER_WORK)/locked.vcd \
		$(CORE) sta -no_init -exit flow/power.tcl > $(POWER_WORK)/power.log 2>&1 || { tail -20 $(POWER_WORK)/power.log >&2; exit 1; }
	@grep "^logic_power_mw = " $(POWER_WORK)/power.log || { tail -20 $(POWER_WORK)/power.log >&2; exit 1; }

loop:
	$(PYTHON) benches/blocks.py loop --corner $(CORNER)

# the all-transistor settling run, on the netlist (extracted vco included) of the last signoff run
FULL = build/loop-full/$(CORNER)
loop-full:
	mkdir -p $(FULL)
	cp build/signoff/kirlock/spec/loop/$(CORNER)/header.spice build/signoff/kirlock/spec/loop/$(CORNER)/cells.spice $(FULL)/
	SIGNOFF_HEADER=$(CURDIR)/$(FULL)/header.spice SIGNOFF_NETLIST=$(CURDIR)/$(FULL)/cells.spice \
		SIGNOFF_DIR=$(CURDIR)/$(FULL) $(PYTHON) benches/blocks.py full --corner $(CORNER) > $(FULL).txt

# the loop on transistors from standby through WAKE to lock at every corner, from VINT at
# 0 V, on the netlists of the last signoff run; about 35 minutes of CPU a corner
WAKE_CORNERS = tt_025C_1v80 ss_105C_1v71 ff_n40C_1v89
wake: $(addprefix wake-,$(WAKE_CORNERS))

wake-%:
	mkdir -p build/wake/$*
	cp build/signoff/kirlock/spec/loop/$*/header.spice build/signoff/kirlock/spec/loop/$*/cells.spice build/wake/$*/
	SIGNOFF_HEADER=$(CURDIR)/build/wake/$*/header.spice SIGNOFF_NETLIST=$(CURDIR)/build/wake/$*/cells.spice \
		SIGNOFF_DIR=$(CURDIR)/build/wake/$* $(PYTHON) benches/blocks.py wake --corner $* > build/wake/$*.txt

blocks:
	$(PYTHON) benches/blocks.py blocks --corner $(CORNER)

supply:
	$(PYTHON) benches/supply.py --corner $(CORNER)

tuning:
	mkdir -p build/tuning
	$(PYTHON) benches/bench.py benches/vco_sweep.sp --corner $(CORNER) --out build/tuning > build/tuning/$(CORNER).txt

logic:
	$(PYTHON) benches/logic.py logic

# the specification's 10 ms ramp, 1,000,000 reference cycles, on the committed plant
# parameter set of each corner; about 12 minutes of CPU a corner, so make -j3 ramp
RAMP_CORNERS = tt_025C_1v80 ss_105C_1v71 ff_n40C_1v89
ramp: $(addprefix ramp-,$(RAMP_CORNERS))

ramp-%:
	mkdir -p build/ramp/$*
	SIGNOFF_DIR=$(CURDIR)/build/ramp/$* $(PYTHON) benches/logic.py model tests/cases/plant_$*.toml --ramp 1000000 > build/ramp/$*.txt

loop-behavioural:
	$(PYTHON) benches/loop_behavioural.py

loop-swaps:
	$(PYTHON) benches/loop_swap.py

plots:
	$(PYTHON) doc/plots.py

crossings:
	$(PYTHON) benches/crossings.py

clean:
	rm -rf build
