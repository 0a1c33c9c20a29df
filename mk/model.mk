# Real-number model: parameters from the model bench, and the map

MODEL_CORNERS := tt_27C_1v80 ss_m20C_1v62 ff_85C_1v98
MODEL_COMMA := ,
MODEL_SPACE := $(subst x,,x) $(subst x,,x)
MAP_JOBS ?= 4

.PHONY: model-params map plot-ripple-code

# Run the model bench at the three corners with its 2:3 sweeps and keep the parameters it wrote
# signoff sim exits 1 when a row is missed, so each corner's parameter file decides.
model-params: layout extracted
	rm -rf build/model build/model-params
	signoff sim signoff/apusc.toml model --corner $(subst $(MODEL_SPACE),$(MODEL_COMMA),$(MODEL_CORNERS)) \
		--at ratio_table=1 --out build/model-params -j 3 > build/model-params.log 2>&1 ; true
	@cat build/model-params.log
	@for corner in $(MODEL_CORNERS); do \
		test -f build/model/$$corner/apusc_model.params || { echo "make model-params: no parameters at $$corner"; exit 1; }; \
		cp build/model/$$corner/apusc_model.params model/params/$$corner.params; \
	done

# Run the model alone over load and output at each corner
map:
	tclsh scripts/model_map.tcl model/params build/map doc/model_map.rst doc/plots $(MAP_JOBS)

# Run the model held at each code and plot the ripple
plot-ripple-code:
	tclsh scripts/plot_ripple_code.tcl model/params build/ripple_code doc/plots/ripple_code.png $(MAP_JOBS)
