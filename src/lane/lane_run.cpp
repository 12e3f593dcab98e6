#include "lane/lane_run.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <sstream>
#include <stdexcept>

#include "lane/deck.h"
#include "lane/stimulus.h"
#include "meas/bits.h"
#include "meas/clock.h"
#include "meas/energy.h"
#include "meas/eye.h"
#include "meas/launch.h"
#include "meas/prbs.h"
#include "meas/signal.h"
#include "meas/wave.h"

namespace lane {

namespace {

constexpr double clock_period = 2 * ui;

// The fast corner's converter edges need the finer step.
double max_step(const Corner& corner) {
    return corner.name.rfind("ff", 0) == 0 ? lane_max_step_fast : lane_max_step;
}

void write_eye_traces(const std::string& path, const std::vector<double>& time, const std::vector<double>& volts,
                      const std::vector<double>& instants) {
    FILE* out = std::fopen(path.c_str(), "w");
    if (!out) throw std::runtime_error("cannot write " + path);
    std::fprintf(out, "# offset_ui latch_mv, one trace a sampling instant\n");
    for (double instant : instants) {
        for (int step = -32; step <= 32; ++step) {
            double when = instant + step * ui / 32;
            if (when < time.front() || when > time.back()) continue;
            std::fprintf(out, "%.4f %.2f\n", step / 32.0, 1e3 * meas::at(time, volts, when));
        }
        std::fprintf(out, "\n");
    }
    std::fclose(out);
}

}  // namespace

// STIMULUS
LaneStimulus lane_stimulus(int extra_bits) {
    if (extra_bits < 0) throw std::runtime_error("lane_stimulus: negative extra bits");
    LaneStimulus stimulus;
    int total_bits = prbs_lead_bits + compared_min + prbs_delay_span + prbs_tail_bits + extra_bits;
    meas::Prbs generator = meas::prbs7();
    stimulus.bits = generator.bits(total_bits - prbs_hold_bits);
    stimulus.start = prbs_hold_bits * ui;
    stimulus.compare_first = prbs_lead_bits - prbs_hold_bits;
    stimulus.compare_count = compared_min;
    stimulus.period = 127;
    return stimulus;
}

std::string stimulus_text(const LaneStimulus& stimulus) {
    std::ostringstream text;
    text << "ui_ps " << fmt("%.4f", ui * 1e12) << "\n"
         << "start_ps " << fmt("%.4f", stimulus.start * 1e12) << "\n"
         << "period_bits " << stimulus.period << "\n"
         << "bits";
    for (int bit : stimulus.bits) text << " " << bit;
    text << "\ncompare_first " << stimulus.compare_first << "\n"
         << "compare_count " << stimulus.compare_count << "\n";
    return text.str();
}

double mean_instant(const std::vector<double>& crossings, double lead, double period) {
    if (crossings.empty()) throw std::runtime_error("mean_instant: no crossing");
    if (!(period > 0)) throw std::runtime_error("mean_instant: bad period");
    double sine = 0, cosine = 0;
    for (double crossing : crossings) {
        double angle = 2 * M_PI * (crossing - lead) / period;
        sine += std::sin(angle);
        cosine += std::cos(angle);
    }
    if (std::hypot(sine, cosine) < 0.5 * crossings.size())
        throw std::runtime_error("mean_instant: crossings spread over the period");
    double instant = std::atan2(sine, cosine) / (2 * M_PI) * period;
    return instant < 0 ? instant + period : instant;
}

// DECK
std::string lane_deck(const Corner& corner, const LaneCodes& codes, const LaneStimulus& stimulus, bool step_load,
                      const std::string& mismatch, const std::string& logic, const std::string& pi_lines,
                      const std::string& dlev_lines) {
    double stop = stimulus.start + (stimulus.bits.size() + 1) * ui;
    std::ostringstream deck;
    // The whole-lane deck keeps the served cells. Merged, its first 3 ns at ff_cold had not
    // finished after 263 CPU s against 233 s served, and at tt the merge saved only about 8%.
    deck << deck_head(corner, step_load ? "lane PRBS7 with the step load" : "lane PRBS7", true, true)
         << supply(step_load) << clocks()
         << "* DRIVER\n"
         << "Bdp dp_s 0 " << pwl_function(nrz_leg(stimulus.bits, stimulus.start, ui, edge, driver_common, driver_swing, 1))
         << "\n"
         << "Bdn dn_s 0 " << pwl_function(nrz_leg(stimulus.bits, stimulus.start, ui, edge, driver_common, driver_swing, -1))
         << "\n"
         << "Rdp dp_s drv_p 50\nRdn dn_s drv_n 50\n"
         << "Xchannel drv_p drv_n rxp rxn channel\n"
         << "* LANE\n"
         << "Xlane rxp rxn vdd_die 0 cki_p cki_n ckq_p ckq_n ibias" << bus_nets("c", 3) << bus_nets("fe", 6)
         << bus_nets("tde", 6) << bus_nets("tdo", 6) << bus_nets("tee", 6) << bus_nets("teo", 6)
         << bus_nets("dl", 6) << bus_nets("u", 16) << " si sq cal" << bus_nets("d", 8) << bus_nets("e", 8)
         << " clk_2g lane\n"
         << "* LOGIC INPUT LOAD\n" << logic_load()
         << control("cal", 0) << bus("c", codes.ctle, 3) << bus("fe", codes.fe_trim, 6)
         << bus("tde", codes.trim_de, 6) << bus("tdo", codes.trim_do, 6)
         << bus("tee", codes.trim_ee, 6) << bus("teo", codes.trim_eo, 6)
         << (dlev_lines.empty() ? bus("dl", codes.dlev, 6) : dlev_lines)
         << (pi_lines.empty() ? pi_controls(codes.pi) : pi_lines)
         << logic
         << reset_state("Xlane", corner.vdd)
         << ".control\n"
         << mismatch
         << "tran 1p " << fmt("%.4e", stop) << " 0 " << fmt("%.1e", max_step(corner)) << "\n"
         << "let latch = v(xlane.dinp) - v(xlane.dinn)\n"
         << "let clock = v(xlane.ckdp) - v(xlane.ckdn)\n"
         << "let term = v(rxp) - v(rxn)\n"
         << "let supply = -i(vmeas)\n"
         << "let die = v(vdd_die)\n"
         << "set wr_singlescale\nset wr_vecnames\noption numdgt=8\n"
         << "wrdata lane.txt latch clock term supply die clk_2g d0 d1 d2 d3 d4 d5 d6 d7"
         << " e0 e1 e2 e3 e4 e5 e6 e7\n"
         << "echo ANALYSIS DONE\n"
         << ".endc\n.end\n";
    return deck.str();
}

// RUN AND MEASUREMENTS
LaneResult run_lane(const Corner& corner, const LaneCodes& codes, const LaneStimulus& stimulus,
                    const LaneSettings& settings, const std::string& eye_file) {
    run_ngspice(corner.dir, "lane", lane_deck(corner, codes, stimulus, settings.step_load, settings.mismatch,
                                              settings.logic, settings.pi_lines, settings.dlev_lines));
    meas::Wave wave = meas::read_wrdata(corner.dir + "/lane.txt");
    const auto& time = wave.scale;
    const auto& sent = stimulus.bits;
    double start = stimulus.start;
    LaneResult result;

    // WORDS AT CLK_2G
    // The deserialiser updates on the falling edge of clk_2g, so words are read on the rising one.
    std::vector<double> capture;
    for (const auto& crossing : meas::crossings(time, wave.col("clk_2g"), corner.vdd / 2, 0.5e-9, time.back()))
        if (crossing.rising) capture.push_back(crossing.time);
    if (capture.empty()) throw std::runtime_error("lane: clk_2g never rises");
    std::vector<std::vector<int>> lines;
    for (int bit = 0; bit < 8; ++bit)
        lines.push_back(meas::sample_cmos(time, wave.col("d" + std::to_string(bit)), capture, corner.vdd));
    std::vector<int> received = meas::bits_from_lines(lines);

    // ALIGNMENT
    int tail = (int)sent.size() - stimulus.compare_first - stimulus.compare_count - prbs_delay_span;
    if (tail < 0) throw std::runtime_error("lane: stimulus too short for its compared bits");
    std::vector<int> compared(sent.begin() + stimulus.compare_first, sent.end() - tail);
    double earliest = start + stimulus.compare_first * ui + settings.front_delay;
    int delay_min = (int)std::floor((earliest - capture.front()) / ui) - 8;
    meas::Alignment alignment =
        meas::align_by_delay(compared, received, delay_min, delay_min + prbs_delay_span, compared_min);
    result.errors = alignment.errors;
    result.bits = alignment.compared;
    result.latency_bits = alignment.delay;

    // DATA AND ERR TIMING AT THE LOGIC INPUT
    // The window holds the changes that form the compared words, from the rise before the
    // first to the rise that reads the last. Half the die supply at each instant is the
    // threshold, because the step load moves the supply of the drivers and the logic alike.
    if (settings.launch_timing) {
        long first_cycle = alignment.first / 8;
        long last_cycle = (alignment.first + alignment.compared - 1) / 8;
        if (first_cycle < 1 || last_cycle >= (long)capture.size())
            throw std::runtime_error("lane: compared words outside the clk_2g rises");
        std::vector<std::vector<double>> inputs;
        for (const char* bus : {"d", "e"})
            for (int bit = 0; bit < 8; ++bit) inputs.push_back(wave.col(bus + std::to_string(bit)));
        result.launch = meas::launch_timing(time, wave.col("clk_2g"), wave.col("die"), inputs,
                                            capture[first_cycle - 1], capture[last_cycle]);
    }

    // EYE AT THE DATA-LATCH INPUT
    double window_start = start + stimulus.compare_first * ui + settings.front_delay;
    double window_stop = window_start + stimulus.compare_count * ui;
    std::vector<double> instants, even_crossings, odd_crossings;
    std::vector<int> eye_bits;
    auto clock_edges = meas::crossings(time, wave.col("clock"), 0.0, window_start, window_stop);
    for (const auto& crossing : clock_edges) {
        double instant = crossing.time - settings.latch_lead;
        long index = std::lround((instant - start - ui / 2 - settings.front_delay) / ui);
        if (index < 0 || index >= (long)sent.size()) continue;
        instants.push_back(instant);
        eye_bits.push_back(sent[index]);
        (crossing.rising ? even_crossings : odd_crossings).push_back(crossing.time);
    }
    meas::Eye eye = meas::sampled_eye(time, wave.col("latch"), eye_bits, instants, ui);
    result.eye_height_mv = eye.height_mv;
    result.eye_width_ui = eye.width_ui;
    result.instant_even_ps = 1e12 * mean_instant(even_crossings, settings.latch_lead, clock_period);
    result.instant_odd_ps = 1e12 * mean_instant(odd_crossings, settings.latch_lead, clock_period);
    if (!eye_file.empty()) write_eye_traces(eye_file, time, wave.col("latch"), instants);

    // ENERGY AND SUPPLY
    meas::Energy energy = meas::supply_energy(time, wave.col("supply"), corner.vdd, window_start, window_stop);
    result.energy_pj_per_bit = energy.pj_per_bit;
    result.supply_ma = energy.current_a * 1e3;
    const auto& die = wave.col("die");
    result.least_die_supply_v = *std::min_element(die.begin(), die.end());

    // DR6 CHECKS
    // Any 127 consecutive PRBS7 bits hold 64 ones, so a window shifted by the front end's few
    // picoseconds keeps the expected mean.
    std::vector<int> window_bits(sent.begin() + stimulus.compare_first,
                                 sent.begin() + stimulus.compare_first + stimulus.compare_count);
    double amplitude = 0;
    for (double value : wave.col("term")) amplitude = std::max(amplitude, std::fabs(value));
    meas::MeanCheck mean = meas::prbs_mean_check(time, wave.col("term"), window_start, window_stop, window_bits, amplitude);
    result.mean_deviation_mv = mean.deviation_mv;
    meas::Spacing spacing = meas::crossing_spacing(clock_edges, ui);
    result.clock_spacing_error_ps = spacing.worst_deviation * 1e12;
    return result;
}

}
