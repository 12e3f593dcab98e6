# MEASUREMENTS
$(BUILD)/lib/libmeas.a: $(MEAS_OBJ)
	@mkdir -p $(dir $@)
	ar rcs $@ $^

# MEASUREMENT TESTS
$(BIN)/test_meas: $(TEST_MAIN) $(BUILD)/obj/tests/test_meas.o $(BUILD)/lib/libmeas.a
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) $^ -o $@ $(GTEST_LIBS)

$(BIN)/test_wave: $(TEST_MAIN) $(BUILD)/obj/tests/test_wave.o $(BUILD)/lib/libmeas.a
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) $^ -o $@ $(GTEST_LIBS)

TESTS += $(BIN)/test_meas $(BIN)/test_wave

$(BIN)/test_launch: $(TEST_MAIN) $(BUILD)/obj/tests/test_launch.o $(BUILD)/lib/libmeas.a
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) $^ -o $@ $(GTEST_LIBS)

TESTS += $(BIN)/test_launch
