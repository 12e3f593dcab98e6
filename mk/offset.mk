# OFFSET BENCH
# The sessions drive ngspice through its shared library, so a run can stop, change codes and go on.
THRESHOLDS_OBJ := $(BUILD)/obj/src/lane/thresholds.o $(BUILD)/obj/src/lane/spice.o $(BUILD)/obj/src/lane/deck.o \
	$(BUILD)/obj/src/lane/stimulus.o
NGSPICE_LIB := -lngspice

PROGRAMS += $(BIN)/offset_bench
TESTS += $(BIN)/test_offset

$(BIN)/offset_bench: $(BUILD)/obj/src/offset/main.o $(BUILD)/obj/src/offset/calibrate.o $(BUILD)/obj/src/offset/reach.o $(THRESHOLDS_OBJ) \
		$(MODEL_LOGIC) $(BUILD)/lib/libmodel.a $(BUILD)/lib/libmeas.a
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -o $@ $(filter-out $(VERILATED_LIBS),$^) $(VERILATED_LIBS) $(NGSPICE_LIB) -pthread

$(BIN)/test_offset: $(TEST_MAIN) $(BUILD)/obj/tests/test_offset.o $(BUILD)/obj/src/offset/calibrate.o $(BUILD)/obj/src/offset/reach.o $(THRESHOLDS_OBJ) \
		$(MODEL_LOGIC) $(BUILD)/lib/libmodel.a $(BUILD)/lib/libmeas.a
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -o $@ $(filter-out $(VERILATED_LIBS),$^) $(VERILATED_LIBS) $(NGSPICE_LIB) $(GTEST_LIBS)

.PHONY: offset hysteresis
offset: $(BIN)/offset_bench
	signoff sim signoff/lane.toml offset --corner tt

# The hysteresis bench has no rows, so it runs from a study configuration of its own, outside CI.
HYSTERESIS_CORNERS ?= tt
hysteresis: $(BIN)/offset_bench
	bash tools/study_bench.sh build/study benches/hysteresis.toml hysteresis $(HYSTERESIS_CORNERS)
