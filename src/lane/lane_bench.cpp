#include <algorithm>
#include <cmath>
#include <cstdio>
#include <map>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "lane/deck.h"
#include "lane/spice.h"
#include "lane/stimulus.h"
#include "meas/bits.h"
#include "meas/clock.h"
#include "meas/energy.h"
#include "meas/eye.h"
#include "meas/prbs.h"
#include "meas/signal.h"
#include "meas/wave.h"

namespace {

// BENCH SETTINGS
using lane::ui;
using lane::edge;
using lane::driver_swing;
using lane::driver_common;
using lane::fmt;
using lane::deck_head;
using lane::supply;
using lane::clocks;
using lane::control;
using lane::bus;
using lane::bus_nets;
using lane::logic_load;
using lane::pi_controls;

constexpr int lead_bits = 16;            // legs held at common mode for the first 2 bits
constexpr int hold_bits = 2;
constexpr int compared_min = 127;
constexpr int delay_span = 32;           // latency search, bits
constexpr int tail_bits = 48;            // channel and pipeline latency allowance
constexpr double max_step = 2e-12;       // half a data converter output edge at ff_cold
// A static latch decides about 17.5 ps before the crossing that starts its hold phase
// (latch bench at tt), so the wanted crossing lies that much after the eye centre.
constexpr double latch_lead = 17.5e-12;

struct Codes {
    int ctle = 7;
    int pi = 0;
    int fe_trim = 32;
    int latch_trim = 32;
    int dlev = 48;
};

// CTLE CODE SEARCH
// One isolated bit through channel and front end for each code; the code with the widest
// pulse-response eye at the data-latch input wins.
struct Pulse {
    int code;
    double eye_mvppd;
    double delay;  // driver bit centre to pulse peak at the latch input
};

constexpr double pulse_start = 0.2e-9;

std::string pulse_deck(const lane::Corner& corner, const Codes& codes, int ctle_code) {
    // The driver idles at a zero, so the coupling capacitors hold the zeros' level and the
    // latch input rests near zero until the single one arrives.
    std::vector<int> bits(24, 0);
    bits[0] = 1;
    std::ostringstream deck;
    deck << deck_head(corner, "ctle pulse search")
         << supply(false)
         << "* DRIVER\n"
         << "Vdp dp_s 0 " << lane::pwl_text(lane::nrz_leg(bits, pulse_start, ui, edge, driver_common, driver_swing, 1, 0)) << "\n"
         << "Vdn dn_s 0 " << lane::pwl_text(lane::nrz_leg(bits, pulse_start, ui, edge, driver_common, driver_swing, -1, 0)) << "\n"
         << "Rdp dp_s drv_p 50\nRdn dn_s drv_n 50\n"
         << "Xchannel drv_p drv_n rxp rxn channel\n"
         << "* FRONT END\n"
         << "Xbias ibias vcm_rx vcm_cml vbn_cs vbn_dac vck_cm vdd_die 0 bias\n"
         << "Xfront rxp rxn cal" << bus_nets("c", 3) << bus_nets("fe", 6) << bus_nets("dl", 6)
         << " dinp dinn einp einn vcm_rx vbn_cs vbn_dac vdd_die 0 frontend\n"
         << "Xdemux_data dinp dinn vck_cm vck_cm devp devn dodp dodn" << bus_nets("tde", 6) << bus_nets("tdo", 6)
         << " vbn_dac vdd_die 0 demux\n"
         << "Xdemux_error einp einn vck_cm vck_cm eevp eevn eodp eodn" << bus_nets("tee", 6) << bus_nets("teo", 6)
         << " vbn_dac vdd_die 0 demux\n"
         << control("cal", 0) << bus("c", ctle_code, 3) << bus("fe", codes.fe_trim, 6) << bus("dl", codes.dlev, 6)
         << bus("tde", codes.latch_trim, 6) << bus("tdo", codes.latch_trim, 6)
         << bus("tee", codes.latch_trim, 6) << bus("teo", codes.latch_trim, 6)
         << ".control\n"
         << "tran 1p 2.3n 0 2p\n"
         << "let latch = v(dinp) - v(dinn)\n"
         << "set wr_singlescale\nset wr_vecnames\noption numdgt=8\n"
         << "wrdata pulse_code" << ctle_code << ".txt latch\n"
         << "echo ANALYSIS DONE\n"
         << ".endc\n.end\n";
    return deck.str();
}

Pulse pulse_measure(const std::string& path, int ctle_code) {
    meas::Wave wave = meas::read_wrdata(path);
    const auto& time = wave.scale;
    const auto& volts = wave.col("latch");

    // The bit swings the driver by two levels, so the response over the resting level is
    // twice the cursor.
    double rest = meas::at(time, volts, pulse_start);
    size_t peak = 0;
    for (size_t i = 0; i < time.size(); ++i)
        if (time[i] > pulse_start && volts[i] > volts[peak]) peak = i;
    double peak_time = time[peak];
    std::vector<double> cursors_mv;
    const int pre = 2, post = 10;
    for (int k = -pre; k <= post; ++k)
        cursors_mv.push_back(1e3 * (meas::at(time, volts, peak_time + k * ui) - rest) / 2.0);
    Pulse pulse;
    pulse.code = ctle_code;
    pulse.eye_mvppd = meas::pulse_eye_mvppd(cursors_mv, pre);
    pulse.delay = peak_time - (pulse_start + ui / 2);
    return pulse;
}

Pulse best_ctle_code(const lane::Corner& corner, const Codes& codes) {
    std::vector<std::string> names, decks;
    for (int code = 0; code < 8; ++code) {
        names.push_back("pulse_code" + std::to_string(code));
        decks.push_back(pulse_deck(corner, codes, code));
    }
    lane::run_ngspice_batch(corner.dir, names, decks, lane::search_jobs());
    Pulse best{-1, -1e9, 0};
    for (int code = 0; code < 8; ++code) {
        Pulse pulse = pulse_measure(corner.dir + "/pulse_code" + std::to_string(code) + ".txt", code);
        std::printf("search: ctle_code %d pulse eye %.1f mVppd, delay %.1f ps\n", code, pulse.eye_mvppd,
                    pulse.delay * 1e12);
        if (pulse.eye_mvppd > best.eye_mvppd) best = pulse;
    }
    return best;
}

// INTERPOLATOR CODE SEARCH
// Latch clock crossings for a code, taken after the clock path has settled.
constexpr double clock_settle = 0.5e-9, clock_stop = 0.9e-9;

std::string clock_deck(const lane::Corner& corner, int pi_code) {
    std::ostringstream deck;
    deck << deck_head(corner, "interpolator code search")
         << supply(false) << clocks()
         << "Xbias ibias vcm_rx vcm_cml vbn_cs vbn_dac vck_cm vdd_die 0 bias\n"
         << "Xclock cki_p cki_n ckq_p ckq_n" << bus_nets("u", 16)
         << " si sq ckdp ckdn ckep cken ckcp ckcn vcm_cml vck_cm vbn_cs vdd_die 0 clock_path\n"
         << "Xdemux_data vcm_cml vcm_cml ckdp ckdn devp devn dodp dodn" << bus_nets("tde", 6) << bus_nets("tdo", 6)
         << " vbn_dac vdd_die 0 demux\n"
         << "Xdemux_error vcm_cml vcm_cml ckep cken eevp eevn eodp eodn" << bus_nets("tee", 6) << bus_nets("teo", 6)
         << " vbn_dac vdd_die 0 demux\n"
         << "Xclock_cmos ckcp ckcn ck8 vbn_cs vdd_die 0 cml_to_cmos\n"
         << pi_controls(pi_code)
         << bus("tde", 32, 6) << bus("tdo", 32, 6) << bus("tee", 32, 6) << bus("teo", 32, 6)
         << ".control\n"
         << "tran 1p " << fmt("%.4e", clock_stop) << " 0 2p\n"
         << "let clock = v(ckdp) - v(ckdn)\n"
         << "set wr_singlescale\nset wr_vecnames\noption numdgt=8\n"
         << "wrdata clock_code" << pi_code << ".txt clock\n"
         << "echo ANALYSIS DONE\n"
         << ".endc\n.end\n";
    return deck.str();
}

// Mean distance of the crossings from the wanted sampling phase, each wrapped into +-ui/2.
double phase_error(const std::string& path, double target, int pi_code) {
    meas::Wave wave = meas::read_wrdata(path);
    auto edges = meas::crossings(wave.scale, wave.col("clock"), 0.0, clock_settle, clock_stop);
    if (edges.size() < 4) throw std::runtime_error("latch clock does not toggle at code " + std::to_string(pi_code));
    double sum = 0;
    for (const auto& edge : edges) sum += std::remainder(edge.time - target, ui);
    return sum / edges.size();
}

void measure_codes(const lane::Corner& corner, const std::vector<int>& codes, double target,
                   std::map<int, double>& errors) {
    std::vector<std::string> names, decks;
    for (int code : codes) {
        if (errors.count(code)) continue;
        names.push_back("clock_code" + std::to_string(code));
        decks.push_back(clock_deck(corner, code));
    }
    if (names.empty()) return;
    lane::run_ngspice_batch(corner.dir, names, decks, lane::search_jobs());
    for (int code : codes)
        if (!errors.count(code))
            errors[code] = phase_error(corner.dir + "/clock_code" + std::to_string(code) + ".txt", target, code);
}

int best_pi_code(const lane::Corner& corner, double target, std::map<int, double>& errors) {
    auto closest = [&]() {
        int best = errors.begin()->first;
        for (const auto& entry : errors)
            if (std::fabs(entry.second) < std::fabs(errors[best])) best = entry.first;
        return best;
    };
    std::vector<int> coarse;
    for (int code = 0; code < 64; code += 4) coarse.push_back(code);
    measure_codes(corner, coarse, target, errors);
    int centre = closest();
    std::vector<int> fine;
    for (int step = -3; step <= 3; ++step) fine.push_back(((centre + step) % 64 + 64) % 64);
    measure_codes(corner, fine, target, errors);
    return closest();
}

// EYE TRACES
// One trace a sampling instant, +-1 UI around it, for the eye plot.
void write_eye_traces(const std::string& path, const std::vector<double>& time, const std::vector<double>& volts,
                      const std::vector<double>& instants) {
    FILE* out = std::fopen(path.c_str(), "w");
    if (!out) throw std::runtime_error("cannot write " + path);
    std::fprintf(out, "# offset_ui latch_mv, one trace a sampling instant\n");
    for (double instant : instants) {
        for (int step = -64; step <= 64; ++step) {
            double when = instant + step * ui / 64;
            if (when < time.front() || when > time.back()) continue;
            std::fprintf(out, "%.5f %.3f\n", step / 64.0, 1e3 * meas::at(time, volts, when));
        }
        std::fprintf(out, "\n");
    }
    std::fclose(out);
}

}  // namespace

int main(int argc, char** argv) {
    try {
        bool step_load = argc > 1 && std::string(argv[1]) == "--load";
        lane::Corner corner = lane::corner_from_env();
        Codes codes;

        // CTLE CODE
        Pulse best = best_ctle_code(corner, codes);
        codes.ctle = best.code;

        // INTERPOLATOR CODE
        double target = hold_bits * ui + ui / 2 + best.delay + latch_lead;
        std::map<int, double> errors;
        codes.pi = best_pi_code(corner, target, errors);
        for (const auto& entry : errors)
            std::printf("search: pi_code %d phase error %.1f ps\n", entry.first, entry.second * 1e12);

        // PRBS7 RUN
        int compared_bits = compared_min + delay_span;
        int total_bits = lead_bits + compared_bits + tail_bits;
        meas::Prbs generator = meas::prbs7();
        std::vector<int> sent = generator.bits(total_bits - hold_bits);
        std::vector<int> driven(sent);
        double start = hold_bits * ui;
        double stop = (total_bits + 1) * ui;

        std::ostringstream deck;
        deck << deck_head(corner, "lane PRBS7", true) << supply(step_load) << clocks()
             << "* DRIVER\n"
             << "Vdp dp_s 0 " << lane::pwl_text(lane::nrz_leg(driven, start, ui, edge, driver_common, driver_swing, 1)) << "\n"
             << "Vdn dn_s 0 " << lane::pwl_text(lane::nrz_leg(driven, start, ui, edge, driver_common, driver_swing, -1)) << "\n"
             << "Rdp dp_s drv_p 50\nRdn dn_s drv_n 50\n"
             << "Xchannel drv_p drv_n rxp rxn channel\n"
             << "* LANE\n"
             << "Xlane rxp rxn vdd_die 0 cki_p cki_n ckq_p ckq_n ibias" << bus_nets("c", 3) << bus_nets("fe", 6)
             << bus_nets("tde", 6) << bus_nets("tdo", 6) << bus_nets("tee", 6) << bus_nets("teo", 6)
             << bus_nets("dl", 6) << bus_nets("u", 16) << " si sq cal" << bus_nets("d", 8) << bus_nets("e", 8)
             << " clk_2g lane\n"
             << "* LOGIC INPUT LOAD\n" << logic_load()
             << control("cal", 0) << bus("c", codes.ctle, 3) << bus("fe", codes.fe_trim, 6)
             << bus("tde", codes.latch_trim, 6) << bus("tdo", codes.latch_trim, 6)
             << bus("tee", codes.latch_trim, 6) << bus("teo", codes.latch_trim, 6)
             << bus("dl", codes.dlev, 6) << pi_controls(codes.pi) << lane::reset_state("Xlane", corner.vdd)
             << ".control\n"
             << "tran 1p " << fmt("%.4e", stop) << " 0 " << fmt("%.1e", max_step) << "\n"
             << "let latch = v(xlane.dinp) - v(xlane.dinn)\n"
             << "let clock = v(xlane.ckdp) - v(xlane.ckdn)\n"
             << "let term = v(rxp) - v(rxn)\n"
             << "let supply = -i(vmeas)\n"
             << "set wr_singlescale\nset wr_vecnames\noption numdgt=8\n"
             << "wrdata lane.txt latch clock term supply clk_2g d0 d1 d2 d3 d4 d5 d6 d7\n"
             << "echo ANALYSIS DONE\n"
             << ".endc\n.end\n";
        lane::run_ngspice(corner.dir, "lane", deck.str());

        meas::Wave wave = meas::read_wrdata(corner.dir + "/lane.txt");
        const auto& time = wave.scale;

        // WORDS AT CLK_2G
        // The deserialiser updates on the falling edge of clk_2g, so words are read on the rising one.
        std::vector<double> capture;
        for (const auto& crossing : meas::crossings(time, wave.col("clk_2g"), corner.vdd / 2, 0.5e-9, time.back()))
            if (crossing.rising) capture.push_back(crossing.time);
        std::vector<std::vector<int>> lines;
        for (int bit = 0; bit < 8; ++bit)
            lines.push_back(meas::sample_cmos(time, wave.col("d" + std::to_string(bit)), capture, corner.vdd));
        std::vector<int> received = meas::bits_from_lines(lines);

        // ALIGNMENT
        std::vector<int> compared(sent.begin() + (lead_bits - hold_bits), sent.end() - tail_bits);
        double first_capture = capture.front();
        // The pulse search gives the front end's delay, and the pipeline adds at most delay_span bits.
        double earliest = start + (lead_bits - hold_bits) * ui + best.delay;
        int delay_min = (int)std::floor((earliest - first_capture) / ui) - 8;
        meas::Alignment alignment =
            meas::align_by_delay(compared, received, delay_min, delay_min + delay_span, compared_min);

        // EYE AT THE DATA-LATCH INPUT
        double window_start = start + (lead_bits - hold_bits) * ui + best.delay;
        double window_stop = window_start + compared_min * ui;
        std::vector<double> instants;
        std::vector<int> eye_bits;
        for (const auto& crossing : meas::crossings(time, wave.col("clock"), 0.0, window_start, window_stop)) {
            double instant = crossing.time - latch_lead;
            long index = std::lround((instant - start - ui / 2 - best.delay) / ui);
            if (index < 0 || index >= (long)sent.size()) continue;
            instants.push_back(instant);
            eye_bits.push_back(sent[index]);
        }
        meas::Eye eye = meas::sampled_eye(time, wave.col("latch"), eye_bits, instants, ui);
        write_eye_traces(corner.dir + "/eye.txt", time, wave.col("latch"), instants);

        // ENERGY
        meas::Energy energy = meas::supply_energy(time, wave.col("supply"), corner.vdd, window_start, window_stop);

        // DR6 CHECKS
        // The window at the termination follows the first compared bit by the pulse delay, which
        // includes a few picoseconds of front end. Any 127 consecutive PRBS7 bits hold 64 ones,
        // so that small shift leaves the expected mean unchanged.
        double term_start = start + (lead_bits - hold_bits) * ui + best.delay;
        std::vector<int> window_bits(sent.begin() + (lead_bits - hold_bits),
                                     sent.begin() + (lead_bits - hold_bits) + compared_min);
        double amplitude = 0;
        for (double value : wave.col("term")) amplitude = std::max(amplitude, std::fabs(value));
        meas::MeanCheck mean = meas::prbs_mean_check(time, wave.col("term"), term_start,
                                                     term_start + compared_min * ui, window_bits, amplitude);
        auto clock_edges = meas::crossings(time, wave.col("clock"), 0.0, window_start, window_stop);
        meas::Spacing spacing = meas::crossing_spacing(clock_edges, ui);

        std::printf("ctle_code = %d\npi_code = %d\n", codes.ctle, codes.pi);
        std::printf("latency_bits = %d\n", alignment.delay);
        std::printf("mean_deviation_mv = %.3f\n", mean.deviation_mv);
        std::printf("clock_spacing_error_ps = %.3f\n", spacing.worst_deviation * 1e12);
        std::printf("errors = %ld\nbits = %ld\n", alignment.errors, alignment.compared);
        std::printf("energy_pj_per_bit = %.4f\n", energy.pj_per_bit);
        std::printf("eye_height_mv = %.2f\neye_width_ui = %.4f\n", eye.height_mv, eye.width_ui);

        bool failed = false;
        if (std::fabs(mean.deviation_mv) > 5.0) {
            std::printf("lane: mean differential at the termination %.2f mV from the PRBS7 mean\n", mean.deviation_mv);
            failed = true;
        }
        if (std::fabs(spacing.worst_deviation) > 1e-12) {
            std::printf("lane: latch clock crossings %.2f ps from 62.5 ps\n", spacing.worst_deviation * 1e12);
            failed = true;
        }
        return failed ? 1 : 0;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "lane: %s\n", error.what());
        return 1;
    }
}
