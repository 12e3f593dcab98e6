# FLOW BENCH
# The bench runs the stock OpenROAD flow through flow/run.sh and reads its reports.
FLOW_OBJ := $(BUILD)/obj/src/flow/reports.o

$(BIN)/flow_bench: $(BUILD)/obj/src/flow/flow_bench.o $(FLOW_OBJ) $(BUILD)/lib/libmeas.a
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -o $@ $^

$(BIN)/test_flow: $(TEST_MAIN) $(BUILD)/obj/tests/test_flow.o $(FLOW_OBJ)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -o $@ $^ $(GTEST_LIBS)

PROGRAMS += $(BIN)/flow_bench
TESTS += $(BIN)/test_flow

# LAYOUT PICTURE
# Drawn from the routed GDS of the flow bench's own run, which is made first if it is missing.
FLOW_RUN := build/signoff/lane.sim.flow/spec/flow/tt
FLOW_GDS := $(FLOW_RUN)/flow/results/asap7/lane_logic/base/6_final.gds

.PHONY: plots-layout
plots-layout:
	test -f $(FLOW_GDS) || { $(MAKE) all && signoff sim signoff/lane.toml flow; }
	@mkdir -p doc/plots
	$(PYTHON_EXE) tools/layout_plot.py $(FLOW_GDS) doc/plots/layout_logic.png
