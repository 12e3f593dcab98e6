#include <memory>

#include "Vlane_logic.h"
#include "model/logic.h"
#include "verilated.h"

namespace model {

namespace {

class VerilatedLogic : public Logic {
public:
    VerilatedLogic() : context_(new VerilatedContext), top_(new Vlane_logic(context_.get())) {
        top_->clk_2g = 0;
        top_->rst_n = 0;
        top_->data = 0;
        top_->err = 0;
        top_->reg_write = 0;
        top_->reg_addr = 0;
        top_->reg_wdata = 0;
        top_->eval();
    }

    ~VerilatedLogic() override { top_->final(); }

    LogicOutputs reset(int cycles) override {
        top_->rst_n = 0;
        top_->eval();
        for (int i = 0; i < cycles; ++i) clock();
        top_->rst_n = 1;
        clock();
        return outputs();
    }

    LogicOutputs cycle(const LogicInputs& inputs) override {
        top_->data = inputs.data;
        top_->err = inputs.err;
        top_->reg_write = inputs.reg_write;
        top_->reg_addr = inputs.reg_addr & 0x1f;
        top_->reg_wdata = inputs.reg_wdata;
        clock();
        top_->reg_write = 0;
        top_->eval();
        return outputs();
    }

    uint16_t read(int address) override {
        top_->reg_addr = address & 0x1f;
        top_->eval();
        return top_->reg_rdata;
    }

private:
    void clock() {
        top_->clk_2g = 1;
        top_->eval();
        top_->clk_2g = 0;
        top_->eval();
    }

    LogicOutputs outputs() const {
        LogicOutputs out;
        out.codes.cal = top_->cal;
        out.codes.ctle = top_->ctle_code;
        out.codes.fe_trim = top_->fe_trim;
        out.codes.dlev = top_->dlev;
        out.codes.trim = {{top_->trim_de, top_->trim_do, top_->trim_ee, top_->trim_eo}};
        out.pi.unit = top_->pi_unit;
        out.pi.sign_i = top_->pi_sign_i;
        out.pi.sign_q = top_->pi_sign_q;
        out.pi_code = top_->pi_code;
        out.train_step = top_->train_step;
        out.cal_fail = top_->cal_fail;
        out.locked = top_->locked;
        out.prbs_ok = top_->prbs_ok;
        out.mission_mode = top_->mission_mode;
        out.train_fail = top_->train_fail;
        out.clk_word = top_->clk_word;
        out.word = top_->word;
        return out;
    }

    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Vlane_logic> top_;
};

}

std::unique_ptr<Logic> verilated_logic() { return std::unique_ptr<Logic>(new VerilatedLogic); }

}
