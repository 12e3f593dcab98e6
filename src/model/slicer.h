#pragma once
#include "model/params.h"

namespace model {

// The codes the logic drives into the front end and the latches.
struct Codes {
    bool cal = false;
    int ctle = 0;
    int fe_trim = 32;
    int dlev = 0;
    std::array<int, latches> trim{{32, 32, 32, 32}};
};

// LATCH INPUTS
// Data latch: buffer_data(y) + fe_trim shift, or cal_data_mv + fe_trim shift with cal on.
double data_input_mv(const Params& params, const Codes& codes, double ctle_mv);
// Error latch: buffer_error(y) - dlev threshold, or cal_error_mv - dlev threshold with cal on.
double error_input_mv(const Params& params, const Codes& codes, double ctle_mv);

// SLICER
// 1 when the input exceeds the latch's threshold at its trim code.
int decide(const Params& params, const Codes& codes, int latch, double input_mv);

// Throws when a code lies outside its range.
void check_codes(const Codes& codes);

}
