# Bietap build, benches and sign-off

SIGNOFF ?= signoff
CORNER ?= tt
BLOCK_BENCHES := $(basename $(notdir $(wildcard benches/blocks/*.spice)))
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all model tables kit-cells test spacing-test retime-test arbiter-test record-test logic-parameters-test logic-parameters lock startup startup-hold rate blocks $(BLOCK_BENCHES) crossings rtl reset check plots clean

all: model tables kit-cells

# Kit cells extracted from their layouts, for the power bench
KIT_CELLS := build/kit/sky130_fd_sc_hd.spice
kit-cells: $(KIT_CELLS)

$(KIT_CELLS): benches/kit/extract $(wildcard circuits/*.spice)
	benches/kit/extract

model:
	$(MAKE) -C model all

tables:
	$(MAKE) -C tables tables

test: spacing-test retime-test arbiter-test record-test logic-parameters-test
	$(MAKE) -C model test

# Spacing measurement on known waveforms
spacing-test:
	python3 tests/cases/spacing/test_spacing.py

# Retime fit on delay curves with known time constants
retime-test:
	python3 tests/cases/retime/test_retime.py

# The arbiter bench's fit on made-up logs
arbiter-test:
	python3 tests/cases/arbiter/test_arbiter.py

# CPU table of the CI record on a made-up clone
record-test:
	python3 tests/cases/record_ci/test_record_ci.py

# The logic bench's refusal of stale parameter files
logic-parameters-test:
	python3 tests/cases/logic/test_parameters.py

# The logic bench's parameter files, measured again by the model bench at its
# three corners. A corner whose bench fails after writing its file is still
# copied, and the target fails at the end so that the failure is seen.
LOGIC_CORNERS := tt ss_hot ff_cold
MODEL_RUNS := build/signoff/bietap.sim.model/spec/model
logic-parameters: model
	@status=0; \
	for corner in $(LOGIC_CORNERS); do \
	  file=$(MODEL_RUNS)/$$corner/model_parameters.txt; \
	  rm -f $$file; \
	  $(SIGNOFF) sim signoff/bietap.toml model --corner $$corner || status=1; \
	  if [ ! -f $$file ]; then echo "logic-parameters: the model bench wrote no $$file" >&2; exit 1; fi; \
	  cp $$file tests/cases/logic/$$corner.txt; \
	done; \
	benches/logic/run --check $(LOGIC_CORNERS:%=tests/cases/logic/%.txt) || exit 1; \
	if [ $$status != 0 ]; then echo "logic-parameters: a model bench failed after writing its file" >&2; fi; \
	exit $$status

# Main command: the closed loop on transistors at one corner
lock: model
	$(SIGNOFF) sim signoff/bietap.toml lock --corner $(CORNER)

# Cold start from a supply ramp with the logic in co-simulation, at the
# slow corners and both ends of the range, outside CI (runs/startup.txt)
STARTUP_OUT := build/signoff/startup
STARTUP_JOBS ?= 1
startup:
	@mkdir -p build/signoff; status=0; \
	$(SIGNOFF) run benches/startup/startup.toml -j $(STARTUP_JOBS) --out $(STARTUP_OUT) > $(STARTUP_OUT).log 2>&1 || status=$$?; \
	cat $(STARTUP_OUT).log; \
	python3 runs/record_startup.py $(STARTUP_OUT) $(STARTUP_OUT).log runs/startup.txt || exit 1; \
	exit $$status

# The shortest reset hold: the startup bench at ss, 1.71 V, 125 C and -40 C and
# 500 MHz, where the line bias is slowest, with rst_n released 0.1, 0.5 and
# 1 us after the supply ramp, outside CI (runs/startup_hold.txt). A point that
# does not lock is a finding of the search, so signoff's verdict is recorded,
# not taken as the target's status; a point that did not run fails the record.
STARTUP_HOLD_OUT := build/signoff/startup_hold
STARTUP_HOLDS := 100 500 1000
STARTUP_HOLD_TEMPS := 125 -40
startup-hold:
	@mkdir -p $(STARTUP_HOLD_OUT); \
	for hold in $(STARTUP_HOLDS); do for temp in $(STARTUP_HOLD_TEMPS); do \
	  echo "h$${hold}_t$${temp}_f500 $$hold $$temp"; \
	done; done | xargs -P $(STARTUP_JOBS) -L 1 sh -c \
	  '$(SIGNOFF) sim benches/startup/startup.toml startup --corner ss_hot --at temp=$$2 --at fref_mhz=500 \
	   -D hold_ns=$$1 -j 1 --out $(STARTUP_HOLD_OUT)/$$0 > $(STARTUP_HOLD_OUT)/$$0.log 2>&1; true'; \
	python3 runs/record_startup.py --holds runs/startup_hold.txt \
	  $(foreach hold,$(STARTUP_HOLDS),$(foreach temp,$(STARTUP_HOLD_TEMPS),$(STARTUP_HOLD_OUT)/h$(hold)_t$(temp)_f500))

# ngspice's rate on bietap_core at one corner (folder build/rate/CORNER)
rate:
	CORNER=$(CORNER) RUN_DIR=build/rate/$(CORNER) benches/rate/run

# Every block testbench at one corner
blocks: $(BLOCK_BENCHES)

$(BLOCK_BENCHES):
	benches/blocks/run $@ $(CORNER)

# Every block testbench at the four crossings, outside CI; figures go to
# runs/crossings/CROSSING.txt, and a failed bench is written there as one
CROSSINGS := ss_cold ff_hot_low tt_passive_high tt_passive_low
crossings:
	mkdir -p runs/crossings
	@for crossing in $(CROSSINGS); do \
	  out=runs/crossings/$$crossing.txt; \
	  echo "# make crossings: every benches/blocks deck at $$crossing (schematic)" > $$out; \
	  for bench in $(BLOCK_BENCHES); do \
	    echo "## $$bench" >> $$out; \
	    benches/blocks/run $$bench $$crossing >> $$out 2>&1 || echo "FAILED: $$bench at $$crossing" >> $$out; \
	  done; \
	done

# Block testbenches stay outside make check (make blocks); their figures are in doc/blocks/
check: all
	$(MAKE) test
	$(MAKE) rtl
	@status=0; \
	for config in $(CONFIGS); do \
	  $(SIGNOFF) run $$config || status=1; \
	done; \
	echo; echo "Open items (signoff/pending):"; cat signoff/pending; \
	exit $$status

# Control logic: lint, synthesis without latches, and the sanity testbench
RTL_BUILD ?= build/rtl
LIBERTY ?= $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

rtl:
	mkdir -p $(RTL_BUILD)
	verilator --lint-only -Wall --top-module bietap_control rtl/bietap_control.sv
	TMPDIR=/tmp LIBERTY=$(LIBERTY) RTL_BUILD=$(RTL_BUILD) yosys -q -l $(RTL_BUILD)/synth.log -c rtl/synth.tcl
	iverilog -g2012 -Wall -o $(RTL_BUILD)/sanity.vvp benches/reset/sanity_tb.sv rtl/bietap_control.sv
	vvp -n $(RTL_BUILD)/sanity.vvp

# Icarus reset test of the logic, outside signoff (build/reset)
reset:
	benches/reset/run

# Lock transient from the last make lock; RUN names that run in the title
LOCK_DATA ?= build/signoff/bietap.sim.lock/spec/lock/tt/lock.data
plots:
	python3 doc/plots/lock_transient.py $(LOCK_DATA) doc/lock_transient_tt.png "$(RUN)" 2.5 1.8

clean:
	$(MAKE) -C model clean
	$(MAKE) -C tables clean
	rm -rf build
