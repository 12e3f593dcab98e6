# MEASUREMENTS
$(BUILD)/lib/libmeas.a: $(MEAS_OBJ)
	@mkdir -p $(dir $@)
	ar rcs $@ $^

# MEASUREMENT TESTS
$(BIN)/test_meas: $(BUILD)/obj/tests/test_meas.o $(BUILD)/lib/libmeas.a
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) $^ -o $@

$(BIN)/test_wave: $(BUILD)/obj/tests/test_wave.o $(BUILD)/lib/libmeas.a
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) $^ -o $@

TESTS += $(BIN)/test_meas $(BIN)/test_wave
