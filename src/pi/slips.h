#pragma once
#include <string>
#include <vector>

#include "lane/instants.h"
#include "lane/spice.h"

namespace pi {

// SKEWED CODE WALK
// Each boundary step (15/16, 31/32, 47/48, 63/0) is walked one code at a time from the code
// under it to one past it and back (14 to 17 and back to 14 for 15/16), once with the polarity
// line 20 ps before its unit line and once 20 ps after it. A jump with no skew moves the code
// to the next boundary outside the count windows.
constexpr double line_skew = 20e-12;
constexpr double slip_start = 1.0e-9;
constexpr double step_spacing = 125e-12;
constexpr double segment_pitch = 1.0e-9;
constexpr double jump_settle = 0.5e-9;
constexpr double count_window = 1.0e-9;   // two clk_2g periods
// The skewed walk at ff_cold stopped at a 6 ps step (Timestep too small), so the slip decks
// keep 4 ps.
constexpr double slip_max_step = 4e-12;

struct Segment {
    int boundary;          // code below the boundary step
    bool polarity_first;
    double start;          // time of the first step
};

struct SlipPlan {
    int first_code;
    std::vector<lane::CodeStep> steps;
    std::vector<Segment> segments;
    double stop;
};

SlipPlan slip_plan();
std::string slip_deck(const lane::Corner& corner, const SlipPlan& plan);

// EDGE COUNTS
// Times of the rising edges in [start, stop), each taken where the level passes high after
// it has been below low.
std::vector<double> rising_edges(const std::vector<double>& time, const std::vector<double>& volts, double low,
                                 double high, double start, double stop);

struct DividerCount {
    long edges, expected;
    long long_gaps;        // gaps between edges more than half a clock period over nominal
    double longest_gap;    // in clock periods
};

struct WindowCount {
    double start, stop;
    DividerCount ck4, clk_2g;
};

// A window opens a quarter of a clock period before the last ck8 rise that comes at least
// 50 ps ahead of the segment's first step, away from every divider edge, and lasts
// count_window. The code is the same at both ends, so the expected counts are whole.
std::vector<WindowCount> count_windows(const std::vector<double>& time, const std::vector<double>& ck8,
                                       const std::vector<double>& ck4, const std::vector<double>& clk_2g,
                                       double vdd, const std::vector<double>& segment_starts);

// Edges gained or lost on ck4 and clk_2g, summed over the windows. A divider that skips a ck8
// edge now and then can still fit the expected count into a short window, so a window's
// long gaps count as lost edges when they are more than its count shows.
long divider_slips(const std::vector<WindowCount>& windows);

}
