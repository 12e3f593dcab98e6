#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <map>
#include <sstream>
#include <stdexcept>
#include <string>

#include "lane/blocks.h"
#include "lane/deck.h"
#include "lane/lane_run.h"
#include "lane/responses.h"
#include "lane/seed_lane.h"
#include "lane/spice.h"
#include "meas/cpu.h"

namespace {

// The model program sits beside this one.
const char* const model_program = "build/bin/model";

// The handed code must sample within 2 codes of where the model sampled (DR7).
constexpr double instant_tolerance_ps = 2 * 125.0 / 64;

std::map<std::string, double> read_figures(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error("no output " + path);
    std::map<std::string, double> figures;
    std::string line;
    while (std::getline(in, line)) {
        size_t equals = line.find(" = ");
        if (equals == std::string::npos) continue;
        std::string name = line.substr(0, equals);
        std::string text = line.substr(equals + 3);
        char* end = nullptr;
        double value = std::strtod(text.c_str(), &end);
        if (end == text.c_str() || *end != '\0') throw std::runtime_error("unparsed line in " + path + ": " + line);
        figures[name] = value;
    }
    return figures;
}

double figure(const std::map<std::string, double>& figures, const std::string& name) {
    auto found = figures.find(name);
    if (found == figures.end()) throw std::runtime_error("the model printed no " + name);
    return found->second;
}

void run(const std::string& command) {
    std::fflush(stdout);
    int status = std::system(command.c_str());
    if (status != 0) throw std::runtime_error("failed: " + command);
}

// Distance of two instants on the clock circle, ps.
double circular_distance(double a, double b, double period) {
    return std::fabs(std::remainder(a - b, period));
}

}  // namespace

int main(int argc, char** argv) {
    try {
        std::string mode = argc > 1 ? argv[1] : "";
        if (mode != "model" && mode != "lane" && mode != "lane_load")
            throw std::runtime_error("usage: lane_bench model|lane|lane_load");
        lane::Corner corner = lane::corner_from_env();
        double start = meas::cpu_seconds();
        std::optional<lane::SeedLane> seed = lane::seed_lane_from_env(corner, mode);

        // BLOCKS
        lane::BlockRun blocks = lane::measure_blocks(corner);
        lane::print_blocks(blocks);
        std::string params = corner.dir + "/params.txt";
        if (seed) {
            params = corner.dir + "/params_seed.txt";
            lane::write_params(params, lane::seed_params(blocks.params, seed->run.tables, seed->nominal, seed->seed));
        }

        // MODEL BENCH
        if (mode == "model") {
            run(std::string(model_program) + " '" + params + "'");
            std::printf("bench_cpu_s = %.1f\n", meas::cpu_seconds() - start);
            return 0;
        }

        // CODES FROM THE LOGIC ON THE MODEL
        lane::LaneStimulus stimulus = lane::lane_stimulus();
        std::string stimulus_path = corner.dir + "/lane.stimulus";
        {
            std::ofstream out(stimulus_path);
            out << lane::stimulus_text(stimulus);
            if (!out) throw std::runtime_error("cannot write " + stimulus_path);
        }
        std::string replay_path = corner.dir + "/replay.txt";
        run(std::string(model_program) + " replay '" + params + "' '" + stimulus_path + "' > '" + replay_path + "'");
        auto replay = read_figures(replay_path);
        if (figure(replay, "locked") != 1 || figure(replay, "mission_mode") != 1)
            throw std::runtime_error("the logic did not lock on the model's replay");
        lane::LaneCodes codes;
        codes.ctle = (int)figure(replay, "ctle_code");
        codes.pi = (int)figure(replay, "pi_code");
        codes.fe_trim = (int)figure(replay, "fe_trim");
        codes.trim_de = (int)figure(replay, "trim_de");
        codes.trim_do = (int)figure(replay, "trim_do");
        codes.trim_ee = (int)figure(replay, "trim_ee");
        codes.trim_eo = (int)figure(replay, "trim_eo");
        codes.dlev = (int)figure(replay, "dlev");

        // TRANSISTOR LANE
        lane::LaneSettings settings;
        settings.step_load = mode == "lane_load";
        settings.launch_timing = mode == "lane_load";
        settings.latch_lead = blocks.params.latch_lead_ps * 1e-12;
        const auto& response = blocks.params.responses[codes.ctle];
        settings.front_delay = (lane::peak_time_ps(response) + blocks.params.buffer_delay_ps) * 1e-12 - lane::ui / 2;
        if (seed) settings.mismatch = seed->alters;
        lane::LaneResult lane_result = lane::run_lane(corner, codes, stimulus, settings, corner.dir + "/eye.txt");

        // COMPARISON WITH THE MODEL
        double model_eye = figure(replay, "eye_height_mv");
        double error_pct = 100 * std::fabs(model_eye - lane_result.eye_height_mv) / lane_result.eye_height_mv;
        double model_instant = figure(replay, "instant_de_ps");
        double instant_gap = circular_distance(lane_result.instant_even_ps, model_instant, 125.0);

        std::printf("ctle_code = %d\npi_code = %d\nfe_trim = %d\ntrim_de = %d\ntrim_do = %d\ntrim_ee = %d\n"
                    "trim_eo = %d\ndlev = %d\n", codes.ctle, codes.pi, codes.fe_trim, codes.trim_de, codes.trim_do,
                    codes.trim_ee, codes.trim_eo, codes.dlev);
        std::printf("latency_bits = %d\n", lane_result.latency_bits);
        std::printf("mean_deviation_mv = %.3f\n", lane_result.mean_deviation_mv);
        std::printf("clock_spacing_error_ps = %.3f\n", lane_result.clock_spacing_error_ps);
        std::printf("instant_even_ps = %.2f\nmodel_instant_even_ps = %.2f\ninstant_gap_ps = %.2f\n",
                    lane_result.instant_even_ps, model_instant, instant_gap);
        std::printf("least_die_supply_v = %.4f\n", lane_result.least_die_supply_v);
        std::printf("errors = %ld\nbits = %ld\n", lane_result.errors, lane_result.bits);
        if (mode == "lane") std::printf("energy_pj_per_bit = %.4f\n", lane_result.energy_pj_per_bit);
        std::printf("supply_ma = %.2f\n", lane_result.supply_ma);
        std::printf("eye_height_mv = %.2f\neye_width_ui = %.4f\n", lane_result.eye_height_mv, lane_result.eye_width_ui);
        std::printf("model_eye_height_mv = %.2f\nmodel_eye_width_ui = %.4f\n", model_eye, figure(replay, "eye_width_ui"));
        std::printf("eye_height_error_pct = %.2f\n", error_pct);
        if (settings.launch_timing) {
            const auto& launch = lane_result.launch;
            long data_changes = 0, err_changes = 0;
            for (int line = 0; line < 16; ++line) (line < 8 ? data_changes : err_changes) += launch.line_changes[line];
            std::printf("clk_to_data_min_ps = %.2f\nclk_to_data_max_ps = %.2f\n", launch.delay_min * 1e12,
                        launch.delay_max * 1e12);
            std::printf("clk_to_data_min_line = %d\nclk_to_data_max_line = %d\n", launch.line_min, launch.line_max);
            std::printf("data_changes = %ld\nerr_changes = %ld\n", data_changes, err_changes);
            std::printf("clk_2g_period_min_ps = %.2f\nclk_2g_period_max_ps = %.2f\n", launch.period_min * 1e12,
                        launch.period_max * 1e12);
            std::printf("clk_2g_high_min_ps = %.2f\nclk_2g_high_max_ps = %.2f\n", launch.high_min * 1e12,
                        launch.high_max * 1e12);
        }
        if (seed) lane::print_seed_lane(*seed, codes);
        std::printf("bench_cpu_s = %.1f\n", meas::cpu_seconds() - start);

        // DR6 AND DR7 CHECKS
        bool failed = false;
        if (std::fabs(lane_result.mean_deviation_mv) > 5.0) {
            std::printf("lane: mean differential at the termination %.2f mV from the PRBS7 mean\n", lane_result.mean_deviation_mv);
            failed = true;
        }
        if (std::fabs(lane_result.clock_spacing_error_ps) > 1.0) {
            std::printf("lane: latch clock crossings %.2f ps from 62.5 ps\n", lane_result.clock_spacing_error_ps);
            failed = true;
        }
        if (instant_gap > instant_tolerance_ps) {
            std::printf("lane: the handed code samples %.2f ps from the model's instant\n", instant_gap);
            failed = true;
        }
        return failed ? 1 : 0;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "lane: %s\n", error.what());
        return 1;
    }
}
