# Datasheet runs and plots, outside CI

DATASHEET_CONFIG ?= signoff/apusc.toml
DATASHEET_OUT ?= build/datasheet
DATASHEET_JOBS ?= 2
DATASHEET_CORNERS := tt_27C_1v80 ss_m20C_1v62 ff_85C_1v98
DATASHEET_COMMA := ,
DATASHEET_SPACE := $(subst x,,x) $(subst x,,x)
DATASHEET_CORNER_LIST := $(subst $(DATASHEET_SPACE),$(DATASHEET_COMMA),$(DATASHEET_CORNERS))

.PHONY: noise vref-input plot-pulse plot-load-step datasheet

# Run the noise estimate at the three corners and print its figures
# The bench has no row, so only a corner without its total is an error.
noise: layout extracted
	mkdir -p $(DATASHEET_OUT)
	signoff sim $(DATASHEET_CONFIG) noise --corner $(DATASHEET_CORNER_LIST) --out $(DATASHEET_OUT)/noise \
		-j $(DATASHEET_JOBS) > $(DATASHEET_OUT)/noise.log 2>&1 ; true
	@cat $(DATASHEET_OUT)/noise.log
	@test $$(grep -c 'total_noise_uv=' $(DATASHEET_OUT)/noise.log) -eq 3 || \
		{ echo "make noise: a corner gave no noise estimate"; exit 1; }

# Run the VREF input bench at the three corners, one at a time, and print its figures
# The bench has no row, so only a corner without its settling figures is an error.
vref-input: layout extracted
	mkdir -p $(DATASHEET_OUT)
	rm -rf $(DATASHEET_OUT)/vref_input
	signoff sim $(DATASHEET_CONFIG) vref_input --corner $(DATASHEET_CORNER_LIST) --out $(DATASHEET_OUT)/vref_input \
		-j 1 > $(DATASHEET_OUT)/vref_input.log 2>&1 ; true
	@cat $(DATASHEET_OUT)/vref_input.log
	@test $$(grep -c 'settle_down_us=' $(DATASHEET_OUT)/vref_input.log) -eq 3 || \
		{ echo "make vref-input: a corner gave no settling figures"; exit 1; }

# Run the pulse bench on the extracted delay generator and bias, then plot every corner
# signoff sim exits 1 when a row is missed, so the width tables decide whether the runs completed.
plot-pulse: layout extracted
	mkdir -p $(DATASHEET_OUT)
	rm -rf $(DATASHEET_OUT)/pulse
	signoff sim $(DATASHEET_CONFIG) pulse --corner $(DATASHEET_CORNER_LIST) --out $(DATASHEET_OUT)/pulse \
		-j $(DATASHEET_JOBS) > $(DATASHEET_OUT)/pulse.log 2>&1 ; true
	@cat $(DATASHEET_OUT)/pulse.log
	tclsh scripts/plot_pulse.tcl doc/plots/pulse_width.png \
		$(DATASHEET_CORNERS:%=$(DATASHEET_OUT)/pulse/spec/pulse/%)

# Run the load step at 0.5 V without mismatch, then plot it and print droop and recovery
plot-load-step: all layout extracted
	mkdir -p $(DATASHEET_OUT)
	rm -rf $(DATASHEET_OUT)/load_step
	signoff sim $(DATASHEET_CONFIG) load --corner tt_27C_1v80 --at vref=0.5 --samples 0 \
		--out $(DATASHEET_OUT)/load_step -j 1 > $(DATASHEET_OUT)/load_step.log 2>&1 ; true
	@cat $(DATASHEET_OUT)/load_step.log
	tclsh scripts/plot_load_step.tcl $(DATASHEET_OUT)/load_step/spec/load/tt_27C_1v80_vref_0.5 doc/plots/load_step.png

datasheet: noise vref-input plot-pulse plot-load-step
