#include <sys/resource.h>

#include <array>
#include <cstdio>
#include <stdexcept>
#include <string>
#include <vector>

#include "lane/deck.h"
#include "lane/instants.h"
#include "lane/latency.h"
#include "lane/params.h"
#include "lane/responses.h"
#include "lane/spice.h"
#include "lane/thresholds.h"
#include "meas/wave.h"

namespace {

double cpu_seconds() {
    double total = 0;
    for (int who : {RUSAGE_SELF, RUSAGE_CHILDREN}) {
        rusage usage;
        getrusage(who, &usage);
        total += usage.ru_utime.tv_sec + usage.ru_stime.tv_sec + 1e-6 * (usage.ru_utime.tv_usec + usage.ru_stime.tv_usec);
    }
    return total;
}

// The data buffer's delay is a few picoseconds, so a search to 20 ps has room on both sides.
constexpr int max_buffer_lag_ps = 20;

template <size_t N>
std::vector<double> as_vector(const std::array<double, N>& values) {
    return std::vector<double>(values.begin(), values.end());
}

}  // namespace

int main() {
    try {
        lane::Corner corner = lane::corner_from_env();
        double start = cpu_seconds();

        // BLOCK DECKS
        lane::WalkPlan plan = lane::response_plan();
        std::vector<std::string> names{"responses", "buffers", "latency"};
        std::vector<std::string> decks{lane::response_deck(corner, plan), lane::buffer_deck(corner),
                                       lane::latency_deck(corner)};
        lane::run_ngspice_batch(corner.dir, names, decks, lane::search_jobs());
        double blocks_cpu = cpu_seconds() - start;

        lane::BlockParams params;
        params.corner = corner.name;
        params.vdd_v = corner.vdd;
        params.ui_ps = lane::ui * 1e12;
        params.response_step_ps = lane::response_step * 1e12;

        // RESPONSES AND BUFFERS
        meas::Wave walk = meas::read_wrdata(corner.dir + "/responses.txt");
        params.responses = lane::measure_responses(walk, plan);
        lane::FrontEndStatics statics = lane::measure_statics(corner.dir, corner.vdd);
        params.ctle_rest_mv = statics.rest_mv;
        params.buffer_data = statics.data;
        params.buffer_error = statics.error;
        lane::StaticCheck check = lane::check_static_transfer(walk, statics.data, plan.switches.front(),
                                                              plan.stop - 1e-12, max_buffer_lag_ps);
        std::vector<double> eyes;
        for (const auto& response : params.responses) eyes.push_back(lane::pulse_eye_mv(response, params.ui_ps));
        int best = lane::widest_eye_code(eyes);

        // SAMPLING INSTANTS
        double instants_start = cpu_seconds();
        lane::Instants instants = lane::sampling_instants(corner);
        double instants_cpu = cpu_seconds() - instants_start;
        params.instant_ps = {instants.data_even, instants.data_odd, instants.error_even, instants.error_odd};
        params.latch_lead_ps = instants.lead_ps;

        // LATENCY
        lane::Latency latency =
            lane::measure_latency(meas::read_wrdata(corner.dir + "/latency.txt"), instants.lead_ps * 1e-12, corner.vdd);
        params.latency_words = latency.words;

        // THRESHOLD TABLES
        // They are taken with cal on at the code that the responses favour.
        lane::SessionSettings settings;
        settings.ctle_code = best;
        double tables_start = cpu_seconds();
        lane::Tables tables = lane::measure_tables(corner, settings);
        double tables_cpu = cpu_seconds() - tables_start;
        params.fe_trim_mv = as_vector(tables.fe_trim_mv);
        params.dlev_mv = as_vector(tables.dlev_mv);
        for (int latch = 0; latch < 4; ++latch) params.threshold_mv[latch] = as_vector(tables.threshold_mv[latch]);
        params.cal_data_mv = tables.cal_data_mv;
        params.cal_error_mv = tables.cal_error_mv;

        lane::write_params(corner.dir + "/params.txt", params);

        // FIGURES
        for (int code = 0; code < lane::ctle_code_count; ++code)
            std::printf("blocks: ctle_code %d h0 %.2f mV, pulse eye %.2f mVppd, rest %.3f mV\n", code,
                        lane::main_cursor_mv(params.responses[code]), eyes[code], params.ctle_rest_mv[code]);
        std::printf("blocks: latency step at even position %d, %.1f ps from a sampling instant\n", latency.position,
                    latency.margin_ps);
        std::printf("blocks: wrote %s/params.txt\n", corner.dir.c_str());
        std::printf("ctle_code_best = %d\n", best);
        std::printf("h0_mv = %.3f\n", lane::main_cursor_mv(params.responses[best]));
        std::printf("data_buffer_gain = %.4f\n", lane::gain_at_zero(params.buffer_data));
        std::printf("error_buffer_gain = %.4f\n", lane::gain_at_zero(params.buffer_error));
        std::printf("data_buffer_static_error_mv = %.3f\n", check.rms_mv);
        std::printf("data_buffer_static_worst_mv = %.3f\n", check.worst_mv);
        std::printf("data_buffer_delay_ps = %.0f\n", check.lag_ps);
        std::printf("latency_words = %d\n", latency.words);
        std::printf("latency_words_latest = %d\n", latency.words_latest);
        std::printf("blocks_cpu_s = %.1f\n", blocks_cpu);
        std::printf("instants_cpu_s = %.1f\n", instants_cpu);
        std::printf("tables_cpu_s = %.1f\n", tables_cpu);
        std::printf("cpu_s = %.1f\n", cpu_seconds() - start);
        return 0;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "blocks: %s\n", error.what());
        return 1;
    }
}
