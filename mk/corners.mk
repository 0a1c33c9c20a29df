# Corner crossings, comparator mismatch and load samples, outside CI

CORNERS_CONFIG := mk/corners.toml
CORNERS_OUT ?= build/corners
CORNERS_JOBS ?= 3
CROSSINGS := ss_m20C_1v98,ff_85C_1v62,ss_m20C_1v62_rclow,ff_85C_1v98_rchigh
CROSSING_BENCHES := comparator comparator_high fire_nofire charge pulse startup
OFFSET_SAMPLES := 20

.PHONY: comparator-offset crossings

# Run the offset bench over fixed seeds, then print mean, sigma and worst
# The comparator is simulated from its extraction, with mismatch on its extracted devices.
# signoff sim exits 1 when a row is missed, so the summary decides whether every sample ran.
comparator-offset: layout extracted
	mkdir -p $(CORNERS_OUT)
	rm -rf $(CORNERS_OUT)/offset
	signoff sim signoff/apusc.toml comparator_offset --corner tt_27C_1v80 --samples $(OFFSET_SAMPLES) \
		--out $(CORNERS_OUT)/offset -j $(CORNERS_JOBS) | tee $(CORNERS_OUT)/offset.log ; true
	tclsh scripts/comparator_offset_figures.tcl --summary $(CORNERS_OUT)/offset/spec/comparator_offset $(OFFSET_SAMPLES) \
		> $(CORNERS_OUT)/offset_summary.log 2>&1 ; status=$$? ; cat $(CORNERS_OUT)/offset_summary.log ; test $$status -eq 0

# Run each block's shortest bench once at every crossing, with the drawn blocks extracted
# A missed row is printed and recorded, and only a run that gave no figure is an error.
crossings: layout extracted
	mkdir -p $(CORNERS_OUT)
	rm -rf $(CORNERS_OUT)/crossings
	signoff sim $(CORNERS_CONFIG) $(CROSSING_BENCHES) --corner $(CROSSINGS) \
		--out $(CORNERS_OUT)/crossings -j $(CORNERS_JOBS) | tee $(CORNERS_OUT)/crossings.log ; true
	@grep -q '^row ' $(CORNERS_OUT)/crossings.log || { echo "make crossings: no row was judged"; exit 1; }
	@! grep -E 'not measured|ERROR|no line' $(CORNERS_OUT)/crossings.log || { echo "make crossings: a run gave no figure"; exit 1; }
	@echo "Rows at the crossings:"
	@cat $(CORNERS_OUT)/crossings/spec/table.md

# Run the own rows of the operating range at every corner, outside CI
# CI judges each at its binding corner. Each pair is a corner and its supply, which is given so that
# signoff sim runs only that supply. A missed row is printed, and only a run that gave no figure is an error.
RANGE_OUT ?= build/range
RANGE_POINTS := tt_27C_1v80:1.8 ss_m20C_1v62:1.62 ff_85C_1v98:1.98

.PHONY: operating-range

operating-range: all layout extracted
	rm -rf $(RANGE_OUT)
	mkdir -p $(RANGE_OUT)
	for point in $(RANGE_POINTS); do \
		corner=$${point%%:*}; supply=$${point##*:}; \
		for mode in 0 1; do \
			signoff sim signoff/apusc.toml converter --corner $$corner --at vdd=$$supply --at vref=0.5 \
				--at iload=300u --at two_code=$$mode --at ratio=0 --at cycles=240 --at auto_range=0 --out $(RANGE_OUT)/converter_$${mode}_$$corner -j 1 \
				> $(RANGE_OUT)/converter_$${mode}_$$corner.log 2>&1 & \
		done; \
		signoff sim signoff/apusc.toml converter --corner $$corner --at vdd=$$supply --at vref=0.65 \
			--at iload=20u --at two_code=0 --at ratio=0 --at cycles=240 --at auto_range=0 --out $(RANGE_OUT)/converter_light_$$corner -j 1 \
			> $(RANGE_OUT)/converter_light_$$corner.log 2>&1 & \
		signoff sim signoff/apusc.toml load --corner $$corner --at vref=0.5 --samples 0 \
			--out $(RANGE_OUT)/load_$$corner -j 1 > $(RANGE_OUT)/load_$$corner.log 2>&1 & \
	done; wait
	@for log in $(RANGE_OUT)/*.log; do \
		grep -E '^(converter|load) ' $$log || { echo "make operating-range: no figures in $$log"; exit 1; }; \
	done

# Run the load bench at the typical corner over eight seeds that CI does not draw
# Seed 2 draws seeds 20001 to 20008, where CI's rows draw seeds 1 to 4. Both points of CI's mismatch
# rows are run, the load step at 0.5 V and the coarse range at 0.65 V.
LOAD_SAMPLES_OUT ?= build/load_samples

.PHONY: load-samples

load-samples: all layout extracted
	rm -rf $(LOAD_SAMPLES_OUT)
	mkdir -p $(LOAD_SAMPLES_OUT)
	for level in 0.5 0.65; do \
		signoff sim signoff/apusc.toml load --corner tt_27C_1v80 --at vdd=1.8 --at vref=$$level --samples 8 --seed 2 \
			--out $(LOAD_SAMPLES_OUT)/load_$$level -j $(CORNERS_JOBS) > $(LOAD_SAMPLES_OUT)/load_$$level.log 2>&1 ; \
	done ; true
	@for level in 0.5 0.65; do \
		grep -E '^load .*mismatch' $(LOAD_SAMPLES_OUT)/load_$$level.log || { echo "make load-samples: no mismatch figures at $$level V"; exit 1; }; \
	done
	@cat $(LOAD_SAMPLES_OUT)/load_0.5/spec/table.md $(LOAD_SAMPLES_OUT)/load_0.65/spec/table.md

# Run the own rows of the 2:3 ratio at every corner, outside CI
# CI judges each at its binding corner. All fourteen runs start at once. A missed row is printed, and only a run
# that gave no figure is an error.
RATIO_OUT_DIR ?= build/ratio

.PHONY: two-three

two-three: all layout extracted
	rm -rf $(RATIO_OUT_DIR)
	mkdir -p $(RATIO_OUT_DIR)
	for point in $(RANGE_POINTS); do \
		corner=$${point%%:*}; supply=$${point##*:}; \
		signoff sim signoff/apusc.toml converter --corner $$corner --at vdd=$$supply --at vref=0.9 \
			--at iload=300u --at ratio=1 --at two_code=0 --at cycles=120 --at auto_range=0 --out $(RATIO_OUT_DIR)/converter_$$corner -j 1 \
			> $(RATIO_OUT_DIR)/converter_$$corner.log 2>&1 & \
		signoff sim signoff/apusc.toml ratio_change --corner $$corner --at vdd=$$supply \
			--out $(RATIO_OUT_DIR)/ratio_change_$$corner -j 1 > $(RATIO_OUT_DIR)/ratio_change_$$corner.log 2>&1 & \
		signoff sim signoff/apusc.toml converter --corner $$corner --at vdd=$$supply --at vref=0.62 \
			--at iload=100u --at auto_range=1 --at two_code=0 --at ratio=0 --at cycles=160 \
			--out $(RATIO_OUT_DIR)/auto_low_$$corner -j 1 > $(RATIO_OUT_DIR)/auto_low_$$corner.log 2>&1 & \
		signoff sim signoff/apusc.toml converter --corner $$corner --at vdd=$$supply --at vref=0.8 \
			--at iload=100u --at auto_range=1 --at two_code=0 --at ratio=0 --at cycles=300 \
			--out $(RATIO_OUT_DIR)/auto_high_$$corner -j 1 > $(RATIO_OUT_DIR)/auto_high_$$corner.log 2>&1 & \
	done; \
	signoff sim signoff/apusc.toml comparator_high --corner tt_27C_1v80,ss_m20C_1v62,ff_85C_1v98 --at vref=0.8 \
		--out $(RATIO_OUT_DIR)/comparator_high -j 3 > $(RATIO_OUT_DIR)/comparator_high.log 2>&1 & \
	signoff sim signoff/apusc.toml loss --corner tt_27C_1v80 --at vdd=1.8 \
		--out $(RATIO_OUT_DIR)/loss -j 1 > $(RATIO_OUT_DIR)/loss.log 2>&1 & \
	wait
	@for log in $(RATIO_OUT_DIR)/*.log; do \
		grep -E '^(converter|ratio_change|loss|comparator_high) ' $$log || { echo "make two-three: no figures in $$log"; exit 1; }; \
	done
