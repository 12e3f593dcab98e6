#pragma once
#include <string>
#include <vector>

#include "lane/spice.h"
#include "meas/launch.h"

namespace lane {

// Codes that the logic hands to the transistor lane.
struct LaneCodes {
    int ctle = 0;
    int pi = 0;
    int fe_trim = 32;
    int trim_de = 32;
    int trim_do = 32;
    int trim_ee = 32;
    int trim_eo = 32;
    int dlev = 32;
};

// PRBS7 STIMULUS
// The driver legs sit at the common mode for the operating point and the first prbs_hold_bits,
// then carry PRBS7 from its default seed. Bits from compare_first on are compared and form
// the eye.
// The alignment needs the word that holds received bit delay_min + 158, which is captured at
// most 150 UI after the first compared bit reaches the data latch. With the front end's 17.4
// UI at tt, the tail ends the run 3.6 UI after that bound (187 UI, where 24 tail bits ran to
// 200 UI and the word came at 182.1 UI). A run cut shorter fails in the alignment.
constexpr int prbs_lead_bits = 16;
constexpr int prbs_hold_bits = 2;
constexpr int compared_min = 127;
constexpr int prbs_delay_span = 32;       // latency search, bits
constexpr int prbs_tail_bits = 11;

struct LaneStimulus {
    std::vector<int> bits;  // driven bits, the first at start
    double start;           // centre of the edge that starts the first driven bit
    int compare_first;      // index in bits of the first bit of the eye window
    int compare_count;
    int period;             // 127 for PRBS7
};

// extra_bits lengthen the tail, for runs whose logic needs more words than the comparison.
LaneStimulus lane_stimulus(int extra_bits = 0);

// The stimulus in the model's stimulus format (doc/model.md).
std::string stimulus_text(const LaneStimulus& stimulus);

// TRANSISTOR RUN
struct LaneSettings {
    bool step_load = false;
    double latch_lead = 0;   // s, the measured decision lead of a sampling latch
    double front_delay = 0;  // s, driver bit centre to the pulse peak at the data-latch input
    std::string mismatch;    // alter lines run ahead of the transient
    std::string logic;       // deck lines placed beside the lane, such as a d_cosim instance
    std::string pi_lines;    // interpolator control sources in place of the held code's, such as a code walk
    std::string dlev_lines;  // dlev control sources in place of the held code's
    bool launch_timing = false;  // time data and err from the clk_2g fall
};

struct LaneResult {
    long errors = 0;
    long bits = 0;
    int latency_bits = 0;
    double energy_pj_per_bit = 0;
    double supply_ma = 0;
    double eye_height_mv = 0;
    double eye_width_ui = 0;
    double mean_deviation_mv = 0;
    double clock_spacing_error_ps = 0;
    double instant_even_ps = 0;   // even data latch sampling instant, in [0, 125) ps
    double instant_odd_ps = 0;
    double least_die_supply_v = 0;
    meas::LaunchTiming launch{};
};

std::string lane_deck(const Corner& corner, const LaneCodes& codes, const LaneStimulus& stimulus, bool step_load,
                      const std::string& mismatch = "", const std::string& logic = "", const std::string& pi_lines = "",
                      const std::string& dlev_lines = "");

// Runs the deck as lane.sp in the corner's folder and measures it. eye_file, when not empty,
// receives one trace a sampling instant for the eye plot.
LaneResult run_lane(const Corner& corner, const LaneCodes& codes, const LaneStimulus& stimulus,
                    const LaneSettings& settings, const std::string& eye_file = "");

// Mean sampling instant of a set of latch clock crossings less the lead, in [0, period).
double mean_instant(const std::vector<double>& crossings, double lead, double period);

}
