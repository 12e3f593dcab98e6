#include <sys/resource.h>
#include <sys/wait.h>
#include <unistd.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "lane/deck.h"
#include "lane/spice.h"
#include "lane/thresholds.h"
#include "offset/calibrate.h"
#include "offset/reach.h"

namespace {

// BENCH SETTINGS
constexpr double mismatch_sigma = 0.012;  // volts of threshold a device
const std::vector<int> all_seeds = {1001, 1002, 1003, 1004, 1005, 1006, 1007, 1008, 1009, 1010,
                                    1011, 1012, 1013, 1014, 1015, 1016, 1017, 1018, 1019, 1020};
constexpr int ctle_code = 6;
constexpr int range_low = 8;   // working range of the latch trims, as the logic resets it
constexpr int range_high = 56;
constexpr int max_jobs = 2;

// Front-end draws whose data-latch input is held against the fe_trim reach, and the case whose
// front end lies beyond it. The case has no draws, so that the last stage keeps the nominal range
// in which the target lies at every corner.
constexpr int reach_first_seed = 2001;
constexpr int reach_draws = 200;
constexpr double case_target_mv = -130;
constexpr double case_tolerance_mv = 3;
const char* const case_name = "fe_case";

std::string run_name(int seed) { return "seed" + std::to_string(seed); }

const char* start_note(int start) {
    if (start == 1) return " after a second start without the nodeset";
    if (start == 2) return " after a third start with 1 nS node shunts";
    return "";
}

std::string read_text(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error("cannot read " + path);
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

double children_cpu_seconds() {
    rusage usage{};
    getrusage(RUSAGE_CHILDREN, &usage);
    return usage.ru_utime.tv_sec + usage.ru_stime.tv_sec + 1e-6 * (usage.ru_utime.tv_usec + usage.ru_stime.tv_usec);
}

// SESSIONS IN WORKERS
// Each worker takes every jobs-th session; a session runs in its own process below the worker.
struct Job {
    std::string name;
    int seed;
    double mmsig;
    std::vector<offset::Alter> alters;
    bool ramp;
};

bool run_sessions(const lane::Corner& corner, const lane::SessionSettings& base, const std::vector<Job>& list, int jobs) {
    int count = (int)list.size();
    std::vector<pid_t> workers;
    std::fflush(nullptr);
    for (int worker = 0; worker < jobs; ++worker) {
        pid_t pid = fork();
        if (pid < 0) throw std::runtime_error("fork failed");
        if (pid == 0) {
            int status = 0;
            for (int index = worker; index < count; index += jobs) {
                lane::SessionSettings settings = base;
                settings.seed = list[index].seed;
                settings.mmsig = list[index].mmsig;
                settings.alters = list[index].alters;
                settings.ramp = list[index].ramp;
                auto calibrate = [&](const lane::Tables& tables) {
                    return offset::calibrate_with_logic(tables, corner.name, corner.vdd, ctle_code).codes;
                };
                try {
                    lane::measure_session(corner, settings, calibrate, list[index].name);
                } catch (const std::exception& error) {
                    std::fprintf(stderr, "offset: %s\n", error.what());
                    status = 1;
                }
            }
            std::fflush(nullptr);
            _exit(status);
        }
        workers.push_back(pid);
    }
    bool ok = true;
    for (pid_t pid : workers) {
        int status = 0;
        if (waitpid(pid, &status, 0) != pid || !WIFEXITED(status) || WEXITSTATUS(status) != 0) ok = false;
    }
    return ok;
}

// DAC TRANSFER
// Mean step over the working codes and the step across the carry into bit 5, in mV.
struct Transfer {
    double lsb_mv;
    double carry_mv;
};

Transfer transfer(const lane::CodeTable& table) {
    return {(table[range_high] - table[range_low]) / (range_high - range_low), table[32] - table[31]};
}

// BANDS WITHOUT MISMATCH
// The data samplers' bands at mid-range and at the ends of the working range.
int print_bands(const lane::Corner& corner, const lane::SeedRun& nominal, double nominal_cpu) {
    lane::SessionSettings settings;
    settings.ctle_code = ctle_code;
    settings.nominal = nominal.tables;
    settings.nodeset = nominal.nodeset;
    const std::vector<int> codes = {32, range_low, range_high};
    lane::BandRun run = lane::measure_bands(corner, settings, codes, "bands");
    std::vector<double> widest(codes.size(), 0);
    bool complete = true;
    for (size_t k = 0; k < codes.size(); ++k)
        for (int index = 0; index < 2; ++index) {
            const lane::Residual& flips = run.data[k][index];
            const char* name = lane::sampling_latch_names[index];
            if (!flips.measured) {
                std::printf("bands: %s at trim %d has a flip missing\n", name, codes[k]);
                complete = false;
                continue;
            }
            double width = lane::band_width_mv(flips);
            widest[k] = std::max(widest[k], width);
            std::printf("bands: %s at trim %d flips %+.2f up and %+.2f down, band %.2f mV\n", name, codes[k],
                        flips.rising_mv, flips.falling_mv, width);
        }
    std::printf("bands: ramp step %.2f mV at the latch input, session cpu %.1f s, nominal cpu %.1f s\n", run.step_mv,
                run.cpu_s, nominal_cpu);
    if (!complete) return 1;
    std::printf("band_mid_mv = %.2f\n", widest[0]);
    std::printf("band_low_code_mv = %.2f\n", widest[1]);
    std::printf("band_high_code_mv = %.2f\n", widest[2]);
    std::printf("bench_cpu_s = %.1f\n", nominal_cpu + run.cpu_s);
    return 0;
}

}  // namespace

int main(int argc, char** argv) {
    try {
        lane::Corner corner = lane::corner_from_env();

        // One part alone while working on the bench
        std::vector<int> seeds = all_seeds;
        std::string mode = argc == 2 ? argv[1] : "";
        bool bands_only = mode == "--bands";
        bool with_reach = argc == 1 || mode == "--reach";
        bool with_case = argc == 1 || mode == "--case";
        if (argc == 3 && std::string(argv[1]) == "--seed") seeds = {std::stoi(argv[2])};
        else if (mode == "--reach" || mode == "--case") seeds.clear();
        else if (argc != 1 && !bands_only)
            throw std::runtime_error("usage: offset_bench [--seed N | --bands | --reach | --case]");
        int seed_count = (int)seeds.size();
        int jobs = std::min(lane::search_jobs(), max_jobs);
        double cpu_before = children_cpu_seconds();

        // NOMINAL TABLES
        // Slopes, threshold shapes and the pad gain at this corner without mismatch.
        lane::SessionSettings nominal_settings;
        nominal_settings.ctle_code = ctle_code;
        lane::SeedRun nominal = lane::measure_session(corner, nominal_settings, nullptr, "nominal");
        for (int latch = 0; latch < lane::sampling_latches; ++latch) {
            const lane::CodeTable& threshold = nominal.tables.threshold_mv[latch];
            std::printf("nominal %s: threshold %+.2f at code 0, %+.2f at 8, %+.2f at 32, %+.2f at 56, %+.2f at 63 mV, "
                        "%zu anchors\n",
                        lane::sampling_latch_names[latch], threshold[0], threshold[range_low], threshold[32],
                        threshold[range_high], threshold[63], nominal.tables.anchors[latch].size());
        }
        std::printf("nominal: fe_trim %+.2f to %+.2f mV, dlev %.2f mV at code 63, pad gain %.3f and %.3f, cpu %.1f s\n",
                    nominal.tables.fe_trim_mv[0], nominal.tables.fe_trim_mv[63], nominal.tables.dlev_mv[63],
                    nominal.tables.pad_gain_data, nominal.tables.pad_gain_error, nominal.cpu_s);

        if (bands_only) return print_bands(corner, nominal, children_cpu_seconds() - cpu_before);

        int nominal_zero = offset::calibrate_with_logic(nominal.tables, corner.name, corner.vdd, ctle_code).codes.dlev;
        std::printf("nominal: the logic finds the error path's zero at dlev %d\n", nominal_zero);

        // FRONT END AGAINST THE FE_TRIM REACH
        // The data-latch input with cal on at fe_trim 32 and the fe_trim bit currents of each
        // draw, at one operating point of the bias block and the front end alone.
        offset::ReachSummary reach_summary;
        if (with_reach) {
            std::vector<int> reach_seeds;
            for (int k = 0; k < reach_draws; ++k) reach_seeds.push_back(reach_first_seed + k);
            double scan_before = children_cpu_seconds();
            auto draws = offset::scan_front_end(corner, ctle_code, reach_seeds, jobs, corner.dir + "/reach", mismatch_sigma);
            double slope = nominal.tables.data_input.slope;
            offset::ReachSummary summary = offset::summarise_reach(draws, slope);
            double zero_low = 1e9, zero_high = -1e9, reach_low = 1e9;
            for (const auto& draw : draws) {
                offset::Reach reach = offset::fe_reach(draw, slope);
                reach_low = std::min(reach_low, std::min(std::fabs(reach.at_low_mv - draw.data_mv),
                                                         std::fabs(reach.at_high_mv - draw.data_mv)));
                double zero = offset::error_zero_code(draw, nominal.tables.error_input.slope);
                zero_low = std::min(zero_low, zero);
                zero_high = std::max(zero_high, zero);
                if (!reach.inside)
                    std::printf("reach: draw %d puts %+.2f mV on the data-latch input at fe_trim 32, %+.2f at 0 and %+.2f "
                                "at 63, beyond the reach by %.2f mV\n",
                                draw.seed, draw.data_mv, reach.at_low_mv, reach.at_high_mv, -reach.margin_mv);
            }
            std::printf("reach: %d draws (seeds %d to %d) at %.0f mV sigma a device, data-latch input at fe_trim 32 "
                        "mean %+.2f mV, sigma %.2f mV\n",
                        summary.draws, reach_seeds.front(), reach_seeds.back(), 1e3 * mismatch_sigma, summary.mean_mv,
                        summary.sigma_mv);
            std::printf("reach: fe_trim moves the input at least %.2f mV from code 32; least margin %+.2f mV (draw %d); "
                        "%d beyond\n",
                        reach_low, summary.least_margin_mv, summary.least_seed, summary.beyond);
            std::printf("reach: error path's zero from dlev %.1f to %.1f; scan cpu %.1f s\n", zero_low, zero_high,
                        children_cpu_seconds() - scan_before);
            reach_summary = summary;
        }

        // CASE BEYOND THE FE_TRIM REACH
        // Every negative-input device of the CTLE stages and the data buffer shifted until the front
        // end puts the target on the data-latch input, then the whole calibration as for the seeds.
        std::vector<Job> list;
        for (int seed : seeds) list.push_back({run_name(seed), seed, mismatch_sigma, {}, true});
        if (with_case) {
            offset::FrontEndCase fe_case =
                offset::front_end_case(corner, ctle_code, case_target_mv, case_tolerance_mv, corner.dir + "/case");
            std::printf("case: the %zu devices on the negative inputs of both CTLE stages and the data buffer at %+.1f mV "
                        "of threshold, no other draw, put %+.2f mV on the data-latch input at fe_trim 32 (operating "
                        "point)\n",
                        fe_case.alters.size(), 1e3 * fe_case.shift_v, fe_case.data_mv);
            offset::PadGains gains =
                offset::front_end_pad_gains(corner, ctle_code, fe_case.alters, corner.dir + "/case/gain");
            std::printf("case: pad gain %.3f to the data latches and %.3f to the error latches at the operating point, "
                        "against %.3f and %.3f without mismatch\n",
                        gains.data, gains.error, nominal.tables.pad_gain_data, nominal.tables.pad_gain_error);

            // The data buffer is close to its full switch here, so a pad ramp barely moves the
            // latch input and the residual is not measured. The case ends with its codes.
            list.push_back({case_name, 1, 0.0, fe_case.alters, false});
        }

        lane::SessionSettings base;
        base.mmsig = mismatch_sigma;
        base.ctle_code = ctle_code;
        base.nominal = nominal.tables;
        base.nodeset = nominal.nodeset;

        std::printf("offset: %d seeds at %.0f mV sigma a device, ctle_code %d, %d at once\n", seed_count,
                    1e3 * mismatch_sigma, ctle_code, jobs);
        std::printf("offset: calibration by the Verilated rtl/lane_logic on the model with each seed's tables\n");
        bool all_ran = run_sessions(corner, base, list, jobs);

        // CASE RESULT
        // Its residuals are those its own tables predict at the codes found.
        lane::SeedRun case_run;
        if (with_case) {
            case_run = lane::parse_seed_run(read_text(corner.dir + "/" + std::string(case_name) + ".result"));
            const lane::Tables& tables = case_run.tables;
            const lane::Codes& codes = case_run.codes;
            std::printf("case: cal_data %+.2f mV at fe_trim 32 (transient), fe_trim %.3f mV/code, %+.2f at 0 and %+.2f "
                        "at 63\n",
                        tables.cal_data_mv, transfer(tables.fe_trim_mv).lsb_mv, tables.cal_data_mv + tables.fe_trim_mv[0],
                        tables.cal_data_mv + tables.fe_trim_mv[63]);
            std::printf("case: cpu %.1f s%s, codes fe_trim %d dlev %d trims %d %d %d %d%s\n", case_run.cpu_s,
                        start_note(case_run.start), codes.fe_trim, codes.dlev, codes.trim[0], codes.trim[1], codes.trim[2],
                        codes.trim[3], codes.cal_fail ? ", cal_fail raised" : "");
            for (int latch = 0; latch < lane::sampling_latches; ++latch) {
                bool data = latch == lane::even_data || latch == lane::odd_data;
                double input = data ? tables.cal_data_mv + tables.fe_trim_mv[codes.fe_trim]
                                    : tables.cal_error_mv - tables.dlev_mv[codes.dlev];
                std::printf("case %s: input %+.2f mV with cal on, threshold %+.2f mV at trim %d, table residual %+.2f mV\n",
                            lane::sampling_latch_names[latch], input, tables.threshold_mv[latch][codes.trim[latch]],
                            codes.trim[latch], input - tables.threshold_mv[latch][codes.trim[latch]]);
            }
        }
        if (seed_count == 0) {
            if (!all_ran) return 1;
            if (with_reach) std::printf("fe_beyond_reach = %d\n", reach_summary.beyond);
            if (with_case) std::printf("fe_case_cal_fail = %d\n", case_run.codes.cal_fail ? 1 : 0);
            return 0;
        }

        // RESULTS
        double worst_residual = 0, worst_raw = 0, least_range = 1e9, least_threshold = 1e9, cpu_sum = 0;
        int complete = 0, error_outside = 0;
        bool unmeasured = false;
        double worst_error_need = 0, worst_front_end = 0, least_fe_reach = 1e9, worst_hysteresis = 0;
        int unmeasured_count = 0;
        std::vector<lane::CodedBand> bands;
        for (int index = 0; index < seed_count; ++index) {
            std::string name = run_name(seeds[index]);
            lane::SeedRun run;
            try {
                run = lane::parse_seed_run(read_text(corner.dir + "/" + name + ".result"));
            } catch (const std::exception& error) {
                std::printf("seed %d: no result (%s)\n", seeds[index], error.what());
                continue;
            }
            const lane::Tables& tables = run.tables;
            const lane::Codes& codes = run.codes;
            cpu_sum += run.cpu_s;
            std::printf("seed %d: cpu %.1f s%s, codes fe_trim %d dlev %d trims %d %d %d %d%s\n", seeds[index], run.cpu_s,
                        start_note(run.start), codes.fe_trim, codes.dlev,
                        codes.trim[0], codes.trim[1], codes.trim[2], codes.trim[3], codes.cal_fail ? ", cal_fail raised" : "");
            Transfer fe = transfer(tables.fe_trim_mv);
            std::printf("seed %d: cal_data %+.2f mV, cal_error %+.2f mV at dlev 0, fe_trim %.3f mV/code (carry %+.3f), "
                        "dlev %.3f mV/code, searched at fe_trim %d and dlev %d\n",
                        seeds[index], tables.cal_data_mv, tables.cal_error_mv, fe.lsb_mv, fe.carry_mv,
                        (tables.dlev_mv[63] - tables.dlev_mv[0]) / 63, run.fe_levels.empty() ? -1 : run.fe_levels[0],
                        run.dlev_levels.empty() ? -1 : run.dlev_levels[0]);

            // ERROR-PATH ZERO
            // The error-latch input with cal on crosses zero at this dlev code; raw offsets and the
            // threshold range of the error latches are counted from there.
            double zero_code = -1;
            for (int code = 0; code < 63 && zero_code < 0; ++code) {
                double low = tables.cal_error_mv - tables.dlev_mv[code];
                double high = tables.cal_error_mv - tables.dlev_mv[code + 1];
                if (low * high <= 0 && low != high) zero_code = code + low / (low - high);
            }
            int zero_dlev = zero_code < 0 ? 0 : (int)std::lround(zero_code);
            double threshold_full = tables.dlev_mv[63] - tables.cal_error_mv;
            least_threshold = std::min(least_threshold, threshold_full);
            std::printf("seed %d: error-latch input crosses zero at dlev %.1f, threshold at dlev 63 %.2f mV from there "
                        "(%.2f mV from dlev %d held during calibration)\n",
                        seeds[index], zero_code, threshold_full, tables.dlev_mv[63] - tables.dlev_mv[codes.dlev], codes.dlev);

            for (int latch = 0; latch < lane::sampling_latches; ++latch) {
                const lane::CodeTable& threshold = tables.threshold_mv[latch];
                const lane::Residual& residual = run.residuals[latch];
                bool data = latch == lane::even_data || latch == lane::odd_data;
                double input = data ? tables.cal_data_mv + tables.fe_trim_mv[32]
                                    : tables.cal_error_mv - tables.dlev_mv[zero_dlev];
                double raw = input - threshold[32];
                double range = lane::trim_range_mv(threshold, range_low, range_high);
                Transfer trim = transfer(threshold);
                std::string flips = lane::fmt("flips %+.2f up", residual.rising_mv) + lane::fmt(" and %+.2f down", residual.falling_mv);
                if (!residual.measured) flips = "a flip not seen within the reach";
                std::printf("seed %d %s: residual %s mV at trim %d (%s, input at zero pad %+.2f), raw %+.2f mV, own offset %+.2f mV, "
                            "trim %.3f mV/code (carry %+.3f), range %.1f mV\n",
                            seeds[index], lane::sampling_latch_names[latch],
                            residual.measured ? lane::fmt("%+.2f", residual.residual_mv).c_str() : "not measured",
                            codes.trim[latch], flips.c_str(), residual.zero_input_mv, raw, threshold[32], trim.lsb_mv,
                            trim.carry_mv, range);
                if (residual.measured) {
                    double width = lane::band_width_mv(residual);
                    worst_hysteresis = std::max(worst_hysteresis, width);
                    bands.push_back({codes.trim[latch], width});
                }
                if (!residual.measured) ++unmeasured_count;
                worst_raw = std::max(worst_raw, std::fabs(raw));
                least_range = std::min(least_range, range);
                if (residual.measured)
                    worst_residual = std::max(worst_residual, std::fabs(residual.residual_mv));
                else
                    unmeasured = true;

                // Without a front-end trim of its own, each error-latch trim must also cancel the
                // front end's offset.
                if (!data) {
                    bool inside = input >= threshold[range_low] && input <= threshold[range_high];
                    worst_error_need = std::max(worst_error_need, std::fabs(raw));
                    if (!inside) ++error_outside;
                }
            }
            double fe_reach = std::min(tables.fe_trim_mv[0], -tables.fe_trim_mv[63]);
            worst_front_end = std::max(worst_front_end, std::fabs(tables.cal_data_mv));
            least_fe_reach = std::min(least_fe_reach, fe_reach);
            ++complete;
        }

        // A residual outside the ramp was not measured, so the ramp's reach stands as its floor.
        std::printf("offset: widest hysteresis between the rising and falling flips %.2f mV\n", worst_hysteresis);
        if (bands.empty()) {
            std::printf("offset: no latch flipped both ways, so no band exists\n");
            return 1;
        }
        lane::BandSummary band = lane::summarise_bands(bands);
        std::printf("offset: band %.2f mV at trim %d, the least code used, and %.2f mV at trim %d, the greatest\n",
                    band.least_code_mv, band.least_code, band.greatest_code_mv, band.greatest_code);
        if (unmeasured) {
            std::printf("offset: %d residuals lie beyond the +-%.1f mV ramp; residual_mv is that floor\n", unmeasured_count,
                        base.ramp_mv);
            worst_residual = std::max(worst_residual, base.ramp_mv);
        }
        std::printf("error path: %d of %d error latches need more than their working range at the dlev code nearest "
                    "zero threshold, worst raw %.2f mV\n",
                    error_outside, 2 * complete, worst_error_need);
        std::printf("data path: front-end offset at the data-latch input up to %.2f mV, fe_trim reach at least %.2f mV\n",
                    worst_front_end, least_fe_reach);
        double cpu_total = children_cpu_seconds() - cpu_before;
        std::printf("offset: session cpu %.1f s, bench cpu %.1f s\n", cpu_sum, cpu_total);
        if (!all_ran) {
            std::printf("offset: a session failed\n");
            return 1;
        }
        // RANGES AT THE CORNER
        // The trim and threshold ranges are the design's, taken on the tables without mismatch.
        // The least over the draws is printed beside them.
        double nominal_range = 1e9;
        for (int latch = 0; latch < lane::sampling_latches; ++latch)
            nominal_range = std::min(nominal_range, lane::trim_range_mv(nominal.tables.threshold_mv[latch], range_low, range_high));
        double nominal_threshold = nominal.tables.dlev_mv[63] - nominal.tables.cal_error_mv;
        std::printf("trim_range_seed_min_mv = %.2f\n", least_range);
        std::printf("threshold_full_seed_min_mv = %.2f\n", least_threshold);

        std::printf("residual_mv = %.3f\n", worst_residual);
        std::printf("band_widest_mv = %.2f\n", band.widest_mv);
        std::printf("band_least_code_mv = %.2f\n", band.least_code_mv);
        std::printf("band_greatest_code_mv = %.2f\n", band.greatest_code_mv);
        std::printf("seeds = %d\n", complete);
        std::printf("trim_range_mv = %.2f\n", nominal_range);
        std::printf("threshold_full_mv = %.2f\n", nominal_threshold);
        std::printf("raw_mv = %.2f\n", worst_raw);

        // FRONT END BEYOND THE FE_TRIM REACH
        if (with_reach) {
            std::printf("fe_draws = %d\n", reach_summary.draws);
            std::printf("fe_beyond_reach = %d\n", reach_summary.beyond);
            std::printf("fe_reach_sigma_mv = %.2f\n", reach_summary.sigma_mv);
            std::printf("fe_reach_margin_mv = %.2f\n", reach_summary.least_margin_mv);
        }
        if (with_case) {
            std::printf("fe_case_input_mv = %.2f\n", std::fabs(case_run.tables.cal_data_mv));
            std::printf("fe_case_cal_fail = %d\n", case_run.codes.cal_fail ? 1 : 0);
        }
        std::printf("bench_cpu_s = %.1f\n", cpu_total);
        return 0;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "offset: %s\n", error.what());
        return 1;
    }
}
