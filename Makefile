# batchopexg

PDK_ROOT ?= /opt/pdk
override PDK := ihp-sg13g2
export PDK_ROOT PDK

CELLS := clock_gen chopper_in cap_network ota cmfb chopper_out lowpass
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlist cosim layout layout-rules lvs-netlist sim check test clean crossings release-sweep controller-bench controller-reset controller-flow

all: netlist

# the simulation netlists, the controller library that every channel bench
# loads, and the LVS netlists that signoff/core.toml compares
netlist: $(NETLISTS) cosim lvs-netlist

# xschem needs a ~/.xschem folder or it may exit 1 without a netlist
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/xschem -N $*.spice $< > build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit for $*"; cat build/xschem/$*.log; rm -f $@; exit 1; }
	@! grep -n 'IS MISSING' $@ || { echo "symbols missing in $*"; rm -f $@; exit 1; }

# the channel logic for ngspice's d_cosim, built by Verilator through ngspice's
# vlnggen script, once for a deck with one channel and once for a deck with
# two. vlnggen writes into its working folder and exits 0 even when Verilator
# or g++ failed, so each library gets its own folder, the old one is removed
# first and the new one must be there afterwards.
LOGIC_RTL := rtl/test_controller.sv rtl/reset_sequencer.sv rtl/channel_logic.sv
COSIM := build/cosim/channel_logic_cosim.so build/cosim/pair/channel_logic_pair_cosim.so

cosim: $(COSIM)

build/cosim/channel_logic_cosim.so: rtl/channel_logic_cosim.v $(LOGIC_RTL)
	@rm -rf $@ build/cosim/channel_logic_cosim_obj_dir
	@mkdir -p build/cosim
	cd build/cosim && ngspice -b vlnggen -- --top-module channel_logic_cosim \
	  ../../rtl/channel_logic_cosim.v $(LOGIC_RTL:%=../../%) > vlnggen.log 2>&1
	@test -s $@ || { echo "vlnggen built no $@"; tail -20 build/cosim/vlnggen.log; exit 1; }

build/cosim/pair/channel_logic_pair_cosim.so: rtl/channel_logic_pair_cosim.v rtl/channel_logic_cosim.v $(LOGIC_RTL)
	@rm -rf build/cosim/pair
	@mkdir -p build/cosim/pair
	cd build/cosim/pair && ngspice -b vlnggen -- --top-module channel_logic_pair_cosim \
	  ../../../rtl/channel_logic_pair_cosim.v ../../../rtl/channel_logic_cosim.v $(LOGIC_RTL:%=../../../%) > vlnggen.log 2>&1
	@test -s $@ || { echo "vlnggen built no $@"; tail -20 build/cosim/pair/vlnggen.log; exit 1; }

# layout: one Magic script a drawn cell, GDS into build/layout
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN := $(patsubst layout/%.tcl,%,$(wildcard layout/*.tcl))

layout: $(DRAWN:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	@rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$*.tcl < /dev/null > $*.log 2>&1
	@test -s $@ || { echo "magic wrote no GDS for $*"; tail -20 build/layout/$*.log; exit 1; }

# LU.b and wide-metal spacing on every drawn cell
layout-rules:
	@test -n "$(wildcard build/layout/*.gds)" || { echo "no GDS in build/layout"; exit 1; }
	python3 -m batchopexg.layout_rules $(wildcard build/layout/*.gds)

clean:
	rm -rf build spec

# the channel at tt: gain and supply current with 1 mV in, offset with the inputs shorted
sim: netlist
	signoff sim signoff/batchopexg.toml tran_dc --corner tt
	signoff sim signoff/batchopexg.toml tran_offset --corner tt --samples 0

# runs outside CI, recorded in doc/crossings.rst; about 50 minutes on 8 cores
crossings: netlist layout
	{ signoff sim crossings/crossings.toml tran_dc stb_ota stb_cmfb stb_cmfb_reset startup --corner ff_hot_low,ss_cold_bcs,ff_cold_wcs \
	  --samples 0 -j 4 --out build/crossings/corners > build/crossings.corners.log 2>&1; \
	  signoff sim crossings/crossings.toml stb_cmfb stb_cmfb_reset \
	  --corner ff_hot,ff_cold_low,tt_cold_high,tt_hot_high,tt_cold_low,tt_hot_low,ss_cold_high,ss_hot_high \
	  --samples 0 -j 4 --out build/crossings/loops > build/crossings.loops.log 2>&1; } & \
	signoff sim crossings/crossings.toml stb_ota overload common_mode fullscale_long \
	  -j 4 --out build/crossings/cases > build/crossings.cases.log 2>&1 & \
	wait; tail -n 40 build/crossings.corners.log build/crossings.cases.log build/crossings.loops.log

# the first 150 us of a channel deck at every crossing and of 60 mismatch decks
# at tt on seeds that CI does not use: every run must pass the release of
# reset, recorded in doc/crossings.rst; about 15 minutes on 8 cores
release-sweep: netlist layout
	@mkdir -p build
	signoff sim crossings/crossings.toml release --seed 1 -j 6 --out build/release_sweep > build/release_sweep.log 2>&1; \
	  tail -n 20 build/release_sweep.log

# channel logic: testbench on the RTL, stock flow, reset test on the routed netlist
CONTROLLER_NETLIST := results/ihp-sg13g2/channel_logic/base/6_final.v

controller-bench:
	@mkdir -p build/controller
	@iverilog -g2012 -o build/controller/bench.vvp $(LOGIC_RTL) tests/controller/controller_tb.sv
	@vvp -n build/controller/bench.vvp | tee build/controller/bench.log
	@grep -q '^checks = ' build/controller/bench.log

controller-flow:
	@flow/controller_flow.sh build/controller_flow

# the reset test routes its own copy, so that it shares nothing with controller-flow
controller-reset:
	@mkdir -p build/controller_reset
	@flow/controller_flow.sh build/controller_reset/flow > build/controller_reset/flow_figures.txt
	@tests/controller/run_reset.sh build/controller_reset/flow/$(CONTROLLER_NETLIST)

# checks

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

test:
	python3 -m pytest -q tests

# each step prints its wall time; the first failing step stops the check
check:
	@step() { start=$$(date +%s); "$$@"; code=$$?; \
	  echo "== $$* took $$(( $$(date +%s) - start )) s"; return $$code; }; \
	step $(MAKE) --no-print-directory netlist && \
	step $(MAKE) --no-print-directory test && \
	step $(MAKE) --no-print-directory layout && \
	step $(MAKE) --no-print-directory layout-rules && \
	for config in $(CONFIGS); do step signoff run $$config || exit $$?; done

# netlists for LVS, without the estimated wire loads
lvs-netlist: $(CELLS:%=build/xschem/lvs/%.spice)

build/xschem/lvs/%.spice: xschem/%.sch
	@mkdir -p build/xschem/lvs $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set top_is_subckt 1; set lvs_ignore 1; set lvs_netlist 1; set undo_type memory' \
	  -o build/xschem/lvs -N $*.spice $< > build/xschem/lvs/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no LVS netlist for $*"; rm -f $@; exit 1; }
