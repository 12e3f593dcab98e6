#include "lane/latency.h"

#include <algorithm>
#include <cmath>
#include <sstream>
#include <stdexcept>
#include <vector>

#include "lane/deck.h"
#include "lane/stimulus.h"
#include "meas/bits.h"
#include "meas/clock.h"

namespace lane {

int latency_code(const std::vector<double>& even_ps, const std::vector<double>& odd_ps) {
    if (even_ps.empty() || even_ps.size() != odd_ps.size()) throw std::runtime_error("latency: instant tables differ");
    double period = 2 * ui * 1e12;
    double step = std::fmod(step_time * 1e12, period);
    int best = -1;
    double farthest = -1;
    for (size_t code = 0; code < even_ps.size(); ++code) {
        double distance = std::min(std::fabs(std::remainder(even_ps[code] - step, period)),
                                   std::fabs(std::remainder(odd_ps[code] - step, period)));
        if (distance > farthest) {
            farthest = distance;
            best = (int)code;
        }
    }
    return best;
}

std::string latency_deck(const Corner& corner, int pi_code) {
    double common = corner.vdd - 0.15;
    std::vector<int> step{1};

    // Only the even deserialiser is built. The odd converter still loads the odd demultiplexer
    // output and drives its wire alone.
    std::ostringstream deck;
    deck << deck_head(corner, "sampler to logic latency", true) << supply(false) << clocks()
         << "Xbias ibias vcm_rx vcm_cml vbn_cs vbn_dac vck_cm vdd_die 0 bias\n"
         << "Xclock cki_p cki_n ckq_p ckq_n" << bus_nets("u", 16)
         << " si sq ckdp ckdn ckep cken ckcp ckcn vcm_cml vck_cm vbn_cs vdd_die 0 clock_path\n"
         << "* DATA STEP\n"
         << "Vsp sp_s 0 " << pwl_text(nrz_leg(step, step_time, ui, edge, common, step_swing, 1, 0)) << "\n"
         << "Vsn sn_s 0 " << pwl_text(nrz_leg(step, step_time, ui, edge, common, step_swing, -1, 0)) << "\n"
         << "Rsp sp_s dinp " << fmt("%.0f", step_source) << "\n"
         << "Rsn sn_s dinn " << fmt("%.0f", step_source) << "\n"
         << "* SAMPLERS TO WORDS\n"
         << "Xdemux_data dinp dinn ckdp ckdn devp devn dodp dodn" << bus_nets("tde", 6) << bus_nets("tdo", 6)
         << " vbn_dac vdd_die 0 demux\n"
         << "Xcmos_de devp devn de vbn_cs vdd_die 0 cml_to_cmos\n"
         << "Xcmos_do dodp dodn do vbn_cs vdd_die 0 cml_to_cmos\n"
         << "Xcmos_ck ckcp ckcn ck8 vbn_cs vdd_die 0 cml_to_cmos\n"
         << "Xdivider ck8 ck4 clk_2g vdd_die 0 clock_divider\n"
         << "Xdes_de de ck8 clk_2g d0 d2 d4 d6 vdd_die 0 deserialiser\n"
         << "* LOGIC INPUT LOAD\n"
         << "Cl_d0 d0 0 0.6f\nCl_d2 d2 0 0.6f\nCl_d4 d4 0 0.6f\nCl_d6 d6 0 0.6f\nCl_clk clk_2g 0 20f\n"
         << pi_controls(pi_code) << bus("tde", 32, 6) << bus("tdo", 32, 6)
         << "* WIRE LOAD\n";
    for (const char* net : {"vcm_rx", "vcm_cml", "vbn_cs", "vbn_dac", "vck_cm", "dinp", "dinn", "ckdp", "ckdn",
                            "ckep", "cken", "ckcp", "ckcn", "devp", "devn", "dodp", "dodn", "de", "do", "ck8", "ck4"})
        deck << "Cw_" << net << " " << net << " 0 {cwire}\n";

    // With latches in the deserialiser the operating point failed at ss_cold, in gmin and
    // source stepping and the transient operating point. Holding the converter outputs at
    // the lane deck's reset state while it is solved lets it converge. The holds are released
    // at the first time step.
    deck << "* RESET STATE\n"
         << ".ic v(de)=0 v(do)=0 v(ck8)=0\n"
         << ".control\n"
         << "tran 1p " << fmt("%.4e", latency_stop) << " 0 " << fmt("%.1e", latency_max_step) << "\n"
         << "let clock = v(ckdp) - v(ckdn)\n"
         << "let data = v(dinp) - v(dinn)\n"
         << "set wr_singlescale\nset wr_vecnames\noption numdgt=8\n"
         << "wrdata latency.txt clock data clk_2g d0 d2 d4 d6\n"
         << "echo ANALYSIS DONE\n"
         << ".endc\n.end\n";
    return deck.str();
}

namespace {

int rises_between(const std::vector<double>& rises, double after, double until) {
    int count = 0;
    for (double rise : rises)
        if (rise > after && rise <= until) ++count;
    return count;
}

}

Latency measure_latency(const meas::Wave& wave, double lead, double vdd) {
    const auto& time = wave.scale;
    if (time.empty() || time.back() < latency_settle) throw std::runtime_error("latency: run too short");

    // EVEN SAMPLING INSTANTS
    std::vector<double> instants;
    for (const auto& crossing : meas::crossings(time, wave.col("clock"), 0.0, latency_settle, time.back()))
        if (crossing.rising) instants.push_back(crossing.time - lead);
    if (instants.size() < 8) throw std::runtime_error("latency: latch clock does not toggle");
    double period = (instants.back() - instants.front()) / (instants.size() - 1);

    // WORDS
    std::vector<double> captures;
    for (const auto& crossing : meas::crossings(time, wave.col("clk_2g"), vdd / 2, latency_settle, time.back()))
        if (crossing.rising) captures.push_back(crossing.time);
    if (captures.size() < 3) throw std::runtime_error("latency: clk_2g does not toggle");
    std::vector<std::vector<int>> lines;
    for (const char* name : {"d0", "d2", "d4", "d6"})
        lines.push_back(meas::sample_cmos(time, wave.col(name), captures, vdd));

    // STEP AT THE LATCH INPUT
    auto edges = meas::crossings(time, wave.col("data"), 0.0, latency_settle, time.back());
    if (edges.size() != 1 || !edges[0].rising)
        throw std::runtime_error("latency: expected one rising data step, found " + std::to_string(edges.size()) +
                                 " crossings");
    double step = edges[0].time;
    auto after = std::upper_bound(instants.begin(), instants.end(), step);
    if (after == instants.begin() || after == instants.end())
        throw std::runtime_error("latency: step outside the sampled span");
    double instant = *after;
    double margin = std::min(instant - step, step - *(after - 1));
    if (margin < clear_margin)
        throw std::runtime_error("latency: step " + std::to_string(margin * 1e12) + " ps from a sampling instant");

    // FIRST WORD HOLDING THE STEP
    // Words before it must hold zeros only, and within it the ones must follow the zeros.
    int word = -1, position = -1;
    for (size_t capture = 0; capture < captures.size() && word < 0; ++capture) {
        for (int bit = 0; bit < 4; ++bit) {
            int value = lines[bit][capture];
            if (value == meas::undecided) throw std::runtime_error("latency: undecided bit in a word");
            if (value == 1 && position < 0) position = bit;
            if (value == 0 && position >= 0) throw std::runtime_error("latency: a zero follows a one in a word");
        }
        if (position >= 0) word = (int)capture;
    }
    if (word < 0) throw std::runtime_error("latency: the step never reached the words");
    if (word == 0) throw std::runtime_error("latency: first word already holds the step");

    double capture = captures[word];
    double first_bit = instant - position * period;
    double last_bit = instant + (3 - position) * period + period / 2;

    Latency latency;
    latency.words = rises_between(captures, first_bit, capture);
    latency.words_latest = rises_between(captures, last_bit, capture);
    latency.position = position;
    latency.margin_ps = margin * 1e12;
    if (latency.words_latest < 1) throw std::runtime_error("latency: capture before the sample");
    return latency;
}

}
