# ============================================================================
# Makefile  Lavis netlists, benches and sign-off
# ============================================================================

SHELL     := /bin/bash
PYTHON    ?= python3
CORNER    ?= tt
CONFIG    := signoff/lavis.toml
CONFIGS   := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BLOCK_CONFIGS := $(filter-out $(CONFIG),$(CONFIGS))
PDK_ROOT  ?= /opt/pdk
STDCELLS  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
BENCHES   := hbm hbm_idle hbm_neg hbm_neg_idle ron settle kickback trigger clamp wake wake_held pulses supply system leakage model
DRAWN     := lavis_detector lavis_gating lavis_switch
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

export PDK_ROOT

CROSSINGS        := slow_high,fast_low,slow_rc_fast,fast_rc_slow
CROSSING_BENCHES := ron settle kickback trigger clamp supply wake
FINE_CORNER      ?= slow_fine
FINE_BENCHES     := hbm hbm_idle
RAMP_CORNERS     ?= tt,slow,fast
RAMPS            ?= 1n,3n,10n,30n,100n

.PHONY: all test check signoff plots logic flow netlist layout rules crossings convergence ramps clean $(BENCHES)

# ----------------------------------------------------------------------------
# Whole-circuit bench at one corner
# ----------------------------------------------------------------------------

all: system

# Every bench simulates the extracted core, so the drawn blocks and their
# LVS netlists come first.
$(BENCHES): netlist layout
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# ----------------------------------------------------------------------------
# Sequencer netlist
# ----------------------------------------------------------------------------

netlist: build/lavis_sequencer.sp build/lavis_oxide.sp

build/lavis_sequencer.json: rtl/lavis_sequencer.sv flow/synth.tcl
	mkdir -p build
	TMPDIR=/tmp yosys -q -l build/lavis_sequencer.synth.log -c flow/synth.tcl

build/lavis_sequencer.sp: build/lavis_sequencer.json scripts/yosys_to_spice.py
	$(PYTHON) scripts/yosys_to_spice.py build/lavis_sequencer.json \
	    --cells $(STDCELLS)/spice/sg13g2_stdcell.spice \
	    --top lavis_sequencer --ports "clk rst_n pd trig sw_ok en ready" -o $@

# Gate-oxide probes of the HBM benches, one per block of the macro
build/lavis_oxide.sp build/lavis_oxide.json: build/lavis_sequencer.sp cells/lavis.sp $(wildcard cells/lavis_*.sp) scripts/oxide_probes.py
	$(PYTHON) scripts/oxide_probes.py cells/lavis.sp $(wildcard cells/lavis_*.sp) \
	    build/lavis_sequencer.sp $(STDCELLS)/spice/sg13g2_stdcell.spice \
	    --top lavis --instance x1 --nets "pad ain vdd 0 pd clk rst_n ready" \
	    --blocks lavis_detector,lavis_gating,lavis_switch,lavis_sequencer \
	    --except xmn,xmp -o build/lavis_oxide.sp --json build/lavis_oxide.json

# ----------------------------------------------------------------------------
# Sequencer testbench, reset test and routed block
# ----------------------------------------------------------------------------

logic: netlist
	mkdir -p build/logic
	SIGNOFF_DIR=build/logic bash scripts/logic_bench.sh

flow:
	bash flow/route.sh

# ----------------------------------------------------------------------------
# Drawn blocks
# ----------------------------------------------------------------------------

layout: $(DRAWN:%=build/gds/%.gds) $(DRAWN:%=build/lvs/%.sp)

# The kit's PCell library writes a preprocessed module into the temporary
# folder under a fixed name and deletes it after loading, so two layout runs
# at once (the planted faults' builds) race on that file. Each run gets a
# temporary folder of its own.
build/gds/%.gds: layout/lavis_core.py
	scratch=$$(mktemp -d) && \
	KLAYOUT_PATH=$(KLAYOUT_PATH) TMPDIR=$$scratch klayout -zz -rd out=build/gds -rd cells=$* -r layout/lavis_core.py; \
	status=$$?; rm -rf $$scratch; exit $$status

# LVS cannot match a plain capacitor, so the drawn blocks are compared with
# their cells less the well capacitors that the level above carries.
build/lvs/%.sp: cells/%.sp
	mkdir -p build/lvs
	grep -vi '^c' $< > $@

rules: layout
	@set -e; for cell in $(DRAWN); do \
	    $(PYTHON) scripts/rule_check.py build/gds/$$cell.gds; \
	done

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

check:
	$(PYTHON) -m pytest -q tests

# Datasheet curves from the folders of the last sign-off run. CI draws
# them into build/ to show that the script still runs.
PLOTS ?= doc/plots

plots:
	mkdir -p $(PLOTS)
	$(PYTHON) scripts/plots.py build/signoff/lavis/spec $(PLOTS)

# The drawn blocks' own configurations are short, so they run beside the
# macro's, two jobs each, and print once it is done.
signoff: netlist layout
	@mkdir -p build/logs; status=0; \
	for config in $(BLOCK_CONFIGS); do \
	    log=build/logs/$$(basename $$config .toml); \
	    ( signoff run $$config -j 2 > $$log.log 2>&1; echo $$? > $$log.rc ) & \
	done; \
	echo "signoff run $(CONFIG)"; \
	signoff run $(CONFIG) || status=1; \
	wait; \
	for config in $(BLOCK_CONFIGS); do \
	    log=build/logs/$$(basename $$config .toml); \
	    echo "signoff run $$config"; \
	    cat $$log.log; \
	    test "$$(cat $$log.rc)" = 0 || status=1; \
	done; \
	echo "Pending (signoff/pending):"; \
	cat signoff/pending; \
	exit $$status

# The project's tests take one core for about a minute, so they run beside
# the sign-off and print once it is done.
test:
	rm -rf build
	$(MAKE) netlist
	$(MAKE) layout
	@mkdir -p build/logs; \
	( $(MAKE) check > build/logs/check.log 2>&1; echo $$? > build/logs/check.rc ) & \
	status=0; $(MAKE) signoff || status=1; \
	$(MAKE) plots PLOTS=build/plots || status=1; \
	wait; \
	echo "make check"; \
	cat build/logs/check.log; \
	test "$$(cat build/logs/check.rc)" = 0 || status=1; \
	exit $$status

# Shortest bench of each block at the crossings of the ranges, outside CI.
# Each bench's table lands in build/crossings/BENCH/spec/table.md.
crossings: netlist layout
	@for bench in $(CROSSING_BENCHES); do \
	    echo "crossings: $$bench"; \
	    signoff sim crossings/lavis.toml $$bench --corner $(CROSSINGS) --samples 0 \
	        --out build/crossings/$$bench > build/crossings.$$bench.log 2>&1; \
	    grep -E "^row |^$$bench " build/crossings.$$bench.log \
	        || echo "crossings: $$bench did not finish, see build/crossings.$$bench.log"; \
	done

# Positive HBM benches at slow with a finer time step, outside CI, side by
# side on one core each. FINE_CORNER=tt_fine gives the typical corner.
# Each bench's table lands in build/convergence/BENCH/spec/table.md. As in
# the crossings, a run counts as finished when it printed its figures,
# since signoff also exits non-zero on a missed row.
convergence: netlist layout
	@for bench in $(FINE_BENCHES); do \
	    echo "convergence: $$bench at $(FINE_CORNER)"; \
	    signoff sim convergence/lavis.toml $$bench --corner $(FINE_CORNER) -j 1 \
	        --out build/convergence/$$bench > build/convergence.$$bench.log 2>&1 & \
	done; \
	wait; \
	status=0; \
	for bench in $(FINE_BENCHES); do \
	    grep -E "^row |^$$bench " build/convergence.$$bench.log; \
	    grep -q "^$$bench $(FINE_CORNER):" build/convergence.$$bench.log \
	        || { echo "convergence: $$bench did not finish, see build/convergence.$$bench.log"; status=1; }; \
	done; \
	exit $$status

# Whole-macro power-up over a sweep of VDD ramps, outside CI. The clamp's
# peak current for each ramp and corner lands in build/ramps/spec/values.csv.
ramps: netlist layout
	@signoff sim ramps/lavis.toml power_up --corner $(RAMP_CORNERS) --at tramp=$(RAMPS) -j 2 \
	    --out build/ramps > build/ramps.log 2>&1; \
	grep -E "^power_up " build/ramps.log \
	    || { echo "ramps: power_up did not finish, see build/ramps.log"; exit 1; }

clean:
	rm -rf build spec
