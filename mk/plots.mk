# PLOTS
# Each plot is remade from a simulation: the model bench's parameters at tt, the step-load lane
# at ss_cold. A missing run is made first.
MODEL_TT := build/signoff/lane.sim.model/spec/model/tt
LOAD_SS_COLD := build/signoff/lane.sim.lane_load/spec/lane_load/ss_cold
PLOT_RUNS := $(BUILD)/plots

.PHONY: plots plots-training plots-bathtub plots-eye-load
plots: plots-channel plots-eye plots-eye-load plots-training plots-bathtub

$(MODEL_TT)/params.txt:
	$(MAKE) all
	signoff sim signoff/lane.toml model --corner tt

plots-training: $(BIN)/model $(MODEL_TT)/params.txt
	@mkdir -p $(PLOT_RUNS) doc/plots
	$(BIN)/model trace $(MODEL_TT)/params.txt $(PLOT_RUNS)/training.txt
	gnuplot -e "data='$(PLOT_RUNS)/training.txt'; out='doc/plots/training_tt.png'; title_text='Training from reset at tt, +200 ppm and 0.3 UIpp at 1 MHz (model)'" tools/training.gp

plots-bathtub: $(BIN)/model $(MODEL_TT)/params.txt
	@mkdir -p $(PLOT_RUNS) doc/plots
	$(BIN)/model bathtub $(MODEL_TT)/params.txt $(PLOT_RUNS)/bathtub.txt
	gnuplot -e "data='$(PLOT_RUNS)/bathtub.txt'; out='doc/plots/bathtub_tt.png'; title_text='Bathtub of the even data latch at tt (model estimate, 1 mV rms noise)'" tools/bathtub.gp

plots-eye-load:
	test -f $(LOAD_SS_COLD)/eye.txt || { $(MAKE) all && signoff sim signoff/lane.toml lane_load --corner ss_cold; }
	gnuplot -e "data='$(LOAD_SS_COLD)/eye.txt'; out='doc/plots/eye_ss_cold_load.png'; title_text='Data-latch input at ss_cold with the step load (schematic, lane_load)'" tools/eye.gp
