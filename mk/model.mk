# MODEL LIBRARY
MODEL_SRC := params.cpp signal.cpp sampling.cpp slicer.cpp eye.cpp source.cpp pi_lines.cpp lane.cpp runs.cpp replay.cpp
MODEL_OBJ := $(MODEL_SRC:%.cpp=$(BUILD)/obj/src/model/%.o) $(BUILD)/obj/src/lane/stimulus.o

$(BUILD)/lib/libmodel.a: $(MODEL_OBJ)
	@mkdir -p $(dir $@)
	ar rcs $@ $^

# VERILATED LOGIC
# Verilator's own makefile builds the model and its runtime, with -O2 in place of its defaults.
# The build goes to a private folder that replaces build/verilated at the end, because the
# offset bench links the same model and two builds at once would mix their files.
VERILATOR ?= verilator
VERILATED := $(BUILD)/verilated
VERILATOR_INCLUDE = $(shell $(VERILATOR) --getenv VERILATOR_ROOT)/include
RTL_SRC := $(wildcard rtl/*.sv)
VERILATED_LIBS := $(VERILATED)/Vlane_logic__ALL.a $(VERILATED)/libverilated.a

$(VERILATED)/Vlane_logic__ALL.a: $(RTL_SRC)
	@test -f rtl/lane_logic.sv || { echo "model: rtl/lane_logic.sv is missing"; exit 1; }
	tmp=$(VERILATED).$$$$ && rm -rf $$tmp && \
	$(VERILATOR) --cc $(RTL_SRC) --top-module lane_logic -O2 -Mdir $$tmp --build -j 1 \
		-MAKEFLAGS "CXX=$(CXX) OPT_FAST=-O2 OPT_SLOW=-O2 OPT_GLOBAL=-O2" && \
	rm -rf $(VERILATED) && mv $$tmp $(VERILATED)

$(VERILATED)/libverilated.a: $(VERILATED)/Vlane_logic__ALL.a

$(BUILD)/obj/src/model/verilated_logic.o: src/model/verilated_logic.cpp $(VERILATED)/Vlane_logic__ALL.a
	@mkdir -p $(dir $@)
	$(CXX) -O2 -std=c++17 -Isrc -I$(VERILATED) -I$(VERILATOR_INCLUDE) -I$(VERILATOR_INCLUDE)/vltstd -c $< -o $@

MODEL_LOGIC := $(BUILD)/obj/src/model/verilated_logic.o $(VERILATED_LIBS)

# PROGRAMS
PROGRAMS += $(BIN)/model $(BIN)/logic_bench $(BIN)/synthetic_params
TESTS += $(BIN)/test_model

$(BIN)/model: $(BUILD)/obj/src/model/main.o $(MODEL_LOGIC) $(BUILD)/lib/libmodel.a $(BUILD)/lib/libmeas.a
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -o $@ $(filter-out $(VERILATED_LIBS),$^) $(VERILATED_LIBS) -pthread

$(BIN)/logic_bench: $(BUILD)/obj/src/model/logic_bench.o $(MODEL_LOGIC) $(BUILD)/lib/libmodel.a $(BUILD)/lib/libmeas.a
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -o $@ $(filter-out $(VERILATED_LIBS),$^) $(VERILATED_LIBS) -pthread

$(BIN)/synthetic_params: $(BUILD)/obj/src/model/synthetic_params.o $(BUILD)/lib/libmodel.a
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -o $@ $^

$(BIN)/test_model: $(TEST_MAIN) $(BUILD)/obj/tests/test_model.o $(BUILD)/lib/libmodel.a $(BUILD)/lib/libmeas.a
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -o $@ $^ $(GTEST_LIBS)

# CASE FILES
# The committed parameter files of the logic bench are remade only by this target. The error
# path's zero sits near dlev code 17 in the first variant, the second has the interpolator
# turning the wrong way, the third puts the zero beyond dlev code 63, and the fourth leaves the
# least eye that the specification allows with the error buffer at the lane's 0.6 of the data
# buffer's gain.
.PHONY: model-cases
model-cases: $(BIN)/synthetic_params
	$(BIN)/synthetic_params tests/cases/tt.params
	$(BIN)/synthetic_params --error-offset-mv -65 tests/cases/tt_error_offset.params
	$(BIN)/synthetic_params --reversed-interpolator tests/cases/tt_reversed_pi.params
	$(BIN)/synthetic_params --error-offset-mv 130 tests/cases/tt_error_zero_high.params
	$(BIN)/synthetic_params --eye-mv 50 --error-gain 0.6 tests/cases/tt_eye_50mv.params

# Planted logic bugs, each applied to a copy of the tree, where a named logic-bench case must
# fail. The copy starts from this tree's objects, so the bench must be built first.
TESTS += tests/logic_faults_test.sh
check: $(BIN)/logic_bench
