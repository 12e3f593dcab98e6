#pragma once
#include <array>
#include <istream>
#include <string>
#include <vector>

namespace model {

constexpr int ctle_codes = 8;
constexpr int trim_codes = 64;
constexpr int pi_codes = 64;

// LATCHES
enum Latch { even_data = 0, odd_data = 1, even_error = 2, odd_error = 3 };
constexpr int latches = 4;
extern const char* const latch_names[latches];  // de, do, ee, eo

// Pulse response of one unit bit, sampled from t0_ps after the centre of the bit's first edge.
struct Response {
    double t0_ps = 0;
    double step_ps = 1;
    std::vector<double> mv;

    double end_ps() const { return t0_ps + step_ps * (mv.size() - 1); }
};

// Static transfer, x strictly rising.
struct Transfer {
    std::vector<double> x_mv;
    std::vector<double> y_mv;
};

struct Params {
    std::string corner;
    double vdd_v = 0;
    double ui_ps = 0;
    double response_step_ps = 0;
    std::array<Response, ctle_codes> response;
    std::array<double, ctle_codes> ctle_rest_mv{};
    Transfer buffer_data;
    Transfer buffer_error;
    std::array<double, trim_codes> fe_trim_mv{};
    std::array<double, trim_codes> dlev_mv{};
    std::array<std::array<double, trim_codes>, latches> threshold_mv{};
    double cal_data_mv = 0;
    double cal_error_mv = 0;
    std::array<std::array<double, pi_codes>, latches> instant_ps{};
    double latch_lead_ps = 0;
    double buffer_delay_ps = 0;
    int latency_words = 0;

    double period_ps() const { return 2 * ui_ps; }
};

// Throws std::runtime_error naming the file and line on an unknown, repeated or missing key,
// a wrong count of values or anything that is not a plain number.
Params parse_params(std::istream& in, const std::string& name);
Params read_params(const std::string& path);

void write_params(std::ostream& out, const Params& params);

}
