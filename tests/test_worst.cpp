#include <cstdlib>
#include <fstream>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include <gtest/gtest.h>
#include "lane/seed_lane.h"

namespace {

std::string case_text(const std::string& name) {
    std::ifstream in("tests/cases/" + name);
    if (!in) throw std::runtime_error("tests/cases/" + name + " is not readable");
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

std::string replaced(std::string text, const std::string& from, const std::string& to) {
    size_t at = text.find(from);
    if (at == std::string::npos) throw std::runtime_error("the case holds no '" + from + "'");
    return text.replace(at, from.size(), to);
}

lane::PrintedOffset offset(int seed, double raw_mv) {
    lane::PrintedOffset entry;
    entry.seed = seed;
    entry.raw_mv = raw_mv;
    return entry;
}

// PRINTED OFFSETS
// Printed offsets of three seeds
TEST(worst, parses_every_latch) {
    std::vector<lane::PrintedOffset> offsets = lane::printed_offsets(case_text("offset_output.txt"));
    ASSERT_TRUE(offsets.size() == 12) << "12 latches, got " + std::to_string(offsets.size());
    const lane::PrintedOffset& first = offsets.front();
    ASSERT_TRUE(first.seed == 2001 && first.latch == lane::even_data && first.trim == 31) << "seed 2001 de first";
    ASSERT_NEAR(first.raw_mv, -18.95, 1e-9) << "seed 2001 de raw";
    ASSERT_NEAR(first.residual_mv, 5.02, 1e-9) << "seed 2001 de residual";
    const lane::PrintedOffset& unmeasured = offsets[6];
    ASSERT_TRUE(unmeasured.seed == 2002 && unmeasured.latch == lane::even_error) << "seed 2002 ee seventh";
    ASSERT_TRUE(!unmeasured.measured && unmeasured.trim == 56) << "seed 2002 ee not measured at trim 56";
    ASSERT_NEAR(unmeasured.raw_mv, -13.61, 1e-9) << "seed 2002 ee raw";
}

// The largest raw offset, negative
TEST(worst, picks_largest_raw) {
    lane::PrintedOffset worst = lane::largest_raw(lane::printed_offsets(case_text("offset_output.txt")));
    ASSERT_TRUE(worst.seed == 2003 && worst.latch == lane::odd_data) << "seed 2003 do, got seed " + std::to_string(worst.seed);
    ASSERT_NEAR(worst.raw_mv, -61.37, 1e-9) << "its raw offset keeps its sign";
}

// The largest raw offset in both orders
TEST(worst, largest_in_both_orders) {
    std::vector<lane::PrintedOffset> offsets{offset(3001, 30.0), offset(3002, -40.0)};
    ASSERT_TRUE(lane::largest_raw(offsets).seed == 3002) << "second of two";
    std::swap(offsets[0], offsets[1]);
    ASSERT_TRUE(lane::largest_raw(offsets).seed == 3002) << "first of two";
    std::vector<lane::PrintedOffset> tied{offset(3005, 10.0), offset(3004, -10.0)};
    ASSERT_TRUE(lane::largest_raw(tied).seed == 3004) << "lower seed of a tie";
    std::swap(tied[0], tied[1]);
    ASSERT_TRUE(lane::largest_raw(tied).seed == 3004) << "lower seed of a tie, swapped";
    ASSERT_ANY_THROW(lane::largest_raw({})) << "an empty list";
}

// A garbled or short offset output fails
TEST(worst, bad_output_fails) {
    std::string text = case_text("offset_output.txt");
    ASSERT_ANY_THROW(lane::printed_offsets(replaced(text, "raw -18.95 mV", "raw -1x.95 mV"))) << "a garbled raw figure";
    ASSERT_ANY_THROW(lane::printed_offsets(replaced(text, "residual +3.52 mV", "residual +3,52 mV"))) << "a garbled residual";
    ASSERT_ANY_THROW(lane::printed_offsets(replaced(text, "raw_mv = 61.37", ""))) << "no raw_mv line";
    ASSERT_ANY_THROW(lane::printed_offsets(replaced(text, "raw_mv = 61.37", "raw_mv = 44.10"))) << "raw_mv against the lines";
    ASSERT_ANY_THROW(lane::printed_offsets(replaced(text, "seed 2003 do:", "seed 2003 de:"))) << "a latch listed twice";
    size_t start = text.find("seed 2003 do:");
    std::string missing = text.substr(0, start) + text.substr(text.find('\n', start) + 1);
    ASSERT_ANY_THROW(lane::printed_offsets(missing)) << "the worst line missing";
    ASSERT_ANY_THROW(lane::printed_offsets("raw_mv = 1.00\n")) << "no seed lines";
    ASSERT_ANY_THROW(lane::printed_offsets("")) << "an empty output";
}

// SESSION DRAWS
// Draws of a listing
TEST(worst, reads_listing) {
    std::map<std::string, double> draws = lane::listed_draws(case_text("seed_listing.txt"));
    ASSERT_TRUE(draws.size() == 5) << "5 devices, got " + std::to_string(draws.size());
    ASSERT_NEAR(draws.at("n.xbias.nin"), -2.169561666355122e-03, 1e-18) << "n.xbias.nin";
    ASSERT_NEAR(draws.at("n.xbias.nsink"), 1.975664281487879e-02, 1e-18) << "n.xbias.nsink";
    ASSERT_NEAR(draws.at("n.xdemux_error.xl3.nrp"), -1.25e-02, 1e-18) << "n.xdemux_error.xl3.nrp";
}

// A garbled listing fails
TEST(worst, bad_listing_fails) {
    std::string text = case_text("seed_listing.txt");
    ASSERT_ANY_THROW(lane::listed_draws(replaced(text, "4.000000000000000e-03", "4.0e-0x"))) << "a garbled draw";
    ASSERT_ANY_THROW(lane::listed_draws(replaced(text, "n.xbias.nsink", "n.xbias.nin"))) << "a device listed twice";
    ASSERT_ANY_THROW(lane::listed_draws("   352 : rc_cal cal_s cal 1k\n")) << "no draws";
}

// Session devices inside the lane
TEST(worst, maps_devices) {
    ASSERT_TRUE(lane::lane_device("n.xbias.nin") == "n.xlane.xbias.nin") << "bias";
    ASSERT_TRUE(lane::lane_device("n.xfront.xctle.x1.n1") == "n.xlane.xfront.xctle.x1.n1") << "front end";
    ASSERT_TRUE(lane::lane_device("n.xdemux_data.xl1.nrp") == "n.xlane.xdemux_data.xl1.nrp") << "data demux";
    ASSERT_TRUE(lane::lane_device("n.xclock_data.ntail") == "n.xlane.xclock.xbuf_data.ntail") << "data latch clock";
    ASSERT_TRUE(lane::lane_device("n.xclock_error.ninp") == "n.xlane.xclock.xbuf_error.ninp") << "error latch clock";
    ASSERT_ANY_THROW(lane::lane_device("n.xpi.nu1")) << "a block the session lacks";
    ASSERT_ANY_THROW(lane::lane_device("n.nfoo")) << "a top-level device";
}

// Alter lines
TEST(worst, writes_alters) {
    std::string lines = lane::mismatch_alters({{"n.xbias.nin", -2.169561666355122e-03}, {"n.xclock_error.ninp", 7.5e-3}});
    ASSERT_TRUE(lines == "alter @n.xlane.xbias.nin[delvtrand]=-2.169561666355122e-03\n"
                            "alter @n.xlane.xclock.xbuf_error.ninp[delvtrand]=7.500000000000000e-03\n") << "two lines, got " + lines;
    ASSERT_ANY_THROW(lane::mismatch_alters({{"n.xdivider.x1.n1", 0.01}})) << "a device outside the session";
}

// Listing deck of a moved session
TEST(worst, relocates_session) {
    std::string session = "* offset session\n"
                          ".include /old/run/seed2002.header.spice\n"
                          ".include /old/run/cells.spice\n"
                          ".include /repo/circuits/ctle.sp\n"
                          ".param mmsig=0.012\n"
                          ".include /old/run/nominal.nodeset\n"
                          "Vsup vdd_die 0 {vdd}\n"
                          ".end\n";
    std::string deck = lane::listing_deck(session, "/new");
    ASSERT_TRUE(deck.find(".include /new/seed2002.header.spice\n") != std::string::npos) << "header moved";
    ASSERT_TRUE(deck.find(".include /new/cells.spice\n") != std::string::npos) << "cells moved";
    ASSERT_TRUE(deck.find(".include /new/nominal.nodeset\n") != std::string::npos) << "nodeset moved";
    ASSERT_TRUE(deck.find(".include /repo/circuits/ctle.sp\n") != std::string::npos) << "circuits kept";
    ASSERT_TRUE(deck.find("/old/") == std::string::npos) << "nothing of the old folder";
    ASSERT_TRUE(deck.find(".control\nlisting expand\n") != std::string::npos) << "a listing";
    ASSERT_TRUE(deck.find("quit 0\n") != std::string::npos) << "a clean exit without an analysis";
    ASSERT_TRUE(deck.find(".end\n") == deck.size() - 5) << "one .end, at the end";
    ASSERT_ANY_THROW(lane::listing_deck("* deck\n.include /old/run/header.spice\n.end\n", "/new")) << "no seeded header";
}

// Alter lines in the lane deck
TEST(worst, places_alters) {
    lane::Corner corner;
    corner.name = "ss_cold";
    corner.header = "header.spice";
    corner.netlist = "cells.spice";
    corner.merged = "cells_merged.spice";
    corner.root = ".";
    corner.vdd = 0.665;
    lane::LaneCodes codes;
    lane::LaneStimulus stimulus = lane::lane_stimulus();
    std::string plain = lane::lane_deck(corner, codes, stimulus, true);
    ASSERT_TRUE(plain.find(".control\ntran ") != std::string::npos) << "the transient opens the control block";
    ASSERT_TRUE(plain.find("alter") == std::string::npos) << "no alter without a seed";
    std::string line = "alter @n.xlane.xbias.nin[delvtrand]=-2.169561666355122e-03\n";
    std::string seeded = lane::lane_deck(corner, codes, stimulus, true, line);
    ASSERT_TRUE(seeded.find(".control\n" + line + "tran ") != std::string::npos) << "alter ahead of the transient";
    ASSERT_TRUE(plain.find(".include cells.spice\n") != std::string::npos) << "the served cells without a seed";
    ASSERT_TRUE(seeded.find(".include cells.spice\n") != std::string::npos) << "the served cells with a seed";
    ASSERT_TRUE(seeded.size() == plain.size() + line.size()) << "nothing else changed";
}

// SEED PARAMETERS
// Seed parameters
TEST(worst, moves_buffers) {
    lane::BlockParams blocks;
    blocks.buffer_data = {{-100.0, 0.0, 100.0}, {-50.0, 0.0, 50.0}};
    blocks.buffer_error = {{-100.0, 0.0, 100.0}, {-30.0, 0.0, 30.0}};
    blocks.fe_trim_mv.assign(64, 0.0);
    lane::Tables seed, nominal;
    for (int code = 0; code < lane::dac_codes; ++code) {
        seed.fe_trim_mv[code] = -3.0 * (code - 32);
        seed.dlev_mv[code] = 4.5 * code;
        seed.threshold_mv[lane::odd_data][code] = 2.0 * code - 40.0;
    }
    seed.cal_data_mv = 20.0;
    nominal.cal_data_mv = 2.0;
    seed.cal_error_mv = 100.0;
    nominal.cal_error_mv = 130.0;
    lane::BlockParams params = lane::seed_params(blocks, seed, nominal, 1011);
    ASSERT_NEAR(params.buffer_data.y_mv[0], -32.0, 1e-12) << "data buffer moved up by 18 mV";
    ASSERT_NEAR(params.buffer_data.y_mv[2], 68.0, 1e-12) << "data buffer moved up by 18 mV at the top";
    ASSERT_NEAR(params.buffer_error.y_mv[1], -30.0, 1e-12) << "error buffer moved down by 30 mV";
    ASSERT_TRUE(params.buffer_data.x_mv == blocks.buffer_data.x_mv) << "CTLE levels kept";
    ASSERT_TRUE(params.fe_trim_mv.size() == 64 && params.fe_trim_mv[0] == 96.0) << "the seed's fe_trim table";
    ASSERT_TRUE(params.dlev_mv.size() == 64 && params.dlev_mv[63] == 283.5) << "the seed's dlev table";
    ASSERT_NEAR(params.threshold_mv[lane::odd_data][39], 38.0, 1e-12) << "the seed's do table";
    ASSERT_NEAR(params.cal_data_mv, 20.0, 1e-12) << "the seed's cal_data";
    ASSERT_NEAR(params.cal_error_mv, 100.0, 1e-12) << "the seed's cal_error";
    ASSERT_TRUE(!params.notes.empty() && params.notes.back().find("1011") != std::string::npos) << "a note names the seed";
}

// FROM THE ENVIRONMENT
// The offset run from the environment
TEST(worst, reads_environment) {
    lane::Corner corner;
    corner.name = "ss_cold";
    corner.dir = "build";
    unsetenv("LANE_OFFSET_RUN");
    ASSERT_TRUE(!lane::seed_lane_from_env(corner, "lane_load")) << "no seed without the variable";
    ASSERT_TRUE(!lane::seed_lane_from_env(corner, "lane")) << "the lane bench unchanged without it";
    setenv("LANE_OFFSET_RUN", "tests/cases/no_such_run", 1);
    ASSERT_ANY_THROW(lane::seed_lane_from_env(corner, "lane")) << "another mode";
    ASSERT_ANY_THROW(lane::seed_lane_from_env(corner, "lane_load")) << "a missing run";
    unsetenv("LANE_OFFSET_RUN");
}

}  // namespace
