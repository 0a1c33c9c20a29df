# Calibration logic: Icarus testbench and d_cosim library

LOGIC_ROOT ?= $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
VLNGGEN ?= /usr/local/share/ngspice/scripts/vlnggen

LOGIC_RTL := $(LOGIC_ROOT)/rtl/pulse_calibration.sv
LOGIC_COSIM_RTL := $(LOGIC_ROOT)/rtl/pulse_calibration_cosim.sv
LOGIC_TB := $(LOGIC_ROOT)/tests/logic/pulse_calibration_tb.sv
LOGIC_MODEL := $(LOGIC_ROOT)/model/apusc_model.sv
LOGIC_PARAMS ?= $(LOGIC_ROOT)/model/params/tt_27C_1v80.params
LOGIC_STEP_CORNERS ?= ss_m20C_1v62 ff_85C_1v98
LOGIC_BUILD := $(LOGIC_ROOT)/build/logic
COSIM_BUILD := $(LOGIC_ROOT)/build/cosim
COSIM_LIB := $(COSIM_BUILD)/pulse_calibration_cosim.so

.PHONY: logic-test logic-inputs logic-bench logic-ratio-corners cosim cosim-smoke

logic-test: $(LOGIC_BUILD)/pulse_calibration_tb.vvp $(LOGIC_PARAMS) logic-inputs
	vvp -n $< +apusc_params=$(LOGIC_PARAMS)

# Check that a parameter file cut short stops the testbench
logic-inputs: $(LOGIC_BUILD)/pulse_calibration_tb.vvp
	@echo "logic inputs: a parameter file cut short must stop the testbench"
	if vvp -n $< +apusc_params=$(LOGIC_ROOT)/tests/cases/logic_short_table.params \
		> $(LOGIC_BUILD)/logic-inputs.log 2>&1 ; then \
		cat $(LOGIC_BUILD)/logic-inputs.log ; exit 1 ; fi
	grep -q 'parameter file' $(LOGIC_BUILD)/logic-inputs.log

# Print the testbench's figures for signoff
# A failing case must reach signoff as a figure, so the testbench ends without
# a fatal stop here. A run that prints no figures still fails. The typical
# parameters run every case and the other corners the load steps, and the
# failures and unknowns of the runs are added into one figure each.
logic-bench: $(LOGIC_BUILD)/pulse_calibration_tb.vvp $(LOGIC_PARAMS)
	vvp -n $< +apusc_params=$(LOGIC_PARAMS) +no_fatal > $(LOGIC_BUILD)/logic-bench.log 2>&1 ; \
		status=$$? ; sed -e 's/^failures = /typical_failures = /' -e 's/^reset_unknowns = /typical_reset_unknowns = /' \
		-e 's/^listed_misses = /typical_listed_misses = /' \
		$(LOGIC_BUILD)/logic-bench.log ; test $$status -eq 0
	grep -q '^failures = [0-9][0-9]*$$' $(LOGIC_BUILD)/logic-bench.log
	grep -q '^reset_unknowns = [0-9][0-9]*$$' $(LOGIC_BUILD)/logic-bench.log
	grep -q '^listed_misses = [0-9][0-9]*$$' $(LOGIC_BUILD)/logic-bench.log
	grep -q '^ *straddle_settle_cycles = [0-9][0-9]*$$' $(LOGIC_BUILD)/logic-bench.log
	for corner in $(LOGIC_STEP_CORNERS) ; do \
		log=$(LOGIC_BUILD)/logic-bench-$$corner.log ; \
		vvp -n $< +apusc_params=$(LOGIC_ROOT)/model/params/$$corner.params +corner=$$corner +step_only \
			+no_fatal > $$log 2>&1 ; status=$$? ; \
		sed -e "s/^failures = /$${corner}_failures = /" -e "s/^reset_unknowns = /$${corner}_reset_unknowns = /" \
			-e "s/^listed_misses = /$${corner}_listed_misses = /" $$log ; \
		test $$status -eq 0 || exit 1 ; \
		grep -q '^failures = [0-9][0-9]*$$' $$log || exit 1 ; \
		grep -q '^ *step_droop_mv_'$$corner' = ' $$log || exit 1 ; \
	done
	@cat $(LOGIC_BUILD)/logic-bench.log $(foreach corner,$(LOGIC_STEP_CORNERS),$(LOGIC_BUILD)/logic-bench-$(corner).log) \
		| awk '/^failures = / {failures += $$3} /^reset_unknowns = / {unknowns += $$3} /^listed_misses = / {misses += $$3} \
			END {print "failures = " failures; print "reset_unknowns = " unknowns; print "listed_misses = " misses}'

# Run the ratio and automatic range cases with the other corners' parameters, outside CI
logic-ratio-corners: $(LOGIC_BUILD)/pulse_calibration_tb.vvp
	for corner in $(LOGIC_STEP_CORNERS) ; do \
		echo "logic ratio cases: $$corner" ; \
		vvp -n $< +apusc_params=$(LOGIC_ROOT)/model/params/$$corner.params +corner=$$corner +ratio_only \
			+no_fatal > $(LOGIC_BUILD)/logic-ratio-$$corner.log 2>&1 || exit 1 ; \
		grep -v '^scripted' $(LOGIC_BUILD)/logic-ratio-$$corner.log ; \
		grep -q '^failures = [0-9][0-9]*$$' $(LOGIC_BUILD)/logic-ratio-$$corner.log || exit 1 ; \
	done

$(LOGIC_BUILD)/pulse_calibration_tb.vvp: $(LOGIC_RTL) $(LOGIC_MODEL) $(LOGIC_TB)
	mkdir -p $(LOGIC_BUILD)
	iverilog -g2012 -Wall -o $@ $(LOGIC_RTL) $(LOGIC_MODEL) $(LOGIC_TB)

cosim: $(COSIM_LIB)

# Build from a fresh folder because vlnggen refuses to run beside an old inputs.h.
# vlnggen takes its library name from a .v source only, so the .sv build comes
# out as a bare .so and is renamed.
$(COSIM_LIB): $(LOGIC_RTL) $(LOGIC_COSIM_RTL)
	rm -rf $(COSIM_BUILD)
	mkdir -p $(COSIM_BUILD)
	cd $(COSIM_BUILD) && ngspice -b $(VLNGGEN) -- --top-module pulse_calibration_cosim \
		-Wno-fatal $(LOGIC_COSIM_RTL) $(LOGIC_RTL) > vlnggen.log 2>&1 ; \
		status=$$? ; cat vlnggen.log ; test $$status -eq 0
	test -f $(COSIM_BUILD)/.so
	mv $(COSIM_BUILD)/.so $@

# Write the project root into the deck, as a bench runner does for $ROOT.
# The library path is replaced first, so the deck loads COSIM_LIB even when
# it is built outside build/cosim.
cosim-smoke: $(COSIM_LIB)
	sed -e 's|$$ROOT/build/cosim/pulse_calibration_cosim.so|$(COSIM_LIB)|' \
		-e 's|$$ROOT|$(LOGIC_ROOT)|g' \
		$(LOGIC_ROOT)/tests/cosim/cosim_smoke.sp > $(COSIM_BUILD)/cosim_smoke.sp
	grep -q 'simulation="$(COSIM_LIB)"' $(COSIM_BUILD)/cosim_smoke.sp
	cd $(COSIM_BUILD) && ngspice -b cosim_smoke.sp > cosim_smoke.log 2>&1 ; \
		status=$$? ; grep -E '^[a-z_]+ = ' cosim_smoke.log ; test $$status -eq 0
	grep -q '^code_reset = 15$$' $(COSIM_BUILD)/cosim_smoke.log
	grep -q '^final_code = 9$$' $(COSIM_BUILD)/cosim_smoke.log
	grep -q '^ratio_out_before = 0$$' $(COSIM_BUILD)/cosim_smoke.log
	grep -q '^ratio_out_after = 1$$' $(COSIM_BUILD)/cosim_smoke.log
	grep -q '^range_out_after = 0$$' $(COSIM_BUILD)/cosim_smoke.log
	grep -q '^code_after_ratio = 0$$' $(COSIM_BUILD)/cosim_smoke.log
