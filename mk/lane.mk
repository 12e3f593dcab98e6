# LANE BENCH
LANE_SRC := src/lane/spice.cpp src/lane/stimulus.cpp src/lane/deck.cpp
LANE_OBJ := $(LANE_SRC:%.cpp=$(BUILD)/obj/%.o)

# The model bench, the lane and the step-load lane are one program. The threshold tables
# drive ngspice through its shared library, and the program calls build/bin/model.
LANE_BENCH_OBJ := $(BUILD)/obj/src/lane/lane_bench.o $(BUILD)/obj/src/lane/lane_run.o $(BUILD)/obj/src/lane/blocks.o \
	$(BUILD)/obj/src/lane/instants.o $(BUILD)/obj/src/lane/thresholds.o $(BUILD)/obj/src/lane/seed_lane.o $(BLOCKS_OBJ)

$(BIN)/lane_bench: $(LANE_BENCH_OBJ) $(BUILD)/lib/libmeas.a | $(BIN)/model
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -o $@ $(filter-out $(BIN)/model,$^) $(FFTW_LIBS) -lngspice -pthread

$(BIN)/test_lane: $(TEST_MAIN) $(BUILD)/obj/tests/test_lane.o $(BUILD)/obj/src/lane/lane_run.o $(LANE_OBJ) $(BUILD)/lib/libmeas.a
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -o $@ $^ $(GTEST_LIBS)

PROGRAMS += $(BIN)/lane_bench
TESTS += $(BIN)/test_lane

.PHONY: lane
lane: all
	signoff sim signoff/lane.toml lane --corner tt

# EYE PLOT
# Folds the data-latch input of the last `make lane` run around its sampling instants.
LANE_RUN := build/signoff/lane.sim.lane/spec/lane/tt
.PHONY: plots-eye
plots-eye:
	test -f $(LANE_RUN)/eye.txt || $(MAKE) lane
	gnuplot -e "data='$(LANE_RUN)/eye.txt'; out='doc/plots/eye_tt.png'; title_text='Data-latch input at tt, PRBS7 through the 14.3 dB channel (schematic, lane)'" tools/eye.gp

