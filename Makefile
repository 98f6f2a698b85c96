# Bietap build, benches and sign-off

SIGNOFF ?= signoff
CORNER ?= tt
BLOCK_BENCHES := $(basename $(notdir $(wildcard benches/blocks/*.spice)))
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all model tables test lock blocks $(BLOCK_BENCHES) check plots clean

all: model tables

model:
	$(MAKE) -C model all

tables:
	$(MAKE) -C tables tables

test:
	$(MAKE) -C model test

# Main command: the closed loop on transistors at one corner
lock: model
	$(SIGNOFF) sim signoff/bietap.toml lock --corner $(CORNER)

# Every block testbench at one corner
blocks: $(BLOCK_BENCHES)

$(BLOCK_BENCHES):
	benches/blocks/run $@ $(CORNER)

check: all
	$(MAKE) test
	$(MAKE) -k -j4 blocks
	@status=0; \
	for config in $(CONFIGS); do \
	  $(SIGNOFF) run $$config || status=1; \
	done; \
	echo; echo "Open items (signoff/pending):"; cat signoff/pending; \
	exit $$status

# Lock transient from the last make lock; RUN names that run in the title
LOCK_DATA ?= build/signoff/bietap.sim.lock/spec/lock/tt/lock.data
plots:
	python3 doc/plots/lock_transient.py $(LOCK_DATA) doc/lock_transient_tt.png "$(RUN)" 2.5 1.8

clean:
	$(MAKE) -C model clean
	$(MAKE) -C tables clean
	rm -rf build
