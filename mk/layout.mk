# Layout of the drawn core

LAYOUT_ROOT ?= $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
LAYOUT_BUILD := $(LAYOUT_ROOT)/build/layout
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN := delay_generator bias comparator

.PHONY: layout

layout: $(DRAWN:%=$(LAYOUT_BUILD)/%.gds)

# Name a block's GDS from the project's root too
build/layout/%.gds: $(LAYOUT_BUILD)/%.gds ;

# Draw a block from its script
# Magic runs in the build folder, so the generators' cells and any stray file stay out of the sources.
$(LAYOUT_BUILD)/%.gds: $(LAYOUT_ROOT)/layout/%.tcl $(LAYOUT_ROOT)/layout/helpers.tcl
	rm -rf $(LAYOUT_BUILD)/$*
	mkdir -p $(LAYOUT_BUILD)/$*
	cd $(LAYOUT_BUILD)/$* && magic -dnull -noconsole -rcfile $(MAGICRC) $< > magic.log 2>&1 < /dev/null ; \
		status=$$? ; tail -n 5 magic.log ; test $$status -eq 0
	! grep -n 'Error parsing' $(LAYOUT_BUILD)/$*/magic.log
	test -s $(LAYOUT_BUILD)/$*/$*.gds
	cp $(LAYOUT_BUILD)/$*/$*.gds $@

# Extract the comparator and merge its MOS capacitor's fingers, for the whole-circuit benches
# signoff extract matches the layout with the schematic and writes build/extracted/comparator.spice;
# the blocks file of signoff/apusc.toml names the merged netlist as the comparator's extraction.
# It is apart from layout, whose faults must build a layout that LVS then refuses.
.PHONY: extracted
extracted: $(LAYOUT_ROOT)/build/extracted/comparator_merged.spice

$(LAYOUT_ROOT)/build/extracted/comparator_merged.spice: $(LAYOUT_BUILD)/comparator.gds $(LAYOUT_ROOT)/circuits/comparator.sp \
		$(LAYOUT_ROOT)/scripts/merge_capacitor_fingers.tcl
	cd $(LAYOUT_ROOT) && signoff extract signoff/comparator.toml comparator > build/extracted_comparator.log 2>&1 ; \
		status=$$? ; tail -n 3 build/extracted_comparator.log ; test $$status -eq 0
	cd $(LAYOUT_ROOT) && tclsh scripts/merge_capacitor_fingers.tcl build/extracted/comparator.spice $@

# Draw the pictures that the documents show
.PHONY: pictures
pictures: layout
	for block in $(DRAWN); do \
		$(PYTHON_EXE) $(LAYOUT_ROOT)/layout/picture.py $(LAYOUT_BUILD)/$$block.gds $(LAYOUT_ROOT)/doc/plots/$${block}_layout.png || exit 1; \
	done
