#include "meas/launch.h"

#include <cmath>
#include <limits>
#include <stdexcept>
#include <vector>

#include <gtest/gtest.h>

using namespace meas;

namespace {

const double ps = 1e-12;
const double step = 0.25 * ps;
const double tolerance = 0.02 * ps;

// A ramp from start to start + width, each one toggling the level.
struct Ramp {
    double start;
    double width;
};

double level(const std::vector<Ramp>& ramps, double high, double t) {
    double state = 0;
    for (const auto& ramp : ramps) {
        double target = state > 0 ? 0 : high;
        if (t >= ramp.start + ramp.width) {
            state = target;
            continue;
        }
        if (t > ramp.start) return state + (target - state) * (t - ramp.start) / ramp.width;
        break;
    }
    return state;
}

struct Bench {
    std::vector<double> time, clock, supply;
    std::vector<std::vector<double>> lines;
    std::vector<double> falls;
};

// Clock low at the start, rising at rises[k] and falling at falls[k], 20 ps edges centred on
// the crossings. Line i toggles at falls[k] + delays[i] on every cycle with (k + i) % 3 != 0.
Bench make_bench(const std::vector<double>& rises, const std::vector<double>& falls,
                 const std::vector<double>& delays, double supply = 0.7, double line_ramp = 10 * ps,
                 double clock_ramp = 20 * ps) {
    Bench bench;
    bench.falls = falls;
    std::vector<Ramp> clock_ramps;
    for (size_t k = 0; k < rises.size(); ++k) {
        clock_ramps.push_back({rises[k] - clock_ramp / 2, clock_ramp});
        clock_ramps.push_back({falls[k] - clock_ramp / 2, clock_ramp});
    }
    std::vector<std::vector<Ramp>> line_ramps(delays.size());
    for (size_t i = 0; i < delays.size(); ++i)
        for (size_t k = 0; k + 1 < falls.size(); ++k)
            if ((k + i) % 3 != 0) line_ramps[i].push_back({falls[k] + delays[i] - line_ramp / 2, line_ramp});

    double stop = falls.back() + 300 * ps;
    long points = std::lround(stop / step) + 1;
    bench.lines.assign(delays.size(), {});
    for (long n = 0; n < points; ++n) {
        double t = n * step;
        bench.time.push_back(t);
        bench.clock.push_back(level(clock_ramps, supply, t));
        bench.supply.push_back(supply);
        for (size_t i = 0; i < delays.size(); ++i) bench.lines[i].push_back(level(line_ramps[i], supply, t));
    }
    return bench;
}

// 500 ps clock, high for 200 ps, first rise at 300 ps.
Bench even_bench(const std::vector<double>& delays) {
    std::vector<double> rises, falls;
    for (int k = 0; k < 8; ++k) {
        rises.push_back((300 + 500 * k) * ps);
        falls.push_back((500 + 500 * k) * ps);
    }
    return make_bench(rises, falls, delays);
}

LaunchTiming measure(const Bench& bench) {
    return launch_timing(bench.time, bench.clock, bench.supply, bench.lines, bench.falls.front() - 50 * ps,
                         bench.falls.back() - 100 * ps);
}

std::vector<double> rising_delays() {
    std::vector<double> delays;
    for (int i = 0; i < 16; ++i) delays.push_back((12 + 5 * i) * ps);
    return delays;
}

}  // namespace

// KNOWN DELAYS
TEST(launch, delays_rising_with_line) {
    LaunchTiming timing = measure(even_bench(rising_delays()));
    EXPECT_NEAR(timing.delay_min, 12 * ps, tolerance);
    EXPECT_NEAR(timing.delay_max, 87 * ps, tolerance);
    EXPECT_EQ(timing.line_min, 0);
    EXPECT_EQ(timing.line_max, 15);
    EXPECT_NEAR(timing.period_min, 500 * ps, tolerance);
    EXPECT_NEAR(timing.period_max, 500 * ps, tolerance);
    EXPECT_NEAR(timing.high_min, 200 * ps, tolerance);
    EXPECT_NEAR(timing.high_max, 200 * ps, tolerance);
    for (long count : timing.line_changes) EXPECT_GE(count, 4);
}

TEST(launch, delays_falling_with_line) {
    std::vector<double> delays = rising_delays();
    std::vector<double> reversed(delays.rbegin(), delays.rend());
    LaunchTiming timing = measure(even_bench(reversed));
    EXPECT_NEAR(timing.delay_min, 12 * ps, tolerance);
    EXPECT_NEAR(timing.delay_max, 87 * ps, tolerance);
    EXPECT_EQ(timing.line_min, 15);
    EXPECT_EQ(timing.line_max, 0);
}

TEST(launch, every_change_counted) {
    std::vector<double> delays(3, 40 * ps);
    LaunchTiming timing = measure(even_bench(delays));
    // Falls at 500 to 3500 ps, changes after the first seven, window from 450 to 3400 ps.
    // Line i skips cycle k when (k + i) % 3 == 0.
    ASSERT_EQ(timing.line_changes.size(), 3u);
    EXPECT_EQ(timing.line_changes[0], 4);
    EXPECT_EQ(timing.line_changes[1], 5);
    EXPECT_EQ(timing.line_changes[2], 5);
    EXPECT_EQ(timing.changes, 14);
}

// CLOCK PERIOD AND HIGH TIME
TEST(launch, clock_jitter_both_orders) {
    std::vector<double> delays = {30 * ps, 55 * ps};
    for (int order = 0; order < 2; ++order) {
        std::vector<double> rises, falls;
        double rise = 300 * ps;
        for (int k = 0; k < 8; ++k) {
            bool long_cycle = (k + order) % 2 == 0;
            double high = (long_cycle ? 215 : 190) * ps;
            rises.push_back(rise);
            falls.push_back(rise + high);
            rise += (long_cycle ? 510 : 490) * ps;
        }
        Bench bench = make_bench(rises, falls, delays);
        LaunchTiming timing = measure(bench);
        EXPECT_NEAR(timing.high_min, 190 * ps, tolerance) << "order " << order;
        EXPECT_NEAR(timing.high_max, 215 * ps, tolerance) << "order " << order;
        // Rise to rise is 490 or 510 ps, fall to fall 485 or 515 ps.
        EXPECT_NEAR(timing.period_min, 485 * ps, tolerance) << "order " << order;
        EXPECT_NEAR(timing.period_max, 515 * ps, tolerance) << "order " << order;
        EXPECT_NEAR(timing.delay_min, 30 * ps, tolerance) << "order " << order;
        EXPECT_NEAR(timing.delay_max, 55 * ps, tolerance) << "order " << order;
    }
}

TEST(launch, timed_from_the_fall_not_the_rise) {
    // A short high phase puts every rise 100 ps before its fall, so a delay taken from the
    // rise would read 100 ps more.
    std::vector<double> rises, falls;
    for (int k = 0; k < 8; ++k) {
        rises.push_back((400 + 500 * k) * ps);
        falls.push_back((500 + 500 * k) * ps);
    }
    LaunchTiming timing = measure(make_bench(rises, falls, {25 * ps, 70 * ps}));
    EXPECT_NEAR(timing.delay_min, 25 * ps, tolerance);
    EXPECT_NEAR(timing.delay_max, 70 * ps, tolerance);
    EXPECT_NEAR(timing.high_min, 100 * ps, tolerance);
}

TEST(launch, threshold_follows_the_supply) {
    // At 0.6 V with slow clock edges, crossings at 0.35 V would move the delays by 3.3 ps.
    std::vector<double> rises, falls;
    for (int k = 0; k < 8; ++k) {
        rises.push_back((300 + 500 * k) * ps);
        falls.push_back((500 + 500 * k) * ps);
    }
    Bench bench = make_bench(rises, falls, {20 * ps, 45 * ps}, 0.6, 10 * ps, 40 * ps);
    LaunchTiming timing = measure(bench);
    EXPECT_NEAR(timing.delay_min, 20 * ps, tolerance);
    EXPECT_NEAR(timing.delay_max, 45 * ps, tolerance);
}

// BROKEN PREMISE
TEST(launch, change_beyond_half_period_fails) {
    std::vector<double> delays = rising_delays();
    delays[6] = 260 * ps;
    EXPECT_THROW(measure(even_bench(delays)), std::runtime_error);
    delays[6] = 240 * ps;
    EXPECT_NO_THROW(measure(even_bench(delays)));
}

TEST(launch, change_before_its_fall_fails) {
    std::vector<double> delays = rising_delays();
    delays[9] = -5 * ps;
    EXPECT_THROW(measure(even_bench(delays)), std::runtime_error);
}

TEST(launch, change_without_a_fall_on_both_sides_fails) {
    Bench bench = even_bench(rising_delays());
    for (size_t n = 0; bench.time[n] < 250 * ps; ++n) bench.lines[4][n] = 0.7;
    EXPECT_NO_THROW(launch_timing(bench.time, bench.clock, bench.supply, bench.lines, 300 * ps, 3400 * ps));
    EXPECT_THROW(launch_timing(bench.time, bench.clock, bench.supply, bench.lines, 10 * ps, 3400 * ps),
                 std::runtime_error);
}

TEST(launch, change_after_the_last_fall_takes_the_period_before) {
    // Line 3 last toggles 27 ps after the sixth fall, then once more after the last fall.
    auto shifted = [](double centre) {
        Bench bench = even_bench(rising_delays());
        double fall = bench.falls.back();
        auto& line = bench.lines[3];
        size_t first = 0;
        while (bench.time[first] < fall) ++first;
        double before = line[first];
        double target = before > 0.35 ? 0 : 0.7;
        for (size_t n = first; n < bench.time.size(); ++n) {
            double x = std::min(1.0, std::max(0.0, (bench.time[n] - (centre - 5 * ps)) / (10 * ps)));
            line[n] = before + (target - before) * x;
        }
        return bench;
    };

    Bench late = shifted(4100 * ps);
    LaunchTiming timing = launch_timing(late.time, late.clock, late.supply, late.lines, late.falls.front() - 50 * ps,
                                        late.falls.back() + 250 * ps);
    EXPECT_NEAR(timing.delay_max, 100 * ps, tolerance);
    EXPECT_EQ(timing.line_max, 3);

    Bench too_late = shifted(4260 * ps);
    EXPECT_THROW(launch_timing(too_late.time, too_late.clock, too_late.supply, too_late.lines,
                               too_late.falls.front() - 50 * ps, too_late.falls.back() + 290 * ps),
                 std::runtime_error);
}

// BAD INPUT
TEST(launch, bad_input_fails) {
    const Bench good = even_bench({30 * ps, 60 * ps});
    double start = 450 * ps, stop = 3400 * ps;
    EXPECT_NO_THROW(launch_timing(good.time, good.clock, good.supply, good.lines, start, stop));

    EXPECT_THROW(launch_timing(good.time, good.clock, good.supply, {}, start, stop), std::runtime_error);

    Bench bench = good;
    bench.lines[1].pop_back();
    EXPECT_THROW(launch_timing(bench.time, bench.clock, bench.supply, bench.lines, start, stop), std::runtime_error);

    bench = good;
    bench.lines[0][3000] = std::numeric_limits<double>::quiet_NaN();
    EXPECT_THROW(launch_timing(bench.time, bench.clock, bench.supply, bench.lines, start, stop), std::runtime_error);

    bench = good;
    bench.clock[5000] = std::numeric_limits<double>::infinity();
    EXPECT_THROW(launch_timing(bench.time, bench.clock, bench.supply, bench.lines, start, stop), std::runtime_error);

    bench = good;
    bench.supply[100] = 0;
    EXPECT_THROW(launch_timing(bench.time, bench.clock, bench.supply, bench.lines, start, stop), std::runtime_error);

    bench = good;
    bench.supply.resize(10);
    EXPECT_THROW(launch_timing(bench.time, bench.clock, bench.supply, bench.lines, start, stop), std::runtime_error);

    bench = good;
    std::swap(bench.time[2000], bench.time[2001]);
    EXPECT_THROW(launch_timing(bench.time, bench.clock, bench.supply, bench.lines, start, stop), std::runtime_error);

    EXPECT_THROW(launch_timing(good.time, good.clock, good.supply, good.lines, start, good.time.back() + ps),
                 std::runtime_error);
    EXPECT_THROW(launch_timing(good.time, good.clock, good.supply, good.lines, stop, start), std::runtime_error);
}

TEST(launch, stuck_clock_fails) {
    Bench bench = even_bench({30 * ps, 60 * ps});
    bench.clock.assign(bench.clock.size(), 0.7);
    EXPECT_THROW(launch_timing(bench.time, bench.clock, bench.supply, bench.lines, 450 * ps, 3400 * ps),
                 std::runtime_error);
}

TEST(launch, quiet_lines_fail) {
    Bench bench = even_bench({30 * ps, 60 * ps});
    for (auto& line : bench.lines) line.assign(line.size(), 0.0);
    EXPECT_THROW(launch_timing(bench.time, bench.clock, bench.supply, bench.lines, 450 * ps, 3400 * ps),
                 std::runtime_error);
}
