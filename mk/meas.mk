# MEASUREMENTS
$(BUILD)/lib/libmeas.a: $(MEAS_OBJ)
	@mkdir -p $(dir $@)
	ar rcs $@ $^
