# apusc build and test

ROOT := $(abspath .)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out signoff/%.limits.toml signoff/%.blocks.toml,$(CONFIGS))

include mk/logic.mk
include mk/layout.mk
include mk/corners.mk
include mk/flow.mk
include mk/datasheet.mk
include mk/model.mk

.PHONY: all sim test tcl-test signoff-run ci-plot pending

all: cosim

SIM_OUT := build/sim

# Rows that the converter bench's own point (0.5 V, 100 uA) judges
SIM_ROWS := ripple ripple_stretch ripple_reduction cal_settle regulation

# Run the converter bench at the typical corner, then plot it
# signoff sim exits 1 when a row is missed and 0 when a run fails, so the
# figures line decides whether the run completed. signoff sim also holds the
# figures against rows stated at other points (0.7 V and 300 uA, say), so only
# the rows of this point are printed as met or missed.
sim: all layout extracted
	rm -rf $(SIM_OUT)
	mkdir -p $(SIM_OUT)
	signoff sim signoff/apusc.toml converter --corner tt_27C_1v80 --at vdd=1.8 --at vref=0.5 --at iload=100u \
		--at two_code=0 --at ratio=0 --at cycles=240 --at auto_range=0 --out $(SIM_OUT) -j 1 > build/sim.log 2>&1 ; true
	@grep -q 'ripple_mv=' build/sim.log || { cat build/sim.log; echo "make sim: the converter run did not complete"; exit 1; }
	@awk -v rows=" $(SIM_ROWS) " '/^row / { name = $$2; sub(/,$$/, "", name); \
		if (index(rows, " " name " ") == 0) { print "row " name ": stated at another point, not judged by this run"; next } } \
		{ print }' build/sim.log
	@set -- $(SIM_OUT)/spec/converter/tt_27C_1v80*/converter.dat; \
	test $$# -eq 1 -a -f "$$1" || { echo "make sim: expected one converter run in $(SIM_OUT)"; exit 1; }; \
	tclsh scripts/plot_converter.tcl $$(dirname $$1) $(SIM_OUT)/converter_tt.png
	@echo "make sim: plot in $(SIM_OUT)/converter_tt.png"

tcl-test:
	tclsh tests/tcl/all.tcl

# Run every configuration whole, all at once, and print each one's output in turn
# The drawn blocks' configurations and the logic testbench are short and run beside the whole
# converter's, on the cores that its fault check leaves free. The target fails when any run exits
# other than 0 or leaves no status.
SIGNOFF_LOGS := build/signoff_logs
signoff-run: all layout extracted $(LOGIC_BUILD)/pulse_calibration_tb.vvp
	@rm -rf $(SIGNOFF_LOGS) && mkdir -p $(SIGNOFF_LOGS)
	@for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		( signoff run $$config > $(SIGNOFF_LOGS)/$$name.log 2>&1 ; echo $$? > $(SIGNOFF_LOGS)/$$name.status ) & \
	done; \
	( $(MAKE) -s logic-test > $(SIGNOFF_LOGS)/logic-test.log 2>&1 ; echo $$? > $(SIGNOFF_LOGS)/logic-test.status ) & \
	wait
	@failed=0; for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		echo "signoff run $$config"; \
		cat $(SIGNOFF_LOGS)/$$name.log; \
		status=$$(cat $(SIGNOFF_LOGS)/$$name.status 2>/dev/null); \
		test "$$status" = 0 || { echo "signoff run $$config: exit status '$$status'"; failed=1; }; \
	done; \
	echo "make logic-test"; cat $(SIGNOFF_LOGS)/logic-test.log; \
	status=$$(cat $(SIGNOFF_LOGS)/logic-test.status 2>/dev/null); \
	test "$$status" = 0 || { echo "make logic-test: exit status '$$status'"; failed=1; }; \
	test $$failed -eq 0

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# Draw the converter plot from the typical run at 0.5 V and 100 uA that signoff run made
CI_RUNS := build/signoff/apusc/spec/converter
ci-plot:
	@picked=""; for meta in $(CI_RUNS)/tt_27C_1v80*/converter.meta; do \
		test -f "$$meta" || continue; \
		awk -F' = ' '$$1 == "vref" { v = ($$2 > 0.499 && $$2 < 0.501) } \
			$$1 == "iload" { i = ($$2 > 0.99e-4 && $$2 < 1.01e-4) } \
			$$1 == "two_code" { t = ($$2 > 0.5) } \
			END { exit !(v && i && !t) }' "$$meta" && picked="$$picked $$(dirname $$meta)"; \
	done; \
	set -- $$picked; \
	test $$# -eq 1 || { echo "ci-plot: found $$# typical runs at 0.5 V and 100 uA in $(CI_RUNS)"; exit 1; }; \
	mkdir -p build/ci; \
	tclsh scripts/plot_converter.tcl $$1 build/ci/converter_tt.png && echo "ci-plot: drew build/ci/converter_tt.png from $$1"

test: all tcl-test signoff-run ci-plot pending
