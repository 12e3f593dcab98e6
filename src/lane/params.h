#pragma once
#include <array>
#include <string>
#include <vector>

#include "lane/responses.h"

namespace lane {

constexpr int trim_code_count = 64;

// Block figures of one corner, as the model reads them.
struct BlockParams {
    std::string corner;
    double vdd_v = 0;
    double ui_ps = 0;
    double response_step_ps = 0;
    std::vector<Response> responses;          // codes 0..7 in order
    std::vector<double> ctle_rest_mv;         // a code
    Transfer buffer_data;
    Transfer buffer_error;
    std::vector<double> fe_trim_mv;           // 64, against code 32
    std::vector<double> dlev_mv;              // 64, against code 0
    std::array<std::vector<double>, 4> threshold_mv;  // de, do, ee, eo, 64 each
    double cal_data_mv = 0;
    double cal_error_mv = 0;
    std::array<std::vector<double>, 4> instant_ps;    // de, do, ee, eo, 64 each, [0, 125)
    double latch_lead_ps = 0;
    double buffer_delay_ps = 0;
    int latency_words = 0;
    std::vector<std::string> notes;           // written as comment lines at the top
};

// The parameter file's text. Throws on a wrong count, a value that is not finite, a table
// whose x is not strictly rising, an instant outside one clock period or a latency below 1.
std::string params_text(const BlockParams& params);

// Writes params_text to path, throwing when the file cannot be written.
void write_params(const std::string& path, const BlockParams& params);

}
