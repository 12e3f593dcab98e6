# LOGIC
LOGIC_SRC := $(sort $(wildcard rtl/*.sv))

.PHONY: rtl-lint rtl-synth rtl-reset rtl-test
rtl-lint:
	verilator --lint-only -Wall -Irtl --top-module lane_logic $(LOGIC_SRC)

rtl-synth:
	@mkdir -p $(BUILD)/rtl
	yosys -q -l $(BUILD)/rtl/synth.log -p 'read_slang $(LOGIC_SRC) --top lane_logic; synth -top lane_logic; check -assert; stat'

rtl-reset:
	bash tests/rtl/reset_bench.sh

# The functional testbench takes about a minute in Icarus.
rtl-test:
	@mkdir -p $(BUILD)/rtl
	iverilog -g2012 -o $(BUILD)/rtl/logic_tb.vvp -s logic_tb $(LOGIC_SRC) tests/rtl/logic_tb.sv
	vvp -n $(BUILD)/rtl/logic_tb.vvp | tee $(BUILD)/rtl/logic_tb.log
	grep -q '^logic_tb: [0-9]* passed, 0 failed$$' $(BUILD)/rtl/logic_tb.log
