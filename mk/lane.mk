# LANE BENCH
LANE_SRC := src/lane/spice.cpp src/lane/stimulus.cpp src/lane/deck.cpp
LANE_OBJ := $(LANE_SRC:%.cpp=$(BUILD)/obj/%.o)

$(BIN)/lane_bench: $(BUILD)/obj/src/lane/lane_bench.o $(LANE_OBJ) $(BUILD)/lib/libmeas.a
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -o $@ $^

$(BIN)/test_lane: $(BUILD)/obj/tests/test_lane.o $(LANE_OBJ) $(BUILD)/lib/libmeas.a
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -o $@ $^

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
	gnuplot -e "data='$(LANE_RUN)/eye.txt'; out='doc/plots/eye_tt.png'; title_text='Data-latch input at tt, PRBS7 through the 14.3 dB channel (schematic, lane bench)'" tools/eye.gp
