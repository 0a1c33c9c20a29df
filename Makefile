# apusc build and test

ROOT := $(abspath .)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out signoff/%.limits.toml,$(CONFIGS))

include mk/logic.mk

.PHONY: all sim test tcl-test signoff-run pending

all: cosim

# Run the converter bench at the typical corner
sim: all
	signoff sim signoff/apusc.toml converter --corner tt_27C_1v80

tcl-test:
	tclsh tests/tcl/all.tcl

# Run every configuration whole, then print what is still open
signoff-run: all
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

test: all tcl-test logic-test signoff-run pending
