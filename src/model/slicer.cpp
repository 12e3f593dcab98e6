#include "model/slicer.h"

#include <stdexcept>
#include <string>

#include "model/signal.h"

namespace model {

double data_input_mv(const Params& params, const Codes& codes, double ctle_mv) {
    double buffered = codes.cal ? params.cal_data_mv : transfer_at(params.buffer_data, ctle_mv);
    return buffered + params.fe_trim_mv[codes.fe_trim];
}

double error_input_mv(const Params& params, const Codes& codes, double ctle_mv) {
    double buffered = codes.cal ? params.cal_error_mv : transfer_at(params.buffer_error, ctle_mv);
    return buffered - params.dlev_mv[codes.dlev];
}

int decide(const Params& params, const Codes& codes, int latch, double input_mv) {
    return input_mv > params.threshold_mv[latch][codes.trim[latch]] ? 1 : 0;
}

void check_codes(const Codes& codes) {
    auto check = [](int value, int limit, const char* name) {
        if (value < 0 || value >= limit) throw std::runtime_error(std::string("code outside its range: ") + name);
    };
    check(codes.ctle, ctle_codes, "ctle");
    check(codes.fe_trim, trim_codes, "fe_trim");
    check(codes.dlev, trim_codes, "dlev");
    for (int latch = 0; latch < latches; ++latch) check(codes.trim[latch], trim_codes, latch_names[latch]);
}

}
