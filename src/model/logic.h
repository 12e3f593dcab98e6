#pragma once
#include <cstdint>
#include <memory>

#include "model/slicer.h"

namespace model {

// INTERPOLATOR LINES
struct PiLines {
    uint16_t unit = 0;  // u0..u15
    bool sign_i = false;
    bool sign_q = false;

    bool operator==(const PiLines& other) const {
        return unit == other.unit && sign_i == other.sign_i && sign_q == other.sign_q;
    }
};

PiLines pi_lines(int code);
// Inverse of the decode. A pattern that no code drives throws.
int pi_code_from_lines(const PiLines& lines);
// At most one line changes, or a unit line and the polarity line of the pair left at zero
// weight on the four steps into an axis code.
bool pi_step_allowed(const PiLines& before, const PiLines& after);

// LOGIC PORTS
struct LogicInputs {
    uint8_t data = 0;
    uint8_t err = 0;
    bool reg_write = false;
    int reg_addr = 0;
    uint16_t reg_wdata = 0;
};

struct LogicOutputs {
    Codes codes;
    PiLines pi;
    int pi_code = 0;
    int train_step = 0;
    bool cal_fail = false;
    bool locked = false;
    bool prbs_ok = false;
    bool mission_mode = false;
    bool train_fail = false;
    bool clk_word = false;
    uint32_t word = 0;
};

// One clk_2g cycle at a time, inputs applied ahead of the rising edge that captures them.
class Logic {
public:
    virtual ~Logic() = default;
    virtual LogicOutputs reset(int cycles) = 0;  // rst_n low for that many cycles, then released
    virtual LogicOutputs cycle(const LogicInputs& inputs) = 0;
    virtual uint16_t read(int address) = 0;  // combinational, between cycles
};

// The Verilated rtl/lane_logic.
std::unique_ptr<Logic> verilated_logic();

}
