#include <cmath>
#include <cstdio>
#include <exception>
#include <filesystem>
#include <fstream>
#include <string>

#include "channel/pulse.h"

namespace fs = std::filesystem;

static int usage() {
    std::fprintf(stderr,
                 "usage: channel_check pulse CHANNEL.inc FOLDER\n"
                 "       channel_check loss CHANNEL.inc FOLDER TABLE\n");
    return 2;
}

static int pulse(const std::string& include, const std::string& dir) {
    channel::Stimulus stimulus;
    channel::Sweep sweep;
    channel::PulseRun run = channel::pulse_run(include, dir, stimulus, sweep);

    double launched = stimulus.start + 0.5 * stimulus.edge + 0.5 * stimulus.unit;
    size_t peak = channel::peak_index(run.transient);
    double from = run.times[peak] - 2.0 * stimulus.unit;
    double to = run.times[peak] + 8.0 * stimulus.unit;
    channel::Comparison comparison = channel::compare(run.times, run.transient, run.predicted, from, to);
    channel::Cursors cursors = channel::cursors(run.times, run.transient, comparison.peak_time, stimulus.unit);

    std::ofstream table(dir + "/pulse.dat");
    table << "# time_ps transient_mv predicted_mv\n";
    for (size_t i = 0; i < run.times.size(); ++i)
        table << run.times[i] * 1e12 << " " << run.transient[i] * 1e3 << " " << run.predicted[i] * 1e3 << "\n";

    double error_pct = 100.0 * std::fabs(comparison.worst_error) / comparison.peak;
    std::printf("loss_db = %.3f\n", run.loss_8g_db);
    std::printf("pulse_peak_mv = %.2f\n", comparison.peak * 1e3);
    std::printf("peak_delay_ps = %.1f\n", (comparison.peak_time - launched) * 1e12);
    std::printf("pre_cursor = %.4f\n", cursors.pre);
    std::printf("post_cursor1 = %.4f\n", cursors.post1);
    std::printf("post_cursor2 = %.4f\n", cursors.post2);
    std::printf("worst_error_pct = %.3f\n", error_pct);
    std::printf("worst_error_at_ps = %.1f\n", (comparison.worst_time - comparison.peak_time) * 1e12);
    if (error_pct > 100.0 * channel::agreement) {
        std::printf("FAIL transient pulse differs from the S21 prediction by %.2f%% of the peak\n", error_pct);
        return 1;
    }
    return 0;
}

static int loss(const std::string& include, const std::string& dir, const std::string& path) {
    channel::LossCurve curve = channel::loss_curve(include, dir, 1e8, 2e10, 50);
    std::ofstream table(path);
    if (!table) throw std::runtime_error("cannot write " + path);
    table << "# freq_ghz loss_db\n";
    for (size_t i = 0; i < curve.freqs.size(); ++i) table << curve.freqs[i] * 1e-9 << " " << curve.loss_db[i] << "\n";
    std::printf("loss_db = %.3f\n", curve.loss_8g_db);
    return 0;
}

int main(int argc, char** argv) {
    if (argc < 4) return usage();
    std::string mode = argv[1];
    try {
        std::string include = fs::absolute(argv[2]).string();
        if (!fs::exists(include)) throw std::runtime_error("no channel " + include);
        std::string dir = argv[3];
        fs::create_directories(dir);
        if (mode == "pulse" && argc == 4) return pulse(include, dir);
        if (mode == "loss" && argc == 5) return loss(include, dir, argv[4]);
        return usage();
    } catch (const std::exception& error) {
        std::fprintf(stderr, "channel_check: %s\n", error.what());
        return 1;
    }
}
