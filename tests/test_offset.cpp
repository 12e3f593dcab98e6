#include <algorithm>
#include <array>
#include <cmath>
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "lane/thresholds.h"
#include "offset/calibrate.h"
#include "offset/reach.h"

namespace {

lane::BitCurrents binary_bits(double lsb) { return {lsb, 2 * lsb, 4 * lsb, 8 * lsb, 16 * lsb, 32 * lsb}; }

lane::CodeTable linear_table(double at_32, double per_code) {
    lane::CodeTable table{};
    for (int code = 0; code < lane::dac_codes; ++code) table[code] = at_32 + per_code * (code - 32);
    return table;
}

// A draw with distinct values everywhere, so a swapped field shows in the round trip.
lane::SeedRun sample_run() {
    lane::SeedRun run;
    lane::Tables& tables = run.tables;
    tables.fe_trim_mv = linear_table(0.0, -2.5);
    tables.dlev_mv = linear_table(73.6, 2.3);
    for (int latch = 0; latch < lane::sampling_latches; ++latch)
        tables.threshold_mv[latch] = linear_table(1.5 * latch - 2.0, 2.4 + 0.01 * latch);
    tables.cal_data_mv = 12.25;
    tables.cal_error_mv = -7.5;
    for (int dac = 0; dac < lane::dacs; ++dac) tables.bits[dac] = binary_bits(1e-5 * (dac + 1));
    tables.anchors[lane::odd_data] = {{1e-5, -3.25}, {2e-4, 40.5}};
    tables.anchors[lane::even_error] = {{-3e-5, 1.75}};
    tables.data_input = {72.5, -119000.0};
    tables.error_input = {40.25, -121000.0};
    tables.pad_gain_data = 0.368;
    tables.pad_gain_error = 0.2;
    run.nodeset = "build/run/nominal.nodeset";
    run.fe_levels = {62};
    run.dlev_levels = {40};
    run.calibrated = true;
    run.codes.fe_trim = 41;
    run.codes.dlev = 3;
    run.codes.trim = {{30, 31, 33, 34}};
    run.codes.cal_fail = true;
    run.residuals[lane::odd_data] = {true, 8.375, -17.25, -19.5, -9.875};
    run.cpu_s = 21.5;
    run.start = 2;
    return run;
}

}  // namespace

// DAC TRANSFER
TEST(offset, steered_current_of_binary_bits) {
    auto current = lane::steered_current(binary_bits(1e-6));
    ASSERT_NEAR(current[0], -63e-6, 1e-12) << "code 0 steers everything to the negative output";
    ASSERT_NEAR(current[63], 63e-6, 1e-12) << "code 63 steers everything to the positive output";
    ASSERT_NEAR(current[32], 1e-6, 1e-12) << "code 32 is one unit positive";
    ASSERT_NEAR(current[31], -1e-6, 1e-12) << "code 31 is one unit negative";
}

TEST(offset, steered_current_shows_the_carry) {
    lane::BitCurrents bits = binary_bits(1e-6);
    bits[5] = 40e-6;  // the 32-unit bit 8 units strong
    auto current = lane::steered_current(bits);
    ASSERT_NEAR(current[32] - current[31], 2 * 40e-6 - 2 * 31e-6, 1e-12) << "step across the carry";
    ASSERT_NEAR(current[31] - current[30], 2e-6, 1e-12) << "ordinary step";
    bits[2] = -1e-6;
    ASSERT_ANY_THROW(lane::steered_current(bits)) << "negative bit current";
}

TEST(offset, bit_current_read_from_the_bit_resistor) {
    ASSERT_TRUE(lane::bit_current_vector("xdemux_data.xte", 5) == "@r.xdemux_data.xte.rd5[i]")
            << "bit 5 of the even data trim";
    ASSERT_TRUE(lane::bit_current_vector("xfront.xdlev", 0) == "@r.xfront.xdlev.rd0[i]") << "bit 0 of dlev";
    ASSERT_ANY_THROW(lane::bit_current_vector("xfront.xdlev", 6)) << "bit 6";
    ASSERT_ANY_THROW(lane::bit_current_vector("xfront.xdlev", -1)) << "bit -1";
    ASSERT_ANY_THROW(lane::bit_current_vector("", 2)) << "no instance";
}

// INTERPOLATION
TEST(offset, interpolate_known_line_segments) {
    std::vector<lane::Anchor> anchors = {{0, 0}, {10, 20}, {20, 30}};
    ASSERT_NEAR(lane::interpolate(anchors, 5), 10, 1e-12) << "first segment";
    ASSERT_NEAR(lane::interpolate(anchors, 15), 25, 1e-12) << "second segment";
    ASSERT_NEAR(lane::interpolate(anchors, 25), 35, 1e-12) << "straight on past the last anchor";
    ASSERT_NEAR(lane::interpolate(anchors, -5), -10, 1e-12) << "straight on before the first anchor";
    std::vector<lane::Anchor> shuffled = {{20, 30}, {0, 0}, {10, 20}};
    ASSERT_NEAR(lane::interpolate(shuffled, 15), 25, 1e-12) << "order of the anchors does not matter";
}

TEST(offset, interpolate_merges_and_rejects) {
    std::vector<lane::Anchor> doubled = {{0, 0}, {10, 18}, {10, 22}};
    ASSERT_NEAR(lane::interpolate(doubled, 5), 10, 1e-12) << "anchors at one current count as their mean";
    ASSERT_ANY_THROW(lane::interpolate({{10, 1}, {10, 2}}, 3)) << "one distinct current";
    ASSERT_ANY_THROW(lane::interpolate({}, 3)) << "no anchors";
    ASSERT_ANY_THROW(lane::interpolate({{0, 0}, {1, NAN}}, 0.5)) << "anchor not finite";
}

TEST(offset, threshold_table_follows_the_current) {
    auto current = lane::steered_current(binary_bits(1e-6));
    auto table = lane::threshold_table({{-63e-6, -126}, {63e-6, 126}}, current);
    ASSERT_NEAR(table[0], -126, 1e-9) << "code 0";
    ASSERT_NEAR(table[32], 2, 1e-9) << "code 32";
    ASSERT_NEAR(table[63], 126, 1e-9) << "code 63";
}

TEST(offset, fit_line_known_answer) {
    lane::Line line = lane::fit_line({1, 2, 4}, {5, 7, 11});
    ASSERT_NEAR(line.intercept, 3, 1e-12) << "intercept";
    ASSERT_NEAR(line.slope, 2, 1e-12) << "slope";
    ASSERT_ANY_THROW(lane::fit_line({2, 2}, {1, 3})) << "equal x";
    ASSERT_ANY_THROW(lane::fit_line({1, 2}, {1})) << "unequal lengths";
    ASSERT_ANY_THROW(lane::fit_line({1}, {1})) << "one point";
}

// TRIM SEARCH
TEST(offset, trim_search_finds_the_highest_code_deciding_one) {
    // Threshold of code c at c mV: an input of 37.4 mV lies above codes up to 37.
    for (double input : {37.4, 36.6}) {
        lane::TrimSearch search;
        while (!search.done()) search.decide(input > search.trial() ? 1 : 0);
        ASSERT_TRUE(search.result() == (int)std::floor(input)) << "result for " + std::to_string(input);
        ASSERT_TRUE(!search.saturated()) << "not saturated";
    }
}

TEST(offset, trim_search_saturates_at_both_ends) {
    lane::TrimSearch high;
    while (!high.done()) high.decide(1);
    ASSERT_TRUE(high.result() == 63 && high.saturated()) << "every decision 1 ends at 63";
    lane::TrimSearch low;
    while (!low.done()) low.decide(0);
    ASSERT_TRUE(low.result() == 0 && low.saturated()) << "every decision 0 ends at 0";
}

TEST(offset, trim_search_in_a_window) {
    // 16 codes from 20: an input of 27.4 mV lies above codes up to 27.
    lane::TrimSearch search(20, 4);
    ASSERT_TRUE(search.trial() == 28) << "first trial in the middle of the window";
    int trials = 0;
    while (!search.done()) {
        search.decide(27.4 > search.trial() ? 1 : 0);
        ++trials;
    }
    ASSERT_TRUE(trials == 4 && search.result() == 27 && !search.saturated()) << "four trials end at 27";

    lane::TrimSearch above(20, 4);
    while (!above.done()) above.decide(1);
    ASSERT_TRUE(above.result() == 35 && above.saturated()) << "every decision 1 ends at the top of the window";
    lane::TrimSearch below(20, 4);
    while (!below.done()) below.decide(0);
    ASSERT_TRUE(below.result() == 20 && below.saturated()) << "every decision 0 ends at the bottom of the window";
    ASSERT_ANY_THROW(lane::TrimSearch(50, 4)) << "window past code 63";
    ASSERT_ANY_THROW(lane::TrimSearch(-1, 4)) << "window below code 0";
    ASSERT_ANY_THROW(lane::TrimSearch(0, 7)) << "seven bits";
}

TEST(offset, search_window_keeps_the_code_inside) {
    ASSERT_TRUE(lane::search_window(30, 4) == 23) << "code 30 at the middle of 23..38";
    ASSERT_TRUE(lane::search_window(3, 4) == 0) << "held at code 0";
    ASSERT_TRUE(lane::search_window(60, 4) == 48) << "held at code 63";
    ASSERT_TRUE(lane::search_window(40, 6) == 0) << "six bits cover every code";
    ASSERT_ANY_THROW(lane::search_window(30, 0)) << "no bits";
}

TEST(offset, trim_search_rejects_misuse) {
    lane::TrimSearch search;
    ASSERT_ANY_THROW(search.result()) << "result before the end";
    ASSERT_ANY_THROW(search.decide(2)) << "decision 2";
    while (!search.done()) search.decide(1);
    ASSERT_ANY_THROW(search.decide(1)) << "decision after the end";
}

// FLIPS
TEST(offset, flips_on_a_triangle) {
    // Up in 2 mV steps to +10, down to -10, up to 0, with a latch that flips up at 4.5 and down at -3.5.
    std::vector<lane::Sample> samples;
    int decision = 0;
    auto add = [&](double input) {
        if (input > 4.5) decision = 1;
        if (input < -3.5) decision = 0;
        samples.push_back({input, decision});
    };
    for (int i = 0; i <= 5; ++i) add(2.0 * i);
    for (int i = 4; i >= -5; --i) add(2.0 * i);
    for (int i = -4; i <= 0; ++i) add(2.0 * i);
    lane::Flips flips = lane::find_flips(samples);
    ASSERT_TRUE(flips.rising && flips.falling) << "both flips seen";
    ASSERT_NEAR(flips.rising_mv, 5.0, 1e-12) << "rising flip between 4 and 6";
    ASSERT_NEAR(flips.falling_mv, -3.0, 1e-12) << "falling flip between -2 and -4";
}

TEST(offset, flips_in_either_order) {
    std::vector<lane::Sample> falling_first = {{0, 1}, {-2, 1}, {-4, 0}, {-2, 0}, {0, 1}};
    lane::Flips a = lane::find_flips(falling_first);
    ASSERT_NEAR(a.falling_mv, -3, 1e-12) << "falling flip";
    ASSERT_NEAR(a.rising_mv, -1, 1e-12) << "rising flip after it";
    std::vector<lane::Sample> rising_only = {{0, 0}, {2, 0}, {4, 1}};
    lane::Flips b = lane::find_flips(rising_only);
    ASSERT_TRUE(b.rising && !b.falling) << "only a rising flip";
    ASSERT_NEAR(b.rising_mv, 3, 1e-12) << "rising flip";
}

TEST(offset, flips_reject_bad_samples) {
    ASSERT_ANY_THROW(lane::find_flips({{0, 0}})) << "one sample";
    ASSERT_ANY_THROW(lane::find_flips({{0, 0}, {1, 2}})) << "decision 2";
    ASSERT_ANY_THROW(lane::find_flips({{0, 0}, {NAN, 1}})) << "input not finite";
}

// TRIM RANGE
TEST(offset, trim_range_takes_the_smaller_side) {
    lane::CodeTable table = linear_table(0, 2.5);
    table[56] = 50;
    table[8] = -70;
    ASSERT_NEAR(lane::trim_range_mv(table, 8, 56), 50, 1e-12) << "upper side smaller";
    table[56] = 80;
    ASSERT_NEAR(lane::trim_range_mv(table, 8, 56), 70, 1e-12) << "lower side smaller";
    ASSERT_ANY_THROW(lane::trim_range_mv(table, 40, 56)) << "range not around code 32";
}

// HEADER
TEST(offset, header_seed_is_replaced) {
    std::string header = "* tt\n.include models.pm\n.option seed=1 reltol=1e-4\n.temp 25\n";
    std::string seeded = lane::reseeded_header(header, 1007);
    ASSERT_TRUE(seeded.find(".option seed=1007 reltol=1e-4\n") != std::string::npos) << "seed replaced, options kept";
    ASSERT_TRUE(seeded.find("seed=1 ") == std::string::npos) << "old seed gone";
    ASSERT_TRUE(seeded.find(".temp 25\n") != std::string::npos) << "other lines kept";
    ASSERT_ANY_THROW(lane::reseeded_header("* tt\n.temp 25\n", 3)) << "no seed line";
    ASSERT_ANY_THROW(lane::reseeded_header(".option seed=1\n.option seed=2\n", 3)) << "two seed lines";
}

// NODESET
TEST(offset, nodeset_from_the_initial_solution) {
    std::string log =
        "Circuit: * offset session\n"
        "Initial Transient Solution\n"
        "--------------------------\n"
        "Node                                   Voltage\n"
        "----                                   -------\n"
        "vdd_die                                    0.7\n"
        "n.xbias.nin#di                        0.35\n"
        "xdemux_data.e1p                      0.62125\n"
        "vsup#branch                         -0.025\n"
        "\n"
        "Source\tCurrent\n";
    std::string text = lane::nodeset_text(log);
    ASSERT_TRUE(text == ".nodeset v(vdd_die)=0.7\n.nodeset v(xdemux_data.e1p)=0.62125\n") << "nodeset lines: " + text;
    ASSERT_ANY_THROW(lane::nodeset_text("Circuit: * offset session\nNo. of Data Rows : 1\n")) << "no solution table";
    ASSERT_ANY_THROW(lane::nodeset_text("Initial Transient Solution\nNode Voltage\n---- ----\nvdd 0.7x\n"))
            << "garbled value";
}

// TEXT FORM
TEST(offset, seed_run_round_trip) {
    lane::SeedRun run = sample_run();
    lane::SeedRun back = lane::parse_seed_run(lane::seed_run_text(run));
    ASSERT_NEAR(back.tables.fe_trim_mv[0], 80, 1e-9) << "fe_trim at code 0";
    ASSERT_NEAR(back.tables.dlev_mv[63], 73.6 + 2.3 * 31, 1e-9) << "dlev at code 63";
    ASSERT_NEAR(back.tables.threshold_mv[lane::odd_error][40], 2.5 + 2.43 * 8, 1e-9) << "eo threshold at code 40";
    ASSERT_NEAR(back.tables.cal_data_mv, 12.25, 1e-12) << "cal_data";
    ASSERT_NEAR(back.tables.cal_error_mv, -7.5, 1e-12) << "cal_error";
    ASSERT_NEAR(back.tables.bits[lane::dlev_dac][5], 32 * 2e-5, 1e-15) << "dlev bit 5";
    ASSERT_TRUE(back.tables.anchors[lane::odd_data].size() == 2) << "two do anchors";
    ASSERT_NEAR(back.tables.anchors[lane::odd_data][1].input_mv, 40.5, 1e-12) << "second do anchor";
    ASSERT_TRUE(back.tables.anchors[lane::even_data].empty()) << "no de anchors";
    ASSERT_NEAR(back.tables.data_input.slope, -119000, 1e-6) << "data input slope";
    ASSERT_NEAR(back.tables.pad_gain_error, 0.2, 1e-12) << "error pad gain";
    ASSERT_TRUE(back.fe_levels == std::vector<int>{62} && back.dlev_levels == std::vector<int>{40}) << "levels";
    ASSERT_TRUE(back.codes.fe_trim == 41 && back.codes.dlev == 3) << "fe_trim and dlev codes";
    ASSERT_TRUE(back.codes.trim[0] == 30 && back.codes.trim[3] == 34) << "trim codes in latch order";
    ASSERT_TRUE(back.codes.cal_fail) << "cal_fail";
    ASSERT_TRUE(back.residuals[lane::odd_data].measured && !back.residuals[lane::even_data].measured)
            << "measured flags";
    ASSERT_NEAR(back.residuals[lane::odd_data].residual_mv, 8.375, 1e-12) << "do residual";
    ASSERT_NEAR(back.residuals[lane::odd_data].falling_mv, -19.5, 1e-12) << "do falling flip";
    ASSERT_NEAR(back.cpu_s, 21.5, 1e-12) << "cpu";
    ASSERT_TRUE(back.start == 2) << "third start";
    ASSERT_TRUE(back.nodeset == "build/run/nominal.nodeset") << "nodeset path";
}

TEST(offset, seed_run_rejects_garbled_text) {
    std::string text = lane::seed_run_text(sample_run());
    auto without = [&](const std::string& key) {
        size_t start = text.find(key + " ");
        size_t end = text.find('\n', start);
        return text.substr(0, start) + text.substr(end + 1);
    };
    ASSERT_ANY_THROW(lane::parse_seed_run(without("cal_data_mv"))) << "missing key";
    ASSERT_ANY_THROW(lane::parse_seed_run(text + "extra 1\n")) << "unknown key";
    ASSERT_ANY_THROW(lane::parse_seed_run(text + "cpu_s 3\n")) << "repeated key";
    ASSERT_ANY_THROW(lane::parse_seed_run(without("pad_gain") + "pad_gain 0.3\n")) << "wrong count";
    ASSERT_ANY_THROW(lane::parse_seed_run(without("cal_error_mv") + "cal_error_mv 1.5x\n")) << "not a number";
    ASSERT_ANY_THROW(lane::parse_seed_run(without("codes") + "codes 41.5 3 30 31 33 34 1\n")) << "code not whole";
    ASSERT_ANY_THROW(lane::parse_seed_run("")) << "empty text";
    ASSERT_ANY_THROW(lane::parse_seed_run(without("start") + "start 3\n")) << "start outside 0..2";
}

// HYSTERESIS BANDS
TEST(offset, band_width_known_answer) {
    lane::Residual flips;
    flips.measured = true;
    flips.rising_mv = -7.33;
    flips.falling_mv = -13.33;
    ASSERT_NEAR(lane::band_width_mv(flips), 6.0, 1e-12) << "rising less falling";
    flips.rising_mv = 2.5;
    flips.falling_mv = 4.0;
    ASSERT_NEAR(lane::band_width_mv(flips), -1.5, 1e-12) << "a swapped pair reads negative";
}

TEST(offset, band_width_rejects_a_missing_flip) {
    lane::Residual flips;
    flips.rising_mv = 3;
    ASSERT_ANY_THROW(lane::band_width_mv(flips)) << "not measured";
    flips.measured = true;
    flips.falling_mv = NAN;
    ASSERT_ANY_THROW(lane::band_width_mv(flips)) << "flip not finite";
}

TEST(offset, band_summary_in_both_orders) {
    std::vector<lane::CodedBand> bands = {{37, 6.0}, {12, 3.5}, {12, 4.25}, {50, 2.0}, {31, 9.5}, {50, 1.0}};
    for (int order = 0; order < 2; ++order) {
        lane::BandSummary summary = lane::summarise_bands(bands);
        ASSERT_NEAR(summary.widest_mv, 9.5, 1e-12) << "widest band, order " << order;
        ASSERT_TRUE(summary.least_code == 12) << "least code, order " << order;
        ASSERT_NEAR(summary.least_code_mv, 4.25, 1e-12) << "wider of the two at the least code, order " << order;
        ASSERT_TRUE(summary.greatest_code == 50) << "greatest code, order " << order;
        ASSERT_NEAR(summary.greatest_code_mv, 2.0, 1e-12) << "wider of the two at the greatest code, order " << order;
        std::reverse(bands.begin(), bands.end());
    }
}

TEST(offset, band_summary_rejects_bad_bands) {
    ASSERT_ANY_THROW(lane::summarise_bands({})) << "no bands";
    ASSERT_ANY_THROW(lane::summarise_bands({{64, 1.0}})) << "code 64";
    ASSERT_ANY_THROW(lane::summarise_bands({{-1, 1.0}})) << "code -1";
    ASSERT_ANY_THROW(lane::summarise_bands({{30, 1.0}, {31, NAN}})) << "width not finite";
}

TEST(offset, band_run_round_trip) {
    lane::BandRun run;
    run.codes = {32, 8, 56};
    for (int k = 0; k < 3; ++k) {
        std::array<lane::Residual, 2> pair;
        pair[0] = {true, 0, 5.5 + k, 0.75 - k, 0};
        pair[1] = {k != 1, 0, 4.25 + k, 1.5 - 2 * k, 0};
        run.data.push_back(pair);
    }
    run.step_mv = 0.8;
    run.cpu_s = 141.75;
    lane::BandRun back = lane::parse_band_run(lane::band_run_text(run));
    ASSERT_TRUE(back.codes == run.codes) << "codes in order";
    ASSERT_TRUE(back.data.size() == 3) << "three codes";
    ASSERT_NEAR(back.data[2][0].rising_mv, 7.5, 1e-12) << "even rising at code 56";
    ASSERT_NEAR(back.data[2][1].falling_mv, -2.5, 1e-12) << "odd falling at code 56";
    ASSERT_TRUE(!back.data[1][1].measured && back.data[1][0].measured) << "measured flags kept apart";
    ASSERT_NEAR(back.step_mv, 0.8, 1e-12) << "step";
    ASSERT_NEAR(back.cpu_s, 141.75, 1e-12) << "cpu";
}

TEST(offset, band_run_rejects_garbled_text) {
    const std::string good = "band 32 1 5.5 0.75 1 4.25 1.5\nstep_mv 0.8\ncpu_s 12\n";
    ASSERT_NO_THROW(lane::parse_band_run(good)) << "good text";
    ASSERT_ANY_THROW(lane::parse_band_run("step_mv 0.8\ncpu_s 12\n")) << "no band";
    ASSERT_ANY_THROW(lane::parse_band_run("band 32 1 5.5 0.75 1 4.25\nstep_mv 0.8\ncpu_s 12\n")) << "short band line";
    ASSERT_ANY_THROW(lane::parse_band_run("band 64 1 5.5 0.75 1 4.25 1.5\nstep_mv 0.8\ncpu_s 12\n")) << "code 64";
    ASSERT_ANY_THROW(lane::parse_band_run("band 32 2 5.5 0.75 1 4.25 1.5\nstep_mv 0.8\ncpu_s 12\n")) << "flag 2";
    ASSERT_ANY_THROW(lane::parse_band_run("band 32 1 5.5x 0.75 1 4.25 1.5\nstep_mv 0.8\ncpu_s 12\n")) << "not a number";
    ASSERT_ANY_THROW(lane::parse_band_run(good + "cpu_s 3\n")) << "repeated cpu";
    ASSERT_ANY_THROW(lane::parse_band_run(good + "width 3\n")) << "unknown key";
    ASSERT_ANY_THROW(lane::parse_band_run("band 32 1 5.5 0.75 1 4.25 1.5\ncpu_s 12\n")) << "no step";
}

// RESIDUAL FROM THE PAD
TEST(offset, residual_from_pad_known_answer) {
    lane::Flips pad;
    pad.rising = pad.falling = true;
    pad.rising_mv = 20;    // pad mV
    pad.falling_mv = -4;
    lane::Residual residual = lane::residual_from_pad(pad, 0.25);
    ASSERT_TRUE(residual.measured) << "both flips seen";
    ASSERT_NEAR(residual.rising_mv, 5, 1e-12) << "rising flip at the latch input";
    ASSERT_NEAR(residual.falling_mv, -1, 1e-12) << "falling flip at the latch input";
    ASSERT_NEAR(residual.residual_mv, -2, 1e-12) << "latch flips 2 mV above the input at zero pad";

    // A latch flipping below the input at zero pad has a positive residual.
    pad.rising_mv = -10;
    pad.falling_mv = -30;
    ASSERT_NEAR(lane::residual_from_pad(pad, 0.5).residual_mv, 10, 1e-12) << "sign of the residual";
}

TEST(offset, residual_from_pad_needs_both_flips_and_a_gain) {
    lane::Flips pad;
    pad.rising = true;
    pad.rising_mv = 8;
    lane::Residual residual = lane::residual_from_pad(pad, 0.3);
    ASSERT_TRUE(!residual.measured) << "falling flip missing";
    ASSERT_NEAR(residual.residual_mv, 0, 1e-12) << "no residual without both flips";
    ASSERT_ANY_THROW(lane::residual_from_pad(pad, 0)) << "zero gain";
    ASSERT_ANY_THROW(lane::residual_from_pad(pad, -0.3)) << "negative gain";
}

TEST(offset, ramp_leg_crosses_the_whole_reach) {
    // 136 mV of reach at 4.95 mV a step: 55 steps across and 4 to turn.
    ASSERT_TRUE(lane::ramp_leg_stops(4.95, 136, 32) == 59) << "leg across twice the reach";
    ASSERT_TRUE(lane::ramp_leg_stops(4.95, 20, 32) == 32) << "never fewer than the least";
    ASSERT_TRUE(lane::ramp_leg_stops(9.9, 136, 8) == 32) << "twice the step, half the stops";
    ASSERT_ANY_THROW(lane::ramp_leg_stops(0, 136, 32)) << "no step";
    ASSERT_ANY_THROW(lane::ramp_leg_stops(4.95, -1, 32)) << "negative reach";
}

TEST(offset, ramp_start_below_the_lowest_prediction) {
    ASSERT_NEAR(lane::ramp_start({0.010, -0.020, 0.005}, 0.004, 0.1), -0.024, 1e-12) << "lowest less the margin";
    ASSERT_NEAR(lane::ramp_start({-0.020, 0.010, 0.005}, 0.004, 0.1), -0.024, 1e-12) << "order does not matter";
    ASSERT_NEAR(lane::ramp_start({0.030, 0.050}, 0.004, 0.1), 0, 1e-12) << "never above zero";
    ASSERT_NEAR(lane::ramp_start({-0.5}, 0.004, 0.1), -0.1, 1e-12) << "never beyond the reach";
    ASSERT_NEAR(lane::ramp_start({}, 0.004, 0.1), 0, 1e-12) << "no prediction starts at zero";
    ASSERT_ANY_THROW(lane::ramp_start({NAN}, 0.004, 0.1)) << "prediction not finite";
    ASSERT_ANY_THROW(lane::ramp_start({0.01}, 0.004, 0)) << "no reach";
}

// CALIBRATION BY THE LOGIC
// Linear tables with known offsets: the front end shows +20 mV at the data latches and +3 mV at
// the error latches with dlev at code 32, each latch has its own offset, and every trim and DAC
// moves 2.5 mV a code. The error latches meet a zero input at dlev 28.8 and 34.8 with their trims
// at code 32, so the logic must hold dlev within a code of 31.8. It must land each latch within one
// step.
TEST(offset, logic_calibrates_linear_tables) {
    lane::Tables tables;
    tables.fe_trim_mv = linear_table(0, -2.5);
    for (int code = 0; code < lane::dac_codes; ++code) tables.dlev_mv[code] = 2.5 * code;
    const double offsets[lane::sampling_latches] = {6.0, -9.0, 11.0, -4.0};
    for (int latch = 0; latch < lane::sampling_latches; ++latch) tables.threshold_mv[latch] = linear_table(offsets[latch], 2.5);
    tables.cal_data_mv = 20;
    tables.cal_error_mv = 3 + tables.dlev_mv[32];
    offset::LogicCalibration result = offset::calibrate_with_logic(tables, "tt", 0.7, 6);
    ASSERT_TRUE(result.finished) << "offset step ended";
    const lane::Codes& codes = result.codes;
    ASSERT_TRUE(std::fabs(codes.dlev - 31.8) <= 1.0)
            << "dlev held at the error path's zero, got " + std::to_string(codes.dlev);
    double data_input = tables.cal_data_mv + tables.fe_trim_mv[codes.fe_trim];
    double error_input = tables.cal_error_mv - tables.dlev_mv[codes.dlev];
    for (int latch = 0; latch < lane::sampling_latches; ++latch) {
        double input = latch < 2 ? data_input : error_input;
        double residual = input - tables.threshold_mv[latch][codes.trim[latch]];
        ASSERT_TRUE(std::fabs(residual) <= 2.5)
                << std::string(lane::sampling_latch_names[latch]) + " residual " + std::to_string(residual) + " mV";
    }
    ASSERT_TRUE(!codes.cal_fail) << "no cal_fail";
}

// FE_TRIM REACH
// Binary bits of 10 uA and -100 mV per mA: from code 32 the input moves +64 mV at code 0 and
// -62 mV at code 63.
namespace {

offset::FrontEndDraw front_end_draw(int seed, double data_mv) {
    offset::FrontEndDraw draw;
    draw.seed = seed;
    draw.data_mv = data_mv;
    draw.fe_bits = binary_bits(10e-6);
    draw.dlev_bits = binary_bits(10e-6);
    return draw;
}

constexpr double reach_slope = -100000.0;  // mV per ampere of steered current

}  // namespace

TEST(offset, fe_reach_known_answer) {
    offset::Reach reach = offset::fe_reach(front_end_draw(1, -50), reach_slope);
    ASSERT_NEAR(reach.at_low_mv, 14.0, 1e-9) << "input at fe_trim 0";
    ASSERT_NEAR(reach.at_high_mv, -112.0, 1e-9) << "input at fe_trim 63";
    ASSERT_NEAR(reach.margin_mv, 14.0, 1e-9) << "margin on the near side";
    ASSERT_TRUE(reach.inside) << "inside";
}

TEST(offset, fe_reach_beyond_either_end) {
    offset::Reach low = offset::fe_reach(front_end_draw(2, -80), reach_slope);
    ASSERT_NEAR(low.margin_mv, -16.0, 1e-9) << "16 mV beyond code 0";
    ASSERT_TRUE(!low.inside) << "beyond code 0";
    offset::Reach high = offset::fe_reach(front_end_draw(3, 70), reach_slope);
    ASSERT_NEAR(high.at_high_mv, 8.0, 1e-9) << "input at fe_trim 63";
    ASSERT_NEAR(high.margin_mv, -8.0, 1e-9) << "8 mV beyond code 63";
    ASSERT_TRUE(!high.inside) << "beyond code 63";
    offset::Reach reversed = offset::fe_reach(front_end_draw(4, 70), -reach_slope);
    ASSERT_NEAR(reversed.margin_mv, -6.0, 1e-9) << "a slope of the other sign reaches the other way";
}

TEST(offset, fe_reach_rejects_a_bad_slope) {
    ASSERT_ANY_THROW(offset::fe_reach(front_end_draw(1, 0), 0.0)) << "zero slope";
    ASSERT_ANY_THROW(offset::fe_reach(front_end_draw(1, 0), std::nan(""))) << "slope not a number";
}

TEST(offset, reach_summary_in_both_orders) {
    std::vector<offset::FrontEndDraw> draws = {front_end_draw(11, -10), front_end_draw(12, 10),
                                               front_end_draw(13, -80), front_end_draw(14, 70)};
    for (int order = 0; order < 2; ++order) {
        if (order == 1) std::reverse(draws.begin(), draws.end());
        offset::ReachSummary summary = offset::summarise_reach(draws, reach_slope);
        ASSERT_TRUE(summary.draws == 4) << "draws";
        ASSERT_TRUE(summary.beyond == 2) << "two beyond";
        ASSERT_NEAR(summary.least_margin_mv, -16.0, 1e-9) << "least margin";
        ASSERT_TRUE(summary.least_seed == 13) << "least margin's draw";
        ASSERT_NEAR(summary.mean_mv, -2.5, 1e-9) << "mean";
        ASSERT_NEAR(summary.sigma_mv, std::sqrt((56.25 + 156.25 + 6006.25 + 5256.25) / 3), 1e-9) << "sample sigma";
    }
    ASSERT_ANY_THROW(offset::summarise_reach({front_end_draw(1, 0)}, reach_slope)) << "one draw";
}

TEST(offset, error_zero_code_known_answer) {
    // +32 mV at code 32 and 1 mV a code: the error-latch input crosses zero 32 codes up, at 64,
    // which is beyond. At -20 mV it crosses 20 codes down.
    offset::FrontEndDraw draw = front_end_draw(1, 0);
    const double per_code = -0.5 / 10e-6;  // mV per ampere, two units a code
    draw.error_mv = -20;
    ASSERT_NEAR(offset::error_zero_code(draw, per_code), 12.0, 1e-9) << "zero 20 codes below 32";
    draw.error_mv = 20;
    ASSERT_NEAR(offset::error_zero_code(draw, per_code), 52.0, 1e-9) << "zero 20 codes above 32";
    draw.error_mv = 40;
    ASSERT_NEAR(offset::error_zero_code(draw, per_code), 64.0, 1e-9) << "beyond code 63";
    draw.error_mv = -40;
    ASSERT_NEAR(offset::error_zero_code(draw, per_code), -1.0, 1e-9) << "below code 0";
    ASSERT_ANY_THROW(offset::error_zero_code(draw, 0.0)) << "zero slope";
}

TEST(offset, front_end_log_read) {
    std::string log = "Circuit: * front end of draw 2001\n"
                      "data_mv = -2.772050819e+01\n"
                      "error_mv = 1.2376191889e+02\n";
    for (int bit = 0; bit < 6; ++bit) {
        log += "fe_bit" + std::to_string(bit) + " = " + std::to_string((bit + 1) * 1e-5) + "\n";
        log += "dl_bit" + std::to_string(bit) + " = " + std::to_string((bit + 1) * 2e-5) + "\n";
    }
    offset::FrontEndDraw draw = offset::read_front_end_log(log, 2001);
    ASSERT_TRUE(draw.seed == 2001) << "seed";
    ASSERT_NEAR(draw.data_mv, -27.7205, 1e-4) << "data-latch input";
    ASSERT_NEAR(draw.error_mv, 123.762, 1e-3) << "error-latch input";
    ASSERT_NEAR(draw.fe_bits[5], 6e-5, 1e-12) << "fe_trim bit 5";
    ASSERT_NEAR(draw.dlev_bits[0], 2e-5, 1e-12) << "dlev bit 0";

    std::string missing = log.substr(0, log.find("error_mv")) + log.substr(log.find("fe_bit0"));
    ASSERT_ANY_THROW(offset::read_front_end_log(missing, 1)) << "error-latch input missing";
    ASSERT_ANY_THROW(offset::read_front_end_log(log + "data_mv = 1.0\n", 1)) << "printed twice";
    std::string garbled = log;
    garbled.replace(garbled.find("-2.772050819e+01"), 16, "nan");
    ASSERT_ANY_THROW(offset::read_front_end_log(garbled, 1)) << "not a number";
}

TEST(offset, front_end_deck_draws_and_alters) {
    lane::Corner corner;
    corner.netlist = "/run/cells.spice";
    corner.root = "/project";
    corner.vdd = 0.7;
    std::string header = "* tt\n.option seed=1\n.temp 25\n";
    std::string deck = offset::front_end_deck(corner, header, 2007, 0.012, 6, {{"n.xfront.xbuf_data.n2", 0.1}});
    ASSERT_TRUE(deck.find(".option seed=2007\n") != std::string::npos) << "the draw's seed";
    ASSERT_TRUE(deck.find("alter @n.xfront.xbuf_data.n2[delvtrand]=1.000000e-01\n") != std::string::npos) << "alter";
    ASSERT_TRUE(deck.find("alter @") < deck.find("\nop\n")) << "alter ahead of the analysis";
    ASSERT_TRUE(deck.find("Vc_cal cal_s 0 {vdd}") != std::string::npos) << "cal on";
    ASSERT_TRUE(deck.find("Vc_c1 c1_s 0 {vdd}") != std::string::npos && deck.find("Vc_c0 c0_s 0 0") != std::string::npos)
            << "CTLE code 6";
    ASSERT_TRUE(deck.find("Vc_fe5 fe5_s 0 {vdd}") != std::string::npos && deck.find("Vc_fe4 fe4_s 0 0") != std::string::npos)
            << "fe_trim 32";
    ASSERT_TRUE(deck.find("echo ANALYSIS DONE") != std::string::npos) << "end marker";
    std::string gain_deck = offset::front_end_deck(corner, header, 2007, 0, 6, {}, false, 10);
    ASSERT_TRUE(gain_deck.find("Vc_cal cal_s 0 0\n") != std::string::npos) << "cal off";
    ASSERT_TRUE(deck.find(".param mmsig=0.012\n") != std::string::npos && gain_deck.find(".param mmsig=0\n") != std::string::npos)
            << "draws at 12 mV, and none";
    ASSERT_TRUE(gain_deck.find("Vpad_p pad_p 0 0.565000\n") != std::string::npos &&
                gain_deck.find("Vpad_n pad_n 0 0.555000\n") != std::string::npos)
            << "10 mV differential about 0.8 vdd, positive leg high";
    ASSERT_TRUE(deck.find("Vpad_p pad_p 0 0.560000\n") != std::string::npos) << "no differential by default";
    ASSERT_ANY_THROW(offset::front_end_deck(corner, header, 1, 0.012, 6, {{"n.xfront.xbuf_data.n2", std::nan("")}}))
            << "alter not a number";
    ASSERT_ANY_THROW(offset::front_end_deck(corner, "* no seed\n", 1, 0.012, 6, {})) << "header without a seed";
}

TEST(offset, negative_input_devices_found) {
    std::string cells = ".subckt ctle_stage inp inn outp outn c0 c1 c2 vbn_cs vdd vss\n"
                        "N1 outn inp sp vss nmos_lvt l=20n nfin=48\n"
                        "N2 outp inn sn vss nmos_lvt l=20n nfin=48\n"
                        ".ends ctle_stage\n"
                        ".subckt cml_buffer inp inn outp outn vbn_cs vdd vss k=10 m=2\n"
                        "N1a outn inp s vss nmos_lvt l=20n nfin={3*k}\n"
                        "N2a outp inn s vss nmos_lvt l=20n nfin={3*k}\n"
                        "N2b outp INN s vss nmos_lvt l=20n nfin={3*k} $ unit\n"
                        "N3 s vbn_cs vss vss nmos_lvt l=20n nfin={16*k}\n"
                        ".ends cml_buffer\n";
    std::vector<std::string> devices = offset::negative_input_devices(cells);
    const std::vector<std::string> expected = {"n.xfront.xbuf_data.n2a", "n.xfront.xbuf_data.n2b",
                                               "n.xfront.xctle.x1.n2", "n.xfront.xctle.x2.n2"};
    ASSERT_TRUE(devices == expected) << "the buffer's two units and each CTLE stage's device";
    std::string no_buffer = cells.substr(0, cells.find(".subckt cml_buffer"));
    ASSERT_ANY_THROW(offset::negative_input_devices(no_buffer)) << "no cml_buffer";
    std::string none = cells;
    none.replace(none.find("N2 outp inn"), 11, "N2 outp inp");
    ASSERT_ANY_THROW(offset::negative_input_devices(none)) << "no CTLE device on inn";
}
