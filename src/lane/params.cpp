#include "lane/params.h"

#include <cmath>
#include <cstdio>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace lane {

namespace {

const char* const latch_names[4] = {"de", "do", "ee", "eo"};

std::string number(double value, const std::string& key) {
    if (!std::isfinite(value)) throw std::runtime_error("params: " + key + " holds a value that is not finite");
    char text[48];
    std::snprintf(text, sizeof text, "%.4f", value);
    return text;
}

void values(std::ostringstream& out, const std::string& key, const std::vector<double>& list, size_t count) {
    if (list.size() != count)
        throw std::runtime_error("params: " + key + " has " + std::to_string(list.size()) + " values, wants " +
                                 std::to_string(count));
    out << key;
    for (double value : list) out << " " << number(value, key);
    out << "\n";
}

void scalar(std::ostringstream& out, const std::string& key, double value) {
    out << key << " " << number(value, key) << "\n";
}

void transfer(std::ostringstream& out, const std::string& key, const Transfer& table) {
    if (table.x_mv.size() != table.y_mv.size() || table.x_mv.size() < 2)
        throw std::runtime_error("params: " + key + " is not a table of at least two points");
    for (size_t i = 1; i < table.x_mv.size(); ++i)
        if (!(table.x_mv[i] > table.x_mv[i - 1])) throw std::runtime_error("params: " + key + " x not strictly rising");
    out << key << " " << table.x_mv.size();
    for (double x : table.x_mv) out << " " << number(x, key);
    for (double y : table.y_mv) out << " " << number(y, key);
    out << "\n";
}

}

std::string params_text(const BlockParams& params) {
    std::ostringstream out;
    for (const auto& note : params.notes) {
        if (note.find('\n') != std::string::npos) throw std::runtime_error("params: note spans lines");
        out << "# " << note << "\n";
    }
    if (params.corner.empty() || params.corner.find_first_of(" \t\n#") != std::string::npos)
        throw std::runtime_error("params: bad corner name '" + params.corner + "'");
    if (!(params.vdd_v > 0) || !(params.ui_ps > 0) || !(params.response_step_ps > 0))
        throw std::runtime_error("params: vdd, ui and response step must be positive");

    out << "corner " << params.corner << "\n";
    scalar(out, "vdd_v", params.vdd_v);
    scalar(out, "ui_ps", params.ui_ps);
    scalar(out, "response_step_ps", params.response_step_ps);

    // RESPONSES
    if ((int)params.responses.size() != ctle_code_count)
        throw std::runtime_error("params: " + std::to_string(params.responses.size()) + " responses, wants 8");
    for (int code = 0; code < ctle_code_count; ++code) {
        const Response& response = params.responses[code];
        if (response.code != code) throw std::runtime_error("params: responses out of code order");
        if (response.mv.empty()) throw std::runtime_error("params: empty response for code " + std::to_string(code));
        out << "response " << code << " " << number(response.t0_ps, "response");
        for (double value : response.mv) out << " " << number(value, "response");
        out << "\n";
    }
    values(out, "ctle_rest_mv", params.ctle_rest_mv, ctle_code_count);

    // BUFFERS AND DACS
    transfer(out, "buffer_data", params.buffer_data);
    transfer(out, "buffer_error", params.buffer_error);
    values(out, "fe_trim_mv", params.fe_trim_mv, trim_code_count);
    values(out, "dlev_mv", params.dlev_mv, trim_code_count);

    // LATCHES
    for (int latch = 0; latch < 4; ++latch)
        values(out, std::string("threshold_") + latch_names[latch] + "_mv", params.threshold_mv[latch], trim_code_count);
    scalar(out, "cal_data_mv", params.cal_data_mv);
    scalar(out, "cal_error_mv", params.cal_error_mv);

    // SAMPLING
    double period_ps = 2 * params.ui_ps;
    for (int latch = 0; latch < 4; ++latch) {
        std::string key = std::string("instant_") + latch_names[latch] + "_ps";
        std::vector<double> wrapped;
        for (double value : params.instant_ps[latch]) {
            if (!(value >= 0 && value < period_ps)) throw std::runtime_error("params: " + key + " outside one period");
            // Rounding to the printed precision can reach the period itself, which is instant 0.
            double printed = std::round(value * 1e4) / 1e4;
            wrapped.push_back(printed >= period_ps ? printed - period_ps : printed);
        }
        values(out, key, wrapped, trim_code_count);
    }
    scalar(out, "latch_lead_ps", params.latch_lead_ps);
    if (params.buffer_delay_ps < 0) throw std::runtime_error("params: negative buffer delay");
    scalar(out, "buffer_delay_ps", params.buffer_delay_ps);
    if (params.latency_words < 1) throw std::runtime_error("params: latency_words below 1");
    out << "latency_words " << params.latency_words << "\n";
    return out.str();
}

void write_params(const std::string& path, const BlockParams& params) {
    std::string text = params_text(params);
    std::ofstream out(path);
    if (!out) throw std::runtime_error("params: cannot write " + path);
    out << text;
    if (!out) throw std::runtime_error("params: write failed on " + path);
}

}
