#include "lane/responses.h"

#include <algorithm>
#include <cmath>
#include <numeric>
#include <sstream>
#include <stdexcept>

#include "channel/spectrum.h"
#include "lane/deck.h"
#include "lane/stimulus.h"
#include "meas/eye.h"
#include "meas/prbs.h"

namespace lane {

// ONE COPY OF THE FRONT END
// Every net is suffixed with the copy's name, and the driver legs are given as source values.
static std::string front_copy(const std::string& name, const std::string& driver_p, const std::string& driver_n,
                              const std::string& ibias) {
    auto net = [&](const std::string& base) { return base + "_" + name; };
    auto nets = [&](const std::string& prefix, int width) {
        std::string text;
        for (int bit = 0; bit < width; ++bit) text += " " + net(prefix + std::to_string(bit));
        return text;
    };
    std::ostringstream deck;
    deck << "* COPY " << name << "\n"
         << "Xbias_" << name << " " << ibias << " " << net("vcm_rx") << " " << net("vcm_cml") << " "
         << net("vbn_cs") << " " << net("vbn_dac") << " " << net("vck_cm") << " vdd_die 0 bias\n"
         << "Vdp_" << name << " " << net("dp_s") << " 0 " << driver_p << "\n"
         << "Vdn_" << name << " " << net("dn_s") << " 0 " << driver_n << "\n"
         << "Rdp_" << name << " " << net("dp_s") << " " << net("drv_p") << " 50\n"
         << "Rdn_" << name << " " << net("dn_s") << " " << net("drv_n") << " 50\n"
         << "Xchannel_" << name << " " << net("drv_p") << " " << net("drv_n") << " " << net("rxp") << " "
         << net("rxn") << " channel\n"
         << "Xfront_" << name << " " << net("rxp") << " " << net("rxn") << " " << net("cal") << nets("c", 3)
         << nets("fe", 6) << nets("dl", 6) << " " << net("dinp") << " " << net("dinn") << " " << net("einp")
         << " " << net("einn") << " " << net("vcm_rx") << " " << net("vbn_cs") << " " << net("vbn_dac")
         << " vdd_die 0 frontend\n";

    // The buffers drive the four sampling latches, L1 and L3 of each demultiplexer, with the
    // latch clocks resting at vck_cm. Whole demultiplexers moved the CTLE output by 0.5 mV at
    // most at tt, within the solver's noise, and trebled the cost of a run.
    const char* loads[4][3] = {{"de", "dinp", "dinn"}, {"do", "dinp", "dinn"},
                               {"ee", "einp", "einn"}, {"eo", "einp", "einn"}};
    for (const auto& load : loads)
        deck << "Xlatch_" << load[0] << "_" << name << " " << net(load[1]) << " " << net(load[2]) << " "
             << net(std::string("q") + load[0] + "p") << " " << net(std::string("q") + load[0] + "n") << " "
             << net("vck_cm") << " " << net("vck_cm") << " vdd_die 0 cml_latch k=6\n";

    deck << control(net("cal"), 0);
    for (int bit = 0; bit < 6; ++bit)
        deck << control(net("fe" + std::to_string(bit)), (32 >> bit) & 1)
             << control(net("dl" + std::to_string(bit)), (front_dlev >> bit) & 1);
    for (int line = 0; line < 3; ++line)
        deck << "Rc_" << net("c" + std::to_string(line)) << " code" << line << "_s " << net("c" + std::to_string(line))
             << " 1k\n";

    deck << "* WIRE LOAD " << name << "\n";
    for (const char* base : {"vcm_rx", "vcm_cml", "vbn_cs", "vbn_dac", "vck_cm", "dinp", "dinn", "einp", "einn",
                             "qdep", "qden", "qdop", "qdon", "qeep", "qeen", "qeop", "qeon"})
        deck << "Cw_" << net(base) << " " << net(base) << " 0 {cwire}\n";
    return deck.str();
}

static std::string nrz_source(const std::vector<int>& bits, double start, int sign) {
    return pwl_text(nrz_leg(bits, start, ui, edge, driver_common, driver_swing, sign));
}

// AC SWEEP
std::string ac_deck(const Corner& corner) {
    std::string vdd = fmt("%.4f", corner.vdd);
    std::string common = fmt("%.4f", driver_common);
    std::ostringstream deck;
    deck << deck_head(corner, "CTLE frequency responses, one sweep a code") << supply(false)
         << "* CODE LINES\n";
    for (int line = 0; line < 3; ++line) deck << "Vcode" << line << " code" << line << "_s 0 DC 0\n";
    deck << front_copy("ac", "DC " + common + " AC 0.5", "DC " + common + " AC 0.5 180", "ibias")
         << ".control\n"
         << "set wr_singlescale\nset wr_vecnames\noption numdgt=8\n";
    for (int code = 0; code < ctle_code_count; ++code) {
        for (int line = 0; line < 3; ++line)
            deck << "alter vcode" << line << " dc = " << ((code >> line) & 1 ? vdd : "0") << "\n";
        deck << "ac lin " << ac_points << " " << fmt("%.6e", ac_step) << " " << fmt("%.6e", ac_points * ac_step) << "\n"
             << "let ctle_re = real(v(xfront_ac.mp) - v(xfront_ac.mn))\n"
             << "let ctle_im = imag(v(xfront_ac.mp) - v(xfront_ac.mn))\n"
             << "wrdata ac" << code << ".txt ctle_re ctle_im\n";
    }
    deck << "echo ANALYSIS DONE\n"
         << ".endc\n.end\n";
    return deck.str();
}

std::vector<std::complex<double>> frequency_response(const meas::Wave& wave, double step) {
    const auto& re = wave.col("ctle_re");
    const auto& im = wave.col("ctle_im");
    if ((int)wave.scale.size() < ac_points) throw std::runtime_error("ac: fewer points than the sweep holds");
    std::vector<std::complex<double>> transfer;
    for (size_t k = 0; k < wave.scale.size(); ++k) {
        if (std::fabs(wave.scale[k] - (k + 1) * step) > 1e-6 * step)
            throw std::runtime_error("ac: frequency " + std::to_string(wave.scale[k]) + " off the sweep grid");
        if (!std::isfinite(re[k]) || !std::isfinite(im[k])) throw std::runtime_error("ac: value not finite");
        transfer.push_back({re[k], im[k]});
    }
    return transfer;
}

std::vector<double> pulse_through(const std::vector<std::complex<double>>& transfer, double step, double height,
                                  double width, double edge_width, double t0, double sample_step, int count) {
    if (transfer.size() < 2 || !(step > 0)) throw std::runtime_error("pulse: no transfer");
    if (count < 1 || !(sample_step > 0)) throw std::runtime_error("pulse: bad sampling");

    // The coupling capacitors' corner lies near 16 kHz, far below the first sweep point, and
    // their 10 us tail never reaches the window. The first point therefore stands in for DC,
    // which keeps the coupling out of the transform's mean.
    std::vector<std::complex<double>> spectrum;
    spectrum.reserve(transfer.size() + 1);
    for (size_t k = 0; k <= transfer.size(); ++k) {
        double frequency = k * step;
        std::complex<double> gain = transfer[k == 0 ? 0 : k - 1];
        spectrum.push_back(gain * channel::trapezoid_spectrum(frequency, height, width, edge_width, -edge_width / 2));
    }

    std::vector<double> times;
    for (int i = 0; i < count; ++i) times.push_back(t0 + i * sample_step);
    std::vector<double> volts = channel::inverse_dft(spectrum, step, times);
    std::vector<double> mv;
    for (double value : volts) mv.push_back(1e3 * value);
    return mv;
}

// TRANSIENT PULSE
PulsePlan pulse_plan(int code) {
    if (code < 0 || code >= ctle_code_count) throw std::runtime_error("pulse: no code " + std::to_string(code));
    PulsePlan plan;
    plan.code = code;
    plan.start = lead_bits * ui;
    plan.flipped = history_bits;
    double window_end = response_t0 + response_count * response_step;
    int total = history_bits + 2 + (int)std::ceil(window_end / ui);
    meas::Prbs generator = meas::prbs7();
    plan.bits = generator.bits(total);
    plan.bits[plan.flipped] = 0;
    plan.stop = edge_time(plan, plan.flipped) + window_end;
    return plan;
}

double edge_time(const PulsePlan& plan, int bit) { return plan.start + bit * ui; }

std::string pulse_deck(const Corner& corner, const PulsePlan& plan, const std::string& output) {
    std::vector<int> one = plan.bits;
    one[plan.flipped] = 1;
    std::ostringstream deck;
    // Both copies hang on one package. Their CML stages draw a steady current, and what the
    // supply carries is common to both copies, so it drops out of their difference.
    deck << deck_head(corner, "CTLE pulse at code " + std::to_string(plan.code)) << supply(false)
         << "Iib_zero vsup ibias_zero 50u\nRib_zero vsup ibias_zero 1Meg\n"
         << "* CODE LINES\n";
    for (int line = 0; line < 3; ++line)
        deck << "Vcode" << line << " code" << line << "_s 0 DC " << ((plan.code >> line) & 1 ? fmt("%.4f", corner.vdd) : "0")
             << "\n";
    deck << front_copy("one", nrz_source(one, plan.start, 1), nrz_source(one, plan.start, -1), "ibias")
         << front_copy("zero", nrz_source(plan.bits, plan.start, 1), nrz_source(plan.bits, plan.start, -1), "ibias_zero")
         << ".control\n"
         << "tran " << fmt("%.3e", pulse_time_step) << " " << fmt("%.6e", plan.stop) << "\n"
         << "let ctle_one = v(xfront_one.mp) - v(xfront_one.mn)\n"
         << "let ctle_zero = v(xfront_zero.mp) - v(xfront_zero.mn)\n"
         << "let data_one = v(dinp_one) - v(dinn_one)\n"
         << "set wr_singlescale\nset wr_vecnames\noption numdgt=8\n"
         << "wrdata " << output << ".txt ctle_one ctle_zero data_one\n"
         << "echo ANALYSIS DONE\n"
         << ".endc\n.end\n";
    return deck.str();
}

std::vector<double> half_difference_mv(const std::vector<double>& time, const std::vector<double>& one,
                                       const std::vector<double>& zero, double edge, double t0,
                                       double step, int count) {
    if (time.size() != one.size() || time.size() != zero.size() || time.size() < 2)
        throw std::runtime_error("response: waveforms of unequal length");
    if (!(step > 0) || count < 1) throw std::runtime_error("response: bad sampling");
    double first = edge + t0, last = edge + t0 + (count - 1) * step;
    if (first < time.front() || last > time.back())
        throw std::runtime_error("response: window outside the run");
    std::vector<double> mv;
    for (int i = 0; i < count; ++i) {
        double when = first + i * step;
        double value = 1e3 * (meas::at(time, one, when) - meas::at(time, zero, when)) / 2;
        if (!std::isfinite(value)) throw std::runtime_error("response: value not finite");
        mv.push_back(value);
    }
    return mv;
}

Response measure_pulse(const meas::Wave& wave, const PulsePlan& plan) {
    Response response;
    response.code = plan.code;
    response.t0_ps = response_t0 * 1e12;
    response.mv = half_difference_mv(wave.scale, wave.col("ctle_one"), wave.col("ctle_zero"),
                                     edge_time(plan, plan.flipped), response_t0, response_step, response_count);
    return response;
}

Response response_from_ac(int code, const std::vector<std::complex<double>>& transfer, double step) {
    Response response;
    response.code = code;
    response.t0_ps = response_t0 * 1e12;
    response.mv = pulse_through(transfer, step, bit_volts, ui, edge, response_t0, response_step, response_count);
    return response;
}

int reference_code(int chosen) {
    if (chosen < 0 || chosen >= ctle_code_count) throw std::runtime_error("no code " + std::to_string(chosen));
    return chosen + 1 < ctle_code_count ? chosen + 1 : chosen - 1;
}

double compression_ratio(const Response& derived, const Response& transient) {
    double derived_main = main_cursor_mv(derived), transient_main = main_cursor_mv(transient);
    if (!(derived_main > 0) || !(transient_main > 0)) throw std::runtime_error("compression: a main cursor is not positive");
    return transient_main / derived_main;
}

void scale_response(Response& response, double ratio) {
    if (!(ratio > 0) || !std::isfinite(ratio)) throw std::runtime_error("compression: bad ratio");
    for (double& value : response.mv) value *= ratio;
}

ResponseAgreement compare_responses(const Response& derived, const Response& transient, double ui_ps) {
    if (derived.mv.size() != transient.mv.size() || std::fabs(derived.t0_ps - transient.t0_ps) > 1e-9)
        throw std::runtime_error("response check: the two windows differ");
    double main = main_cursor_mv(transient);
    if (!(main > 0)) throw std::runtime_error("response check: the transient pulse has no positive cursor");
    ResponseAgreement agreement;
    agreement.main_error_pct = 100 * std::fabs(main_cursor_mv(derived) - main) / main;
    double worst = 0;
    for (size_t i = 0; i < derived.mv.size(); ++i) worst = std::max(worst, std::fabs(derived.mv[i] - transient.mv[i]));
    agreement.worst_sample_pct = 100 * worst / main;
    double eye = pulse_eye_mv(transient, ui_ps);
    agreement.eye_error_pct = 100 * std::fabs(pulse_eye_mv(derived, ui_ps) - eye) / std::fabs(eye);
    agreement.met = agreement.main_error_pct <= agreement_main_pct && agreement.worst_sample_pct <= agreement_sample_pct &&
                    agreement.eye_error_pct <= agreement_eye_pct;
    return agreement;
}

double main_cursor_mv(const Response& response) {
    if (response.mv.empty()) throw std::runtime_error("response: empty");
    return *std::max_element(response.mv.begin(), response.mv.end());
}

double peak_time_ps(const Response& response) {
    if (response.mv.empty()) throw std::runtime_error("response: empty");
    size_t peak = std::max_element(response.mv.begin(), response.mv.end()) - response.mv.begin();
    return response.t0_ps + peak * response_step * 1e12;
}

double pulse_eye_mv(const Response& response, double ui_ps) {
    if (response.mv.size() < 2) throw std::runtime_error("response: too short");
    double step_ps = response_step * 1e12;
    if (!(ui_ps >= step_ps)) throw std::runtime_error("response: UI below the sample step");
    size_t peak = std::max_element(response.mv.begin(), response.mv.end()) - response.mv.begin();
    double peak_ps = peak * step_ps, last_ps = (response.mv.size() - 1) * step_ps;
    auto sample = [&](double at_ps) {
        size_t low = std::min((size_t)(at_ps / step_ps), response.mv.size() - 2);
        double share = at_ps / step_ps - low;
        return response.mv[low] + share * (response.mv[low + 1] - response.mv[low]);
    };
    std::vector<double> cursors;
    size_t main = 0;
    for (double at_ps = std::fmod(peak_ps, ui_ps); at_ps <= last_ps + 1e-9; at_ps += ui_ps) {
        if (std::fabs(at_ps - peak_ps) < step_ps / 2) main = cursors.size();
        cursors.push_back(sample(std::min(at_ps, last_ps)));
    }
    return meas::pulse_eye_mvppd(cursors, main);
}

int widest_eye_code(const std::vector<double>& eyes_mv) {
    if (eyes_mv.empty()) throw std::runtime_error("no eyes to compare");
    int best = 0;
    for (size_t code = 1; code < eyes_mv.size(); ++code)
        if (eyes_mv[code] > eyes_mv[best]) best = (int)code;
    return best;
}

// BUFFER TRANSFERS
Transfer static_transfer(const std::vector<double>& x_mv, const std::vector<double>& y_mv, double min_step_mv) {
    if (x_mv.size() != y_mv.size()) throw std::runtime_error("transfer: unequal lengths");
    std::vector<size_t> order(x_mv.size());
    std::iota(order.begin(), order.end(), 0);
    for (size_t i = 0; i < x_mv.size(); ++i)
        if (!std::isfinite(x_mv[i]) || !std::isfinite(y_mv[i])) throw std::runtime_error("transfer: value not finite");
    std::stable_sort(order.begin(), order.end(), [&](size_t a, size_t b) { return x_mv[a] < x_mv[b]; });

    Transfer transfer;
    for (size_t i : order) {
        if (!transfer.x_mv.empty() && x_mv[i] < transfer.x_mv.back() + min_step_mv) continue;
        transfer.x_mv.push_back(x_mv[i]);
        transfer.y_mv.push_back(y_mv[i]);
    }
    if (transfer.x_mv.size() < 3) throw std::runtime_error("transfer: fewer than three points");
    return transfer;
}

double gain_at_zero(const Transfer& transfer) {
    const auto& x = transfer.x_mv;
    auto above = std::upper_bound(x.begin(), x.end(), 0.0);
    if (above == x.begin() || above == x.end() || above + 1 == x.end() || above - 1 == x.begin())
        throw std::runtime_error("transfer: x = 0 not inside the table");
    size_t high = above - x.begin() + 1, low = above - x.begin() - 2;
    return (transfer.y_mv[high] - transfer.y_mv[low]) / (x[high] - x[low]);
}

double transfer_at(const Transfer& transfer, double x_mv) {
    const auto& x = transfer.x_mv;
    const auto& y = transfer.y_mv;
    if (x.size() < 2 || x.size() != y.size()) throw std::runtime_error("transfer: not a table");
    if (x_mv <= x.front()) return y.front();
    if (x_mv >= x.back()) return y.back();
    size_t high = std::upper_bound(x.begin(), x.end(), x_mv) - x.begin();
    double share = (x_mv - x[high - 1]) / (x[high] - x[high - 1]);
    return y[high - 1] + share * (y[high] - y[high - 1]);
}

StaticCheck check_static_transfer(const meas::Wave& wave, const Transfer& data, double start, double stop,
                                  int max_lag_ps) {
    const auto& time = wave.scale;
    if (time.empty() || start - max_lag_ps * 1e-12 < time.front() || stop > time.back() || !(stop > start))
        throw std::runtime_error("static check: window outside the run");
    const auto& ctle = wave.col("ctle_one");
    const auto& latch = wave.col("data_one");
    int count = (int)std::floor((stop - start) / 1e-12) + 1;
    int span = count + max_lag_ps;
    std::vector<double> predicted(span), actual(count);
    for (int i = 0; i < span; ++i)
        predicted[i] = transfer_at(data, 1e3 * meas::at(time, ctle, start + (i - max_lag_ps) * 1e-12));
    for (int i = 0; i < count; ++i) actual[i] = 1e3 * meas::at(time, latch, start + i * 1e-12);

    StaticCheck best{0, 0, -1};
    for (int lag = 0; lag <= max_lag_ps; ++lag) {
        double sum = 0, worst = 0;
        for (int i = 0; i < count; ++i) {
            double error = actual[i] - predicted[i + max_lag_ps - lag];
            sum += error * error;
            worst = std::max(worst, std::fabs(error));
        }
        double rms = std::sqrt(sum / count);
        if (best.lag_ps < 0 || rms < best.rms_mv) best = {rms, worst, (double)lag};
    }
    return best;
}

std::string buffer_deck(const Corner& corner) {
    std::ostringstream deck;
    deck << deck_head(corner, "buffer transfers and CTLE rest levels") << supply(false)
         << "Xbias ibias vcm_rx vcm_cml vbn_cs vbn_dac vck_cm vdd_die 0 bias\n"
         << "* PAD DRIVE\n"
         << "* A floating source behind 50 ohm a side leaves the common mode to the termination.\n"
         << "Vpad drv_p drv_n DC 0\n"
         << "Rdp drv_p rxp 50\nRdn drv_n rxn 50\n"
         << "* The latches are left off because they draw no DC current at their inputs, and a latch\n"
         << "* with a resting clock flips inside the sweep and stalls it.\n"
         << "Xfront rxp rxn cal" << bus_nets("c", 3) << bus_nets("fe", 6) << bus_nets("dl", 6)
         << " dinp dinn einp einn vcm_rx vbn_cs vbn_dac vdd_die 0 frontend\n"
         << control("cal", 0) << bus("c", sweep_code, 3) << bus("fe", 32, 6) << bus("dl", 0, 6)
         << "* WIRE LOAD\n";
    for (const char* net : {"vcm_rx", "vcm_cml", "vbn_cs", "vbn_dac", "vck_cm", "dinp", "dinn", "einp", "einn"})
        deck << "Cw_" << net << " " << net << " 0 {cwire}\n";

    // The step is rounded down, so the fourth step ends within 1 mV under vdd and is not lost
    // to rounding past the end of the sweep.
    std::string vdd = fmt("%.4f", corner.vdd);
    std::string quarter = fmt("%.4f", std::floor(corner.vdd / 4 * 1e4) / 1e4 - 1e-4);
    deck << ".control\n"
         << "dc vpad " << fmt("%.3f", -sweep_limit) << " " << fmt("%.3f", sweep_limit) << " "
         << fmt("%.4f", sweep_step) << "\n"
         << "let ctle = v(xfront.mp) - v(xfront.mn)\n"
         << "let data = v(dinp) - v(dinn)\n"
         << "let error = v(einp) - v(einn)\n"
         << "set wr_singlescale\nset wr_vecnames\noption numdgt=8\n"
         << "wrdata buffers.txt ctle data error\n";

    // REST LEVELS
    // The code lines are swept rather than altered, because a sweep carries its solution from
    // point to point, where a fresh operating point a code costs a second of gmin stepping.
    for (int high = 0; high < 2; ++high) {
        deck << "alter vc_c2 dc = " << (high ? vdd : "0") << "\n"
             << "dc vc_c0 0 " << vdd << " " << quarter << " vc_c1 0 " << vdd << " " << quarter << "\n"
             << "let ctle = v(xfront.mp) - v(xfront.mn)\n"
             << "let line0 = v(c0_s)\nlet line1 = v(c1_s)\nlet line2 = v(c2_s)\n"
             << "wrdata rest" << high << ".txt ctle line0 line1 line2\n";
    }
    deck << "echo ANALYSIS DONE\n.endc\n.end\n";
    return deck.str();
}

std::vector<double> rest_levels(const std::vector<meas::Wave>& sweeps, double vdd) {
    std::vector<double> rest(ctle_code_count, 0.0);
    std::vector<bool> seen(ctle_code_count, false);
    auto level = [&](double volts) {
        if (std::fabs(volts) < 2e-3) return 0;
        if (std::fabs(volts - vdd) < 2e-3) return 1;
        return -1;
    };
    for (const auto& sweep : sweeps) {
        const auto& ctle = sweep.col("ctle");
        for (size_t row = 0; row < sweep.scale.size(); ++row) {
            int bits[3];
            bool whole = true;
            for (int line = 0; line < 3; ++line) {
                bits[line] = level(sweep.col("line" + std::to_string(line))[row]);
                whole = whole && bits[line] >= 0;
            }
            if (!whole) continue;
            int code = bits[0] | bits[1] << 1 | bits[2] << 2;
            if (seen[code]) throw std::runtime_error("rest levels: code " + std::to_string(code) + " twice");
            if (!std::isfinite(ctle[row])) throw std::runtime_error("rest levels: value not finite");
            rest[code] = 1e3 * ctle[row];
            seen[code] = true;
        }
    }
    for (int code = 0; code < ctle_code_count; ++code)
        if (!seen[code]) throw std::runtime_error("rest levels: no level for code " + std::to_string(code));
    return rest;
}

FrontEndStatics measure_statics(const std::string& dir, double vdd) {
    meas::Wave wave = meas::read_wrdata(dir + "/buffers.txt");
    std::vector<double> x, data, error;
    for (size_t i = 0; i < wave.scale.size(); ++i) {
        x.push_back(1e3 * wave.col("ctle")[i]);
        data.push_back(1e3 * wave.col("data")[i]);
        error.push_back(1e3 * wave.col("error")[i]);
    }
    FrontEndStatics statics;
    statics.data = static_transfer(x, data, transfer_min_step_mv);
    statics.error = static_transfer(x, error, transfer_min_step_mv);
    statics.rest_mv = rest_levels({meas::read_wrdata(dir + "/rest0.txt"), meas::read_wrdata(dir + "/rest1.txt")}, vdd);
    return statics;
}

}
