# shim-rail

CONFIG := signoff/shim_rail.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

export OMP_NUM_THREADS := 1
SHELL := /bin/bash

.PHONY: conv noise cmloop trim unit signoff pending test noise_coupling blocks

# Run one bench at one corner while designing
conv noise cmloop:
	signoff sim $(CONFIG) $@ --corner $(CORNER)

trim:
	signoff sim $(CONFIG) trim --corner tt --samples 20

unit:
	tclsh tests/all.tcl

# Sign off every configuration, then show what is still open
signoff:
	@mkdir -p build
	@status=0; : > build/verdicts; for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config 2>&1 | tee build/signoff.log; \
	    test $${PIPESTATUS[0]} -eq 0 || status=1; \
	    echo "$$config: $$(tail -n 1 build/signoff.log)" >> build/verdicts; \
	done; exit $$status

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

test:
	@status=0; \
	$(MAKE) --no-print-directory unit || status=1; \
	$(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory pending; \
	echo "== verdicts"; cat build/verdicts; \
	tail -n 1 build/signoff.log; \
	exit $$status

# Coupling ten times larger must leave the noise estimate in place
noise_coupling:
	signoff sim $(CONFIG) noise --corner tt --at couple=10n,100n

# Block benches, run with the kit's OSDI models
KIT_OSDI := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi

blocks:
	@mkdir -p build/blocks
	@printf 'set num_threads=1\n' > build/blocks/.spiceinit
	@for model in psp103 psp103_nqs r3_cmc mosvar; do \
	    printf "osdi '%s/%s.osdi'\n" "$(KIT_OSDI)" $$model >> build/blocks/.spiceinit; \
	done
	SPICE_USERINIT_DIR=build/blocks ngspice -b benches/lo_buffer.sp
	SPICE_USERINIT_DIR=build/blocks ngspice -b benches/trim_dac.sp

# Record the transistor two-tone at three corners, about an hour on three cores
TWOTONE_RUNS := build/signoff/twotone.sim.twotone/spec/twotone

.PHONY: twotone
twotone:
	-signoff sim records/twotone.toml twotone --corner tt,slow,fast
	tclsh scripts/twotone.tcl record $(TWOTONE_RUNS) records/twotone.md "make twotone"
