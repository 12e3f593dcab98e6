# LOGIC
LOGIC_SRC := $(sort $(wildcard rtl/*.sv))

.PHONY: rtl-lint rtl-synth rtl-reset rtl-test
rtl-lint:
	verilator --lint-only -Wall -Irtl --top-module lane_logic $(LOGIC_SRC)

# Under synthesis the gearbox places a kit buffer on clk_word, so its Liberty is read as a black box.
WORD_CLOCK_LIB := $(FLOW_HOME)/platforms/asap7/lib/NLDM/asap7sc7p5t_INVBUF_RVT_TT_nldm_220122.lib.gz
rtl-synth:
	@mkdir -p $(BUILD)/rtl
	test -f $(WORD_CLOCK_LIB)
	yosys -q -l $(BUILD)/rtl/synth.log -p 'read_liberty -lib $(WORD_CLOCK_LIB); read_slang $(LOGIC_SRC) --top lane_logic; synth -top lane_logic; check -assert; stat'

rtl-reset:
	bash tests/rtl/reset_bench.sh

# The functional testbench takes about a minute in Icarus.
rtl-test:
	@mkdir -p $(BUILD)/rtl
	iverilog -g2012 -o $(BUILD)/rtl/logic_tb.vvp -s logic_tb $(LOGIC_SRC) tests/rtl/logic_tb.sv
	vvp -n $(BUILD)/rtl/logic_tb.vvp | tee $(BUILD)/rtl/logic_tb.log
	grep -q '^logic_tb: [0-9]* passed, 0 failed$$' $(BUILD)/rtl/logic_tb.log

# Training at both frequency offsets, four jitter phases each, from spread start codes. About
# six minutes; the lines of each point go to build/rtl/sweep.log.
SWEEP_POINTS := 200,0.0,5 200,1.57,28 200,3.14,51 200,4.71,10 -200,0.0,33 -200,1.57,56 -200,3.14,15 -200,4.71,38

.PHONY: rtl-sweep
rtl-sweep:
	@mkdir -p $(BUILD)/rtl
	iverilog -g2012 -o $(BUILD)/rtl/logic_tb.vvp -s logic_tb $(LOGIC_SRC) tests/rtl/logic_tb.sv
	@rm -f $(BUILD)/rtl/sweep.log
	@for point in $(SWEEP_POINTS); do \
		set -- $$(echo $$point | tr ',' ' '); \
		echo "ppm $$1, jitter phase $$2 rad, start code $$3" | tee -a $(BUILD)/rtl/sweep.log; \
		vvp -n $(BUILD)/rtl/logic_tb.vvp +case=point +ppm=$$1 +jitter_phase=$$2 +start_code=$$3 \
			| grep -v 'finish called' | tee -a $(BUILD)/rtl/sweep.log; \
	done
	@! grep -q '^FAIL' $(BUILD)/rtl/sweep.log

# The functional testbench also runs with the unit tests.
TESTS += tests/rtl/logic_test.sh
