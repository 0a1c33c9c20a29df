# Corner crossings and comparator mismatch, outside CI

CORNERS_CONFIG := mk/corners.toml
CORNERS_OUT ?= build/corners
CORNERS_JOBS ?= 3
CROSSINGS := ss_m20C_1v98,ff_85C_1v62,ss_m20C_1v62_rclow,ff_85C_1v98_rchigh
CROSSING_BENCHES := comparator fire_nofire charge pulse startup
OFFSET_SAMPLES := 20

.PHONY: comparator-offset crossings

# Run the offset bench over fixed seeds, then print mean, sigma and worst
# signoff sim exits 1 when a row is missed, so the summary decides whether every sample ran.
comparator-offset:
	mkdir -p $(CORNERS_OUT)
	signoff sim $(CORNERS_CONFIG) comparator_offset --corner tt_27C_1v80 --samples $(OFFSET_SAMPLES) \
		--schematic --out $(CORNERS_OUT)/offset -j $(CORNERS_JOBS) | tee $(CORNERS_OUT)/offset.log ; true
	tclsh scripts/comparator_offset_figures.tcl --summary $(CORNERS_OUT)/offset/spec/comparator_offset $(OFFSET_SAMPLES) \
		> $(CORNERS_OUT)/offset_summary.log 2>&1 ; status=$$? ; cat $(CORNERS_OUT)/offset_summary.log ; test $$status -eq 0

# Run each block's shortest bench once at every crossing
# A missed row is printed and recorded, and only a run that gave no figure is an error.
crossings:
	mkdir -p $(CORNERS_OUT)
	signoff sim $(CORNERS_CONFIG) $(CROSSING_BENCHES) --corner $(CROSSINGS) --schematic \
		--out $(CORNERS_OUT)/crossings -j $(CORNERS_JOBS) | tee $(CORNERS_OUT)/crossings.log ; true
	@grep -q '^row ' $(CORNERS_OUT)/crossings.log || { echo "make crossings: no row was judged"; exit 1; }
	@! grep -E 'not measured|ERROR|no line' $(CORNERS_OUT)/crossings.log || { echo "make crossings: a run gave no figure"; exit 1; }
	@echo "Rows at the crossings:"
	@cat $(CORNERS_OUT)/crossings/spec/table.md
