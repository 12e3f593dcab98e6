#include "model/replay.h"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <memory>
#include <sstream>
#include <stdexcept>

#include "model/eye.h"
#include "model/runs.h"
#include "model/sampling.h"
#include "model/signal.h"
#include "model/slicer.h"
#include "model/source.h"

namespace model {

Stimulus parse_stimulus(std::istream& in, const std::string& name) {
    Stimulus stimulus;
    std::string text;
    int number = 0;
    bool have_ui = false, have_start = false, have_period = false, have_bits = false, have_first = false,
         have_count = false;
    auto fail = [&](const std::string& what) {
        throw std::runtime_error(name + ":" + std::to_string(number) + ": " + what);
    };
    auto value = [&](std::istringstream& words, double& out, bool& flag, const std::string& key) {
        if (flag) fail("repeated key " + key);
        std::string word, extra;
        if (!(words >> word) || (words >> extra)) fail(key + " wants one value");
        char* end = nullptr;
        out = std::strtod(word.c_str(), &end);
        if (*end || !std::isfinite(out)) fail(key + ": not a number: '" + word + "'");
        flag = true;
    };

    while (std::getline(in, text)) {
        ++number;
        size_t hash = text.find('#');
        if (hash != std::string::npos) text.erase(hash);
        std::istringstream words(text);
        std::string key;
        if (!(words >> key)) continue;
        double number_value = 0;
        if (key == "ui_ps") {
            value(words, stimulus.ui_ps, have_ui, key);
        } else if (key == "start_ps") {
            value(words, stimulus.start_ps, have_start, key);
        } else if (key == "period_bits") {
            value(words, number_value, have_period, key);
            stimulus.period_bits = (int)number_value;
            if (number_value != stimulus.period_bits || stimulus.period_bits < 1) fail("period_bits not a positive whole number");
        } else if (key == "compare_first") {
            value(words, number_value, have_first, key);
            stimulus.compare_first = (int)number_value;
            if (number_value != stimulus.compare_first || stimulus.compare_first < 0) fail("compare_first not a whole number");
        } else if (key == "compare_count") {
            value(words, number_value, have_count, key);
            stimulus.compare_count = (int)number_value;
            if (number_value != stimulus.compare_count || stimulus.compare_count < 1) fail("compare_count not a positive whole number");
        } else if (key == "bits") {
            if (have_bits) fail("repeated key bits");
            have_bits = true;
            for (std::string word; words >> word;) {
                if (word != "0" && word != "1") fail("bit not 0 or 1: '" + word + "'");
                stimulus.bits.push_back(word == "1");
            }
        } else {
            fail("unknown key " + key);
        }
    }
    if (!have_ui || !have_start || !have_period || !have_bits || !have_first || !have_count)
        throw std::runtime_error(name + ": missing key (ui_ps, start_ps, period_bits, bits, compare_first, compare_count)");
    if (!(stimulus.ui_ps > 0)) throw std::runtime_error(name + ": ui_ps must be positive");
    if ((int)stimulus.bits.size() < stimulus.period_bits) throw std::runtime_error(name + ": fewer bits than one period");
    if (stimulus.compare_first + stimulus.compare_count > (int)stimulus.bits.size())
        throw std::runtime_error(name + ": compared bits run past the driven bits");
    return stimulus;
}

Stimulus read_stimulus(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error("cannot read " + path);
    return parse_stimulus(in, path);
}

void write_stimulus(std::ostream& out, const Stimulus& stimulus) {
    out << "ui_ps " << stimulus.ui_ps << "\nstart_ps " << stimulus.start_ps << "\nperiod_bits " << stimulus.period_bits
        << "\nbits";
    for (int bit : stimulus.bits) out << (bit ? " 1" : " 0");
    out << "\ncompare_first " << stimulus.compare_first << "\ncompare_count " << stimulus.compare_count << "\n";
}

namespace {

// The driven bits, then the same sequence continued with its period.
std::function<int()> repeated(const Stimulus& stimulus) {
    auto index = std::make_shared<long>(0);
    return [stimulus, index]() {
        long n = (*index)++;
        long size = (long)stimulus.bits.size();
        if (n >= size) n = size - stimulus.period_bits + (n - size) % stimulus.period_bits;
        return stimulus.bits[n] ? 1 : -1;
    };
}

// The driven bits alone, the last level held after them.
std::function<int()> once(const Stimulus& stimulus) {
    auto index = std::make_shared<long>(0);
    return [stimulus, index]() {
        long n = std::min((*index)++, (long)stimulus.bits.size() - 1);
        return stimulus.bits[n] ? 1 : -1;
    };
}

}

Replay replay(const Params& params, Logic& logic, const Stimulus& stimulus, int ctle_code) {
    if (std::fabs(stimulus.ui_ps - params.ui_ps) > 1e-9) throw std::runtime_error("replay: stimulus and parameters differ in ui");

    // TRAINING
    TrainingSettings settings;
    settings.lane.source.ui_ps = params.ui_ps;
    settings.lane.source.offset_ps = stimulus.start_ps;
    settings.ctle_code = ctle_code;
    settings.prbs31 = false;
    settings.mission_words = 256;
    TrainingResult trained = train(params, logic, settings, repeated(stimulus));

    Replay result;
    result.codes = trained.codes_at_end;
    result.pi_code = trained.pi_code_at_end;
    result.locked = trained.locked;
    result.mission_mode = trained.mission_mode;
    result.lock_words = trained.lock_words;

    // REPLAY OF THE COMPARED BITS
    SourceSettings driver;
    driver.ui_ps = params.ui_ps;
    driver.offset_ps = stimulus.start_ps;
    Source source(driver, once(stimulus));
    const Response& response = params.response[result.codes.ctle];
    double rest = params.ctle_rest_mv[result.codes.ctle];
    double lag = peak_phase_ps(response) - params.ui_ps / 2;
    InstantTable table = unwrap_instants(params);

    std::vector<double> instants;
    std::vector<int> bits;
    double first_time = stimulus.start_ps + (stimulus.compare_first - 2) * params.ui_ps + lag;
    double last_time = stimulus.start_ps + (stimulus.compare_first + stimulus.compare_count + 2) * params.ui_ps + lag;
    long first_period = (long)std::floor(first_time / params.period_ps()) - 1;
    long last_period = (long)std::ceil(last_time / params.period_ps()) + 1;
    for (long period = first_period; period <= last_period; ++period)
        for (int latch : {even_data, odd_data}) {
            double t = sampling_instant_ps(table, latch, period, result.pi_code);
            long n = (long)std::floor((t - lag - stimulus.start_ps) / params.ui_ps);
            if (n < stimulus.compare_first || n >= stimulus.compare_first + stimulus.compare_count) continue;
            instants.push_back(t);
            bits.push_back(stimulus.bits[n]);
        }
    if (instants.empty()) throw std::runtime_error("replay: no sampling instant falls on a compared bit");

    // Waveform at the data-latch input around the instants, on a 0.25 ps grid.
    std::vector<double> time, volts;
    double from = std::max(0.0, *std::min_element(instants.begin(), instants.end()) - params.ui_ps);
    double to = *std::max_element(instants.begin(), instants.end()) + params.ui_ps;
    for (double t = from; t <= to; t += 0.25) {
        std::size_t count;
        const Bit* window = source.window(t - response.end_ps(), t - response.t0_ps, count);
        double y = ctle_output_mv(rest, response, window, count, t);
        time.push_back(t * 1e-12);
        volts.push_back(data_input_mv(params, result.codes, y) * 1e-3);
    }
    std::vector<double> instants_s;
    for (double t : instants) instants_s.push_back(t * 1e-12);
    result.eye = meas::sampled_eye(time, volts, bits, instants_s, params.ui_ps * 1e-12);
    result.eye_bits = (long)bits.size();
    return result;
}

}
