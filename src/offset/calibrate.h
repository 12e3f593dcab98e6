#pragma once
#include <string>

#include "lane/thresholds.h"
#include "model/params.h"

namespace offset {

// Model parameters that hold one draw's tables. The keys the offset calibration never reads
// (responses, buffers, instants) get flat placeholders that pass the model's checks.
model::Params calibration_params(const lane::Tables& tables, const std::string& corner, double vdd);

struct LogicCalibration {
    lane::Codes codes;      // trims at the end of offset calibration, dlev as last driven with cal on (the error path's zero)
    long cycles = 0;        // clk_2g cycles from reset release to the end of the step
    bool finished = false;  // the step ended by itself
};

// The Verilated rtl/lane_logic trains on the model with cal on until it leaves the offset
// calibration step. Throws when the step never starts or never ends.
LogicCalibration calibrate_with_logic(const lane::Tables& tables, const std::string& corner, double vdd,
                                      int ctle_code);

}
