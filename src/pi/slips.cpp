#include "pi/slips.h"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <sstream>
#include <stdexcept>

#include "lane/deck.h"
#include "meas/clock.h"
#include "meas/signal.h"

namespace pi {

using lane::CodeStep;
using lane::clock_period;

// SKEWED CODE WALK
SlipPlan slip_plan() {
    SlipPlan plan;
    const int boundaries[4] = {15, 31, 47, 63};
    plan.first_code = boundaries[0] - 1;
    double time = slip_start;
    for (int b = 0; b < 4; ++b) {
        int below = boundaries[b];
        int above = (below + 1) % 64;
        int walk[6] = {below, above, (above + 1) % 64, above, below, below - 1};

        if (b > 0) {
            plan.steps.push_back({time, below - 1, 0.0, 0.0});
            time += jump_settle;
        }
        for (bool polarity_first : {true, false}) {
            double unit_skew = polarity_first ? line_skew : 0.0;
            double polarity_skew = polarity_first ? 0.0 : line_skew;
            plan.segments.push_back({below, polarity_first, time});
            for (int i = 0; i < 6; ++i)
                plan.steps.push_back({time + i * step_spacing, walk[i], unit_skew, polarity_skew});
            time += segment_pitch;
        }
    }
    plan.stop = time + clock_period;
    return plan;
}

std::string slip_deck(const lane::Corner& corner, const SlipPlan& plan) {
    std::ostringstream deck;
    deck << lane::deck_head(corner, "interpolator skewed code walk", true) << lane::supply(false) << lane::clocks()
         << "* CLOCK PATH\n"
         << "Xbias ibias vcm_rx vcm_cml vbn_cs vbn_dac vck_cm vdd_die 0 bias\n"
         << "Xdecap vdd_die 0 decap\n"
         << "Xclock cki_p cki_n ckq_p ckq_n" << lane::bus_nets("u", 16)
         << " si sq ckdp ckdn ckep cken ckcp ckcn vcm_cml vck_cm vbn_cs vdd_die 0 clock_path\n"
         << "Xcmos_ck ckcp ckcn ck8 vbn_cs vdd_die 0 cml_to_cmos\n"
         << "* DIVIDER\n"
         << "Xdivider ck8 ck4 clk_2g vdd_die 0 clock_divider\n"
         << "* CLOCK PINS\n"
         << "* The demultiplexers load only the latch clock buffers and are left out. The 32\n"
         << "* deserialiser latches on ck8 and 16 flip-flops on clk_2g are stood in for by their\n"
         << "* clock pins, because with them the run costs five times as much.\n"
         << "Cpins_ck8 ck8 0 " << lane::fmt("%.3e", 32 * lane::pin_capacitance) << "\n"
         << "Cpins_clk_2g clk_2g 0 " << lane::fmt("%.3e", 16 * lane::pin_capacitance) << "\n"
         << "Cl_clk clk_2g 0 20f\n";
    for (const char* net : {"vcm_rx", "vcm_cml", "vbn_cs", "vbn_dac", "vck_cm", "ckdp", "ckdn", "ckep", "cken",
                            "ckcp", "ckcn", "ck8", "ck4"})
        deck << "Cw_" << net << " " << net << " 0 {cwire}\n";
    deck << lane::pi_walk_controls(plan.first_code, plan.steps, corner.vdd);

    // At ff, -5 C, 0.735 V and resistors 15% high the ck8 converter's first inverter rests near
    // mid-rail at the balanced clock start, and neither stepping, the temperature walks nor the
    // shunted start reached the operating point. ck8 and the divider are held in the state that
    // the locked corners reach unheld, until the first time step.
    deck << lane::divider_reset_state("Xdivider", corner.vdd)
         << ".control\n"
         << "tran 1p " << lane::fmt("%.4e", plan.stop) << " 0 " << lane::fmt("%.1e", slip_max_step) << "\n"
         << "set wr_singlescale\nset wr_vecnames\noption numdgt=8\n"
         << "wrdata slips.txt ck8 ck4 clk_2g\n"
         << "echo ANALYSIS DONE\n"
         << ".endc\n.end\n";
    return deck.str();
}

// EDGE COUNTS
std::vector<double> rising_edges(const std::vector<double>& time, const std::vector<double>& volts, double low,
                                 double high, double start, double stop) {
    meas::require_wave(time, volts, "edge count");
    meas::require_window(time, start, stop, "edge count");
    if (!(low < high)) throw std::runtime_error("edge count: low level not below high");

    // Edges are found over the whole wave and kept by time in [start, stop), so an edge that
    // straddles a window boundary counts in exactly one of two adjacent windows. Arming at the
    // window's first sample made such an edge vanish from both.
    std::vector<double> edges;
    bool armed = volts.front() < (low + high) / 2;
    for (size_t i = 0; i < time.size(); ++i) {
        if (volts[i] < low) armed = true;
        if (armed && volts[i] > high) {
            double when = time[i];
            if (i > 0 && volts[i] != volts[i - 1])
                when = time[i - 1] + (high - volts[i - 1]) * (time[i] - time[i - 1]) / (volts[i] - volts[i - 1]);
            if (when >= start && when < stop) edges.push_back(when);
            armed = false;
        }
    }
    return edges;
}

static long whole_periods(double length, double period, const char* what) {
    double count = length / period;
    if (std::fabs(count - std::round(count)) > 1e-6)
        throw std::runtime_error(std::string("count window is not a whole number of ") + what + " periods");
    return std::lround(count);
}

static DividerCount divider_count(const std::vector<double>& time, const std::vector<double>& volts, double vdd,
                                  double start, double stop, int ratio, const char* name) {
    DividerCount count{};
    auto edges = rising_edges(time, volts, 0.3 * vdd, 0.7 * vdd, start, stop);
    count.edges = (long)edges.size();
    count.expected = whole_periods(stop - start, ratio * clock_period, name);
    for (size_t i = 1; i < edges.size(); ++i) {
        double gap = (edges[i] - edges[i - 1]) / clock_period;
        count.longest_gap = std::max(count.longest_gap, gap);
        if (gap > ratio + 0.5) ++count.long_gaps;
    }
    return count;
}

std::vector<WindowCount> count_windows(const std::vector<double>& time, const std::vector<double>& ck8,
                                       const std::vector<double>& ck4, const std::vector<double>& clk_2g,
                                       double vdd, const std::vector<double>& segment_starts) {
    meas::require_wave(time, ck8, "ck8");
    meas::require_wave(time, ck4, "ck4");
    meas::require_wave(time, clk_2g, "clk_2g");
    if (segment_starts.empty()) throw std::runtime_error("slips: no segments");

    std::vector<WindowCount> windows;
    auto rises = meas::crossings(time, ck8, vdd / 2, time.front(), time.back());
    for (double segment : segment_starts) {
        double last_rise = NAN;
        for (const auto& cross : rises)
            if (cross.rising && cross.time < segment - 50e-12) last_rise = cross.time;
        if (std::isnan(last_rise)) throw std::runtime_error("slips: no ck8 rise before a segment");

        WindowCount window;
        window.start = last_rise - clock_period / 4;
        window.stop = window.start + count_window;
        if (window.stop > time.back()) throw std::runtime_error("slips: waveform ends inside a count window");
        window.ck4 = divider_count(time, ck4, vdd, window.start, window.stop, 2, "ck4");
        window.clk_2g = divider_count(time, clk_2g, vdd, window.start, window.stop, 4, "clk_2g");
        windows.push_back(window);
    }
    return windows;
}

long divider_slips(const std::vector<WindowCount>& windows) {
    if (windows.empty()) throw std::runtime_error("slips: no count windows");
    long slips = 0;
    for (const auto& window : windows)
        for (const DividerCount* count : {&window.ck4, &window.clk_2g})
            slips += std::max(std::labs(count->edges - count->expected), count->long_gaps);
    return slips;
}

}
