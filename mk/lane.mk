# LANE BENCH
LANE_SRC := src/lane/spice.cpp src/lane/stimulus.cpp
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
