# COSIMULATION BENCH
# The transistor lane drives the logic's own word path, detector and checker through d_cosim.
# The wrapper is compiled for Icarus, whose runtime ngspice loads through ivlng.
COSIM_RTL := rtl/reset_sync.sv rtl/gearbox.sv rtl/mm_detector.sv rtl/prbs_check.sv

$(BUILD)/cosim/cosim_top.vvp: benches/cosim_top.sv $(COSIM_RTL)
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ -s cosim_top $^

COSIM_OBJ := $(BUILD)/obj/src/cosim/cosim.o

$(BIN)/cosim_bench: $(BUILD)/obj/src/cosim/cosim_bench.o $(COSIM_OBJ) $(BUILD)/obj/src/lane/lane_run.o \
		$(BUILD)/obj/src/lane/blocks.o $(BUILD)/obj/src/lane/instants.o $(BUILD)/obj/src/lane/thresholds.o \
		$(BLOCKS_OBJ) $(BUILD)/lib/libmodel.a $(BUILD)/lib/libmeas.a | $(BIN)/model $(BUILD)/cosim/cosim_top.vvp
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -o $@ $(filter-out $(BIN)/model $(BUILD)/cosim/cosim_top.vvp,$^) $(FFTW_LIBS) -lngspice -pthread

$(BIN)/test_cosim: $(TEST_MAIN) $(BUILD)/obj/tests/test_cosim.o $(COSIM_OBJ) $(BUILD)/obj/src/lane/lane_run.o \
		$(BUILD)/obj/src/lane/thresholds.o $(BUILD)/obj/src/lane/spice.o $(BUILD)/obj/src/lane/deck.o \
		$(BUILD)/obj/src/lane/stimulus.o $(BUILD)/lib/libmeas.a
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -o $@ $^ -lngspice $(GTEST_LIBS)

PROGRAMS += $(BIN)/cosim_bench $(BUILD)/cosim/cosim_top.vvp
TESTS += $(BIN)/test_cosim

# The cosim bench runs from a study configuration of its own, outside CI, where signoff judges
# its rows. One ngspice process at a time keeps it on one core.
.PHONY: cosim
cosim: $(BIN)/cosim_bench $(BUILD)/cosim/cosim_top.vvp
	LANE_JOBS=1 bash tools/study_bench.sh --judge build/study benches/cosim.toml cosim
