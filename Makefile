# apusc build and test

ROOT := $(abspath .)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out signoff/%.limits.toml,$(CONFIGS))

include mk/logic.mk
include mk/layout.mk
include mk/corners.mk
include mk/flow.mk
include mk/datasheet.mk
include mk/model.mk

.PHONY: all sim test tcl-test signoff-run pending

all: cosim

SIM_OUT := build/sim
SIM_RUN := $(SIM_OUT)/spec/converter/tt_27C_1v80_iload_100u_vdd_1.8_vref_0.5

# Run the converter bench at the typical corner, then plot it
# signoff sim exits 1 when a row is missed and 0 when a run fails, so the
# figures line decides whether the run completed.
sim: all
	signoff sim signoff/apusc.toml converter --corner tt_27C_1v80 --at vdd=1.8 --at vref=0.5 --at iload=100u \
		--out $(SIM_OUT) -j 1 | tee build/sim.log ; true
	@grep -q 'ripple_mv=' build/sim.log || { echo "make sim: the converter run did not complete"; exit 1; }
	tclsh scripts/plot_converter.tcl $(SIM_RUN) $(SIM_OUT)/converter_tt.png

tcl-test:
	tclsh tests/tcl/all.tcl

# Run every configuration whole, then print what is still open
signoff-run: all layout
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

test: all tcl-test logic-test signoff-run pending
