#pragma once
#include <string>
#include <vector>

#include "lane/instants.h"
#include "lane/spice.h"

namespace pi {

// SKEWED CODE WALK
// Each boundary step (15/16, 31/32, 47/48, 63/0) is walked up and back down, once with the
// polarity line 20 ps before its unit line and once 20 ps after it. A segment starts and ends
// on the code below the boundary, and a jump with no skew moves the code between boundaries.
constexpr double line_skew = 20e-12;
constexpr double slip_start = 1.0e-9;
constexpr double step_spacing = 125e-12;
constexpr double segment_pitch = 1.0e-9;
constexpr double jump_settle = 0.5e-9;
constexpr double count_window = 1.0e-9;   // two clk_2g periods
constexpr double pin_capacitance = 0.49e-15;  // kit flip-flop clock pin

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
// Rising edges between start and stop: the level must fall below low and then pass high.
long rising_edges(const std::vector<double>& time, const std::vector<double>& volts, double low, double high,
                  double start, double stop);

struct WindowCount {
    double start, stop;
    long ck4, ck4_expected;
    long clk_2g, clk_2g_expected;
};

// A window opens a quarter of a clock period before the last ck8 rise that comes at least
// 50 ps ahead of the segment's first step, away from every divider edge, and lasts
// count_window. The code is the same at both ends, so the expected counts are whole.
std::vector<WindowCount> count_windows(const std::vector<double>& time, const std::vector<double>& ck8,
                                       const std::vector<double>& ck4, const std::vector<double>& clk_2g,
                                       double vdd, const std::vector<double>& segment_starts);

// Sum over the windows of the edges gained or lost on ck4 and clk_2g.
long divider_slips(const std::vector<WindowCount>& windows);

}
