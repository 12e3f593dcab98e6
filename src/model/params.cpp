#include "model/params.h"

#include <cctype>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>

namespace model {

const char* const latch_names[latches] = {"de", "do", "ee", "eo"};

namespace {

struct Line {
    std::string key;
    std::vector<std::string> values;
    int number;
};

// Plain decimal with an optional exponent, and no hex, inf or nan.
bool plain_number(const std::string& text, double& value) {
    size_t i = 0;
    if (i < text.size() && (text[i] == '+' || text[i] == '-')) ++i;
    size_t digits = 0;
    while (i < text.size() && std::isdigit((unsigned char)text[i])) ++i, ++digits;
    if (i < text.size() && text[i] == '.') {
        ++i;
        while (i < text.size() && std::isdigit((unsigned char)text[i])) ++i, ++digits;
    }
    if (digits == 0) return false;
    if (i < text.size() && (text[i] == 'e' || text[i] == 'E')) {
        ++i;
        if (i < text.size() && (text[i] == '+' || text[i] == '-')) ++i;
        size_t exponent = 0;
        while (i < text.size() && std::isdigit((unsigned char)text[i])) ++i, ++exponent;
        if (exponent == 0) return false;
    }
    if (i != text.size()) return false;
    value = std::strtod(text.c_str(), nullptr);
    return std::isfinite(value);
}

class Reader {
public:
    Reader(const std::string& name) : name_(name) {}

    [[noreturn]] void fail(const Line& line, const std::string& what) const {
        throw std::runtime_error(name_ + ":" + std::to_string(line.number) + ": " + line.key + ": " + what);
    }

    double number(const Line& line, size_t index) const {
        double value;
        if (!plain_number(line.values[index], value)) fail(line, "not a number: '" + line.values[index] + "'");
        return value;
    }

    int integer(const Line& line, size_t index) const {
        double value = number(line, index);
        if (value != std::floor(value) || std::fabs(value) > 1e9) fail(line, "not a whole number");
        return (int)value;
    }

    void count(const Line& line, size_t wanted) const {
        if (line.values.size() != wanted)
            fail(line, "wants " + std::to_string(wanted) + " values, has " + std::to_string(line.values.size()));
    }

    double scalar(const Line& line) const {
        count(line, 1);
        return number(line, 0);
    }

    template <size_t N>
    void fill(const Line& line, std::array<double, N>& out) const {
        count(line, N);
        for (size_t i = 0; i < N; ++i) out[i] = number(line, i);
    }

    Transfer transfer(const Line& line) const {
        if (line.values.empty()) fail(line, "no values");
        int n = integer(line, 0);
        if (n < 2) fail(line, "needs at least 2 points");
        count(line, 1 + 2 * (size_t)n);
        Transfer transfer;
        for (int i = 0; i < n; ++i) {
            transfer.x_mv.push_back(number(line, 1 + i));
            transfer.y_mv.push_back(number(line, 1 + n + i));
        }
        for (int i = 1; i < n; ++i)
            if (!(transfer.x_mv[i] > transfer.x_mv[i - 1])) fail(line, "x values not strictly rising");
        return transfer;
    }

private:
    std::string name_;
};

}

Params parse_params(std::istream& in, const std::string& name) {
    Reader reader(name);
    Params params;
    std::set<std::string> seen;
    std::set<int> response_codes;
    std::string text;
    int number = 0;

    static const std::set<std::string> known = {
        "corner", "vdd_v", "ui_ps", "response_step_ps", "response", "ctle_rest_mv", "buffer_data",
        "buffer_error", "fe_trim_mv", "dlev_mv", "threshold_de_mv", "threshold_do_mv", "threshold_ee_mv",
        "threshold_eo_mv", "cal_data_mv", "cal_error_mv", "instant_de_ps", "instant_do_ps", "instant_ee_ps",
        "instant_eo_ps", "latch_lead_ps", "buffer_delay_ps", "latency_words"};

    while (std::getline(in, text)) {
        ++number;
        size_t hash = text.find('#');
        if (hash != std::string::npos) text.erase(hash);
        std::istringstream words(text);
        Line line;
        line.number = number;
        if (!(words >> line.key)) continue;
        for (std::string word; words >> word;) line.values.push_back(word);

        if (!known.count(line.key)) reader.fail(line, "unknown key");
        if (line.key != "response" && !seen.insert(line.key).second) reader.fail(line, "repeated key");
        seen.insert(line.key);

        const std::string& key = line.key;
        if (key == "corner") {
            reader.count(line, 1);
            params.corner = line.values[0];
        } else if (key == "vdd_v") {
            params.vdd_v = reader.scalar(line);
        } else if (key == "ui_ps") {
            params.ui_ps = reader.scalar(line);
        } else if (key == "response_step_ps") {
            params.response_step_ps = reader.scalar(line);
        } else if (key == "response") {
            if (line.values.size() < 4) reader.fail(line, "wants a code, t0_ps and at least 2 samples");
            int code = reader.integer(line, 0);
            if (code < 0 || code >= ctle_codes) reader.fail(line, "code outside 0..7");
            if (!response_codes.insert(code).second) reader.fail(line, "code " + std::to_string(code) + " repeated");
            Response& response = params.response[code];
            response.t0_ps = reader.number(line, 1);
            response.mv.clear();
            for (size_t i = 2; i < line.values.size(); ++i) response.mv.push_back(reader.number(line, i));
        } else if (key == "ctle_rest_mv") {
            reader.fill(line, params.ctle_rest_mv);
        } else if (key == "buffer_data") {
            params.buffer_data = reader.transfer(line);
        } else if (key == "buffer_error") {
            params.buffer_error = reader.transfer(line);
        } else if (key == "fe_trim_mv") {
            reader.fill(line, params.fe_trim_mv);
        } else if (key == "dlev_mv") {
            reader.fill(line, params.dlev_mv);
        } else if (key == "cal_data_mv") {
            params.cal_data_mv = reader.scalar(line);
        } else if (key == "cal_error_mv") {
            params.cal_error_mv = reader.scalar(line);
        } else if (key == "latch_lead_ps") {
            params.latch_lead_ps = reader.scalar(line);
        } else if (key == "buffer_delay_ps") {
            params.buffer_delay_ps = reader.scalar(line);
            if (params.buffer_delay_ps < 0) reader.fail(line, "must not be negative");
        } else if (key == "latency_words") {
            reader.count(line, 1);
            params.latency_words = reader.integer(line, 0);
            if (params.latency_words < 1) reader.fail(line, "must be at least 1");
        } else {
            for (int latch = 0; latch < latches; ++latch) {
                if (key == std::string("threshold_") + latch_names[latch] + "_mv") reader.fill(line, params.threshold_mv[latch]);
                if (key == std::string("instant_") + latch_names[latch] + "_ps") {
                    reader.fill(line, params.instant_ps[latch]);
                    for (double value : params.instant_ps[latch])
                        if (value < 0 || value >= 125.0) reader.fail(line, "instant outside [0, 125) ps");
                }
            }
        }
    }

    // COMPLETENESS
    for (const auto& key : known)
        if (!seen.count(key)) throw std::runtime_error(name + ": missing key " + key);
    for (int code = 0; code < ctle_codes; ++code)
        if (!response_codes.count(code))
            throw std::runtime_error(name + ": missing response for code " + std::to_string(code));

    if (!(params.ui_ps > 0)) throw std::runtime_error(name + ": ui_ps must be positive");
    if (!(params.response_step_ps > 0)) throw std::runtime_error(name + ": response_step_ps must be positive");
    if (!(params.vdd_v > 0)) throw std::runtime_error(name + ": vdd_v must be positive");
    for (auto& response : params.response) response.step_ps = params.response_step_ps;
    return params;
}

Params read_params(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error("cannot read " + path);
    return parse_params(in, path);
}

namespace {

void put(std::ostream& out, double value) {
    char text[32];
    std::snprintf(text, sizeof text, " %.6f", value);
    out << text;
}

template <size_t N>
void put_line(std::ostream& out, const std::string& key, const std::array<double, N>& values) {
    out << key;
    for (double value : values) put(out, value);
    out << "\n";
}

void put_transfer(std::ostream& out, const std::string& key, const Transfer& transfer) {
    out << key << " " << transfer.x_mv.size();
    for (double value : transfer.x_mv) put(out, value);
    for (double value : transfer.y_mv) put(out, value);
    out << "\n";
}

}

void write_params(std::ostream& out, const Params& params) {
    out << "corner " << params.corner << "\n";
    out << "vdd_v";
    put(out, params.vdd_v);
    out << "\nui_ps";
    put(out, params.ui_ps);
    out << "\nresponse_step_ps";
    put(out, params.response_step_ps);
    out << "\n";
    for (int code = 0; code < ctle_codes; ++code) {
        out << "response " << code;
        put(out, params.response[code].t0_ps);
        for (double value : params.response[code].mv) put(out, value);
        out << "\n";
    }
    put_line(out, "ctle_rest_mv", params.ctle_rest_mv);
    put_transfer(out, "buffer_data", params.buffer_data);
    put_transfer(out, "buffer_error", params.buffer_error);
    put_line(out, "fe_trim_mv", params.fe_trim_mv);
    put_line(out, "dlev_mv", params.dlev_mv);
    for (int latch = 0; latch < latches; ++latch)
        put_line(out, std::string("threshold_") + latch_names[latch] + "_mv", params.threshold_mv[latch]);
    out << "cal_data_mv";
    put(out, params.cal_data_mv);
    out << "\ncal_error_mv";
    put(out, params.cal_error_mv);
    out << "\n";
    for (int latch = 0; latch < latches; ++latch)
        put_line(out, std::string("instant_") + latch_names[latch] + "_ps", params.instant_ps[latch]);
    out << "latch_lead_ps";
    put(out, params.latch_lead_ps);
    out << "\nbuffer_delay_ps";
    put(out, params.buffer_delay_ps);
    out << "\nlatency_words " << params.latency_words << "\n";
}

}
