# BLOCK PARAMETERS
BLOCKS_OBJ := $(BUILD)/obj/src/channel/spectrum.o $(BUILD)/obj/src/lane/responses.o $(BUILD)/obj/src/lane/latency.o $(BUILD)/obj/src/lane/params.o \
	$(BUILD)/obj/src/lane/spice.o $(BUILD)/obj/src/lane/stimulus.o $(BUILD)/obj/src/lane/deck.o

TESTS += $(BIN)/test_blocks

# The round trip goes through the model's own reader.
$(BIN)/test_blocks: $(TEST_MAIN) $(BUILD)/obj/tests/test_blocks.o $(BUILD)/obj/src/model/params.o $(BLOCKS_OBJ) \
		$(BUILD)/lib/libmeas.a
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -o $@ $^ $(FFTW_LIBS) $(GTEST_LIBS)
