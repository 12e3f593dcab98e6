#include "lane/instants.h"

#include <algorithm>
#include <cmath>
#include <sstream>
#include <stdexcept>

#include "lane/deck.h"
#include "lane/stimulus.h"
#include "meas/clock.h"
#include "meas/signal.h"
#include "meas/wave.h"

namespace lane {

static double wrap_period(double time) {
    double phase = std::fmod(time, clock_period);
    if (phase < 0) phase += clock_period;
    return phase >= clock_period ? 0.0 : phase;
}

static std::string code_name(int index) { return "code " + std::to_string(index % pi_code_count); }

// CONTROL LINES
std::string pi_walk_controls(int first_code, const std::vector<CodeStep>& steps, double vdd) {
    const char* names[18] = {"u0", "u1",  "u2",  "u3",  "u4",  "u5",  "u6", "u7", "u8",
                             "u9", "u10", "u11", "u12", "u13", "u14", "u15", "si", "sq"};
    auto level = [](const PiLines& lines, int line) {
        return line < 16 ? lines.units[line] : line == 16 ? lines.sign_i : lines.sign_q;
    };

    std::string text;
    for (int line = 0; line < 18; ++line) {
        PiLines now = pi_decode(first_code);
        Pwl corners{{0.0, level(now, line) * vdd}};
        double last = 0;
        for (const auto& step : steps) {
            PiLines next = pi_decode(step.code);
            if (level(next, line) != level(now, line)) {
                double skew = line < 16 ? step.unit_skew : step.polarity_skew;
                double begin = step.time + skew - control_edge / 2;
                if (begin <= last) throw std::runtime_error("control walk: steps closer than their edges");
                corners.push_back({begin, level(now, line) * vdd});
                corners.push_back({begin + control_edge, level(next, line) * vdd});
                last = begin + control_edge;
            }
            now = next;
        }
        std::string net = names[line];
        text += "Vc_" + net + " " + net + "_s 0 " + pwl_text(corners) + "\nRc_" + net + " " + net + "_s " + net +
                " 1k\n";
    }
    return text;
}

// CLOCK PATH AND LOADS
std::string clock_path_loads(const std::string& data_inputs) {
    std::ostringstream deck;
    deck << "Xbias ibias vcm_rx vcm_cml vbn_cs vbn_dac vck_cm vdd_die 0 bias\n"
         << "Xdecap vdd_die 0 decap\n"
         << "Xclock cki_p cki_n ckq_p ckq_n" << bus_nets("u", 16)
         << " si sq ckdp ckdn ckep cken ckcp ckcn vcm_cml vck_cm vbn_cs vdd_die 0 clock_path\n"
         << "Xdemux_data " << data_inputs << " ckdp ckdn devp devn dodp dodn" << bus_nets("tde", 6)
         << bus_nets("tdo", 6) << " vbn_dac vdd_die 0 demux\n"
         << "Xdemux_error vcm_cml vcm_cml ckep cken eevp eevn eodp eodn" << bus_nets("tee", 6) << bus_nets("teo", 6)
         << " vbn_dac vdd_die 0 demux\n"
         << "Xcmos_ck ckcp ckcn ck8 vbn_cs vdd_die 0 cml_to_cmos\n"
         << "Cpins_ck8 ck8 0 " << fmt("%.3e", ck8_pins * pin_capacitance) << "\n"
         << bus("tde", 32, 6) << bus("tdo", 32, 6) << bus("tee", 32, 6) << bus("teo", 32, 6);
    for (const char* net : {"vcm_rx", "vcm_cml", "vbn_cs", "vbn_dac", "vck_cm", "ckdp", "ckdn", "ckep", "cken",
                            "ckcp", "ckcn", "devp", "devn", "dodp", "dodn", "eevp", "eevn", "eodp", "eodn", "ck8"})
        deck << "Cw_" << net << " " << net << " 0 {cwire}\n";
    return deck.str();
}

// CODE WALK
static double walk_step(const Corner& corner) {
    return corner.name.rfind("ff", 0) == 0 ? walk_max_step_fast : walk_max_step;
}

std::string walk_deck(const Corner& corner) {
    std::vector<CodeStep> steps;
    for (int index = 1; index <= pi_code_count; ++index)
        steps.push_back({walk_start + index * walk_hold, index % pi_code_count, 0.0, 0.0});
    double stop = walk_start + (pi_code_count + 1) * walk_hold + decision_delay;
    double common = corner.vdd - data_common_drop;

    std::ostringstream deck;
    deck << deck_head(corner, "interpolator code walk") << supply(false) << clocks()
         << "* DATA\n"
         << "Vmp mp_s 0 SIN(" << fmt("%.4f", common) << " " << fmt("%.4f", data_swing) << " 8G 0 0 0)\n"
         << "Vmn mn_s 0 SIN(" << fmt("%.4f", common) << " " << fmt("%.4f", -data_swing) << " 8G 0 0 0)\n"
         << "Rmp mp_s mp " << data_source << "\nRmn mn_s mn " << data_source << "\n"
         << "Xbuf_data mp mn dinp dinn vbn_cs vdd_die 0 cml_buffer\n"
         << "Xtrim_fe dinp dinn" << bus_nets("fe", 6) << " vbn_dac vdd_die 0 current_dac m=2\n"
         << bus("fe", 32, 6) << "Cw_dinp dinp 0 {cwire}\nCw_dinn dinn 0 {cwire}\n"
         << "* CLOCK PATH AND SAMPLERS\n"
         << clock_path_loads("dinp dinn") << pi_walk_controls(0, steps, corner.vdd)
         << ".control\n"
         << "tran 1p " << fmt("%.4e", stop) << " 0 " << fmt("%.1e", walk_step(corner)) << "\n"
         << "let data_clock = v(ckdp) - v(ckdn)\n"
         << "let error_clock = v(ckep) - v(cken)\n"
         << "let latch_in = v(dinp) - v(dinn)\n"
         << "let even_out = v(xdemux_data.e1p) - v(xdemux_data.e1n)\n"
         << "let odd_out = v(xdemux_data.o1p) - v(xdemux_data.o1n)\n"
         << "set wr_singlescale\nset wr_vecnames\noption numdgt=8\n"
         << "wrdata walk.txt data_clock error_clock latch_in even_out odd_out\n"
         << "echo ANALYSIS DONE\n"
         << ".endc\n.end\n";
    return deck.str();
}

// Crossings of one direction inside each hold's window, in time order.
static std::vector<std::vector<double>> hold_crossings(const std::vector<double>& time,
                                                       const std::vector<double>& clock, bool rising) {
    const double guard = 10e-12;
    double stop = walk_start + (pi_code_count + 1) * walk_hold;
    meas::require_wave(time, clock, "walk");
    if (time.back() < stop - guard) throw std::runtime_error("walk: waveform ends early");

    std::vector<std::vector<double>> holds;
    for (int index = 0; index <= pi_code_count; ++index) {
        double begin = walk_start + index * walk_hold;
        std::vector<double> found;
        for (const auto& edge : meas::crossings(time, clock, 0.0, begin + settle_time, begin + walk_hold - guard))
            if (edge.rising == rising) found.push_back(edge.time);
        if (found.size() < 2)
            throw std::runtime_error("walk: " + code_name(index) + " has " + std::to_string(found.size()) + " " +
                                     (rising ? "rising" : "falling") + " crossings after settling");
        holds.push_back(found);
    }
    return holds;
}

std::vector<double> walk_crossings(const std::vector<double>& time, const std::vector<double>& clock,
                                   bool rising, double& worst_settle, double& closure) {
    auto holds = hold_crossings(time, clock, rising);
    std::vector<double> phases;
    for (size_t index = 0; index < holds.size(); ++index) {
        double last = holds[index].back(), before = holds[index][holds[index].size() - 2];
        double settle = std::fabs(last - before - clock_period);
        if (settle > settle_tolerance)
            throw std::runtime_error("walk: " + code_name(index) + " moved " + fmt("%.2f", settle * 1e12) +
                                     " ps between its last two periods");
        worst_settle = std::max(worst_settle, settle);
        phases.push_back(wrap_period(last));
    }

    closure = std::remainder(phases.back() - phases.front(), clock_period);
    if (std::fabs(closure) > closure_tolerance)
        throw std::runtime_error("walk: code 0 moved " + fmt("%.2f", closure * 1e12) + " ps over the walk");
    phases.pop_back();
    return phases;
}

// DECISION LEAD
double decision_lead(const std::vector<LeadTrial>& trials) {
    double old_most = -INFINITY, new_least = INFINITY;
    for (const auto& trial : trials) {
        meas::require_finite(trial.lead, "lead trial");
        if (trial.new_bit)
            new_least = std::min(new_least, trial.lead);
        else
            old_most = std::max(old_most, trial.lead);
    }
    if (std::isinf(old_most)) throw std::runtime_error("lead: every trial took the new bit");
    if (std::isinf(new_least)) throw std::runtime_error("lead: no trial took the new bit");
    if (old_most - new_least > overlap_tolerance)
        throw std::runtime_error("lead: decisions overlap by " + fmt("%.2f", (old_most - new_least) * 1e12) + " ps");
    return (old_most + new_least) / 2;
}

LeadTrials walk_lead_trials(const std::vector<double>& time, const std::vector<double>& latch_in,
                            const std::vector<double>& clock, const std::vector<double>& latch_out, bool even) {
    meas::require_wave(time, latch_in, "latch input");
    meas::require_wave(time, latch_out, "latch output");
    auto holds = hold_crossings(time, clock, even);
    auto data = meas::crossings(time, latch_in, 0.0, time.front(), time.back());

    LeadTrials trials;
    for (const auto& hold : holds)
        for (double crossing : hold) {
            const meas::Crossing* edge = nullptr;
            for (const auto& candidate : data)
                if (candidate.time > crossing + lead_late - lead_window && candidate.time <= crossing + lead_late)
                    edge = &candidate;
            if (!edge) throw std::runtime_error("lead: no data edge near a latch clock crossing");
            if (crossing + decision_delay > time.back()) throw std::runtime_error("lead: waveform ends early");
            double out = meas::at(time, latch_out, crossing + decision_delay);
            LeadTrial trial{crossing - edge->time, (out > 0) == edge->rising};
            (edge->rising ? trials.rising : trials.falling).push_back(trial);
        }
    return trials;
}

LatchLead latch_lead(const LeadTrials& even, const LeadTrials& odd) {
    LatchLead lead;
    lead.even_rising = decision_lead(even.rising);
    lead.even_falling = decision_lead(even.falling);
    lead.odd_rising = decision_lead(odd.rising);
    lead.odd_falling = decision_lead(odd.falling);
    lead.even = (lead.even_rising + lead.even_falling) / 2;
    lead.odd = (lead.odd_rising + lead.odd_falling) / 2;
    lead.used = (lead.even + lead.odd) / 2;
    return lead;
}

// SAMPLING INSTANTS
std::vector<double> instants_ps(const std::vector<double>& crossings, double lead) {
    if ((int)crossings.size() != pi_code_count) throw std::runtime_error("instants: need 64 crossings");
    meas::require_finite(lead, "instants lead");
    std::vector<double> instants;
    for (double crossing : crossings) {
        meas::require_finite(crossing, "instants crossing");
        instants.push_back(wrap_period(crossing - lead) * 1e12);
    }
    return instants;
}

Instants sampling_instants(const Corner& corner) {
    run_ngspice(corner.dir, "walk", walk_deck(corner));
    return measure_instants(corner.dir);
}

Instants measure_instants(const std::string& dir) {
    meas::Wave wave = meas::read_wrdata(dir + "/walk.txt");
    const auto& time = wave.scale;

    Instants result;
    ClockWalk& walk = result.walk;
    double closure = 0;
    walk.data_rise = walk_crossings(time, wave.col("data_clock"), true, walk.worst_settle, closure);
    walk.closure = closure;
    walk.data_fall = walk_crossings(time, wave.col("data_clock"), false, walk.worst_settle, closure);
    walk.error_rise = walk_crossings(time, wave.col("error_clock"), true, walk.worst_settle, closure);
    walk.error_fall = walk_crossings(time, wave.col("error_clock"), false, walk.worst_settle, closure);

    LeadTrials even = walk_lead_trials(time, wave.col("latch_in"), wave.col("data_clock"), wave.col("even_out"), true);
    LeadTrials odd = walk_lead_trials(time, wave.col("latch_in"), wave.col("data_clock"), wave.col("odd_out"), false);
    result.lead = latch_lead(even, odd);
    result.lead_ps = result.lead.used * 1e12;

    result.data_even = instants_ps(walk.data_rise, result.lead.used);
    result.data_odd = instants_ps(walk.data_fall, result.lead.used);
    result.error_even = instants_ps(walk.error_rise, result.lead.used);
    result.error_odd = instants_ps(walk.error_fall, result.lead.used);
    return result;
}

}
