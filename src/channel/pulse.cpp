#include "channel/pulse.h"

#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <stdexcept>

#include "meas/wave.h"

namespace channel {

static const char* done_marker = "CHANNEL RUN DONE";

size_t peak_index(const std::vector<double>& values) {
    if (values.empty()) throw std::runtime_error("peak: no values");
    size_t best = 0;
    for (size_t i = 0; i < values.size(); ++i) {
        if (!std::isfinite(values[i])) throw std::runtime_error("peak: value is not finite");
        if (values[i] > values[best]) best = i;
    }
    return best;
}

Comparison compare(const std::vector<double>& times, const std::vector<double>& measured,
                   const std::vector<double>& predicted, double from, double to) {
    if (times.size() != measured.size() || times.size() != predicted.size())
        throw std::runtime_error("compare: waveforms differ in length");
    Comparison result;
    size_t peak = peak_index(measured);
    result.peak = measured[peak];
    result.peak_time = times[peak];

    bool any = false;
    for (size_t i = 0; i < times.size(); ++i) {
        if (times[i] < from || times[i] > to) continue;
        if (!std::isfinite(predicted[i])) throw std::runtime_error("compare: prediction is not finite");
        double error = measured[i] - predicted[i];
        if (!any || std::fabs(error) > std::fabs(result.worst_error)) {
            result.worst_error = error;
            result.worst_time = times[i];
        }
        any = true;
    }
    if (!any) throw std::runtime_error("compare: no samples in the window");
    return result;
}

Cursors cursors(const std::vector<double>& times, const std::vector<double>& pulse, double peak_time,
                double unit) {
    Cursors result;
    result.main = meas::at(times, pulse, peak_time);
    if (!(result.main > 0.0)) throw std::runtime_error("cursors: main cursor is not positive");
    result.pre = meas::at(times, pulse, peak_time - unit) / result.main;
    result.post1 = meas::at(times, pulse, peak_time + unit) / result.main;
    result.post2 = meas::at(times, pulse, peak_time + 2.0 * unit) / result.main;
    return result;
}

void run_ngspice(const std::string& dir, const std::string& name, const std::string& deck) {
    std::string deck_path = dir + "/" + name + ".sp";
    std::string log_path = dir + "/" + name + ".log";
    {
        std::ofstream out(deck_path);
        if (!out) throw std::runtime_error("cannot write " + deck_path);
        out << deck;
    }

    std::string command = "cd '" + dir + "' && ngspice -b '" + name + ".sp' > '" + name + ".log' 2>&1";
    if (std::system(command.c_str()) != 0) throw std::runtime_error("ngspice failed, see " + log_path);

    // An aborted run can still exit with 0, so the log must close with the marker. A line
    // that ngspice could not read is only a warning, and it drops that element.
    std::ifstream log(log_path);
    if (!log) throw std::runtime_error("no log " + log_path);
    std::string line;
    bool done = false;
    while (std::getline(log, line)) {
        if (line.find(done_marker) == 0) done = true;
        if (line.rfind("Error", 0) == 0 || line.rfind("ERROR", 0) == 0 ||
            line.find("aborted") != std::string::npos || line.find("Timestep too small") != std::string::npos ||
            line.find("is not a valid") != std::string::npos)
            throw std::runtime_error("ngspice: '" + line + "' in " + log_path);
    }
    if (!done) throw std::runtime_error("ngspice did not finish " + deck_path);
}

static std::string number(double value) {
    std::ostringstream text;
    text.precision(12);
    text << value;
    return text.str();
}

// PORTS
// Each side is driven through 50 ohm and loaded by 50 ohm, so S21 is 2 v(load) / v(source).
static std::string ports(const std::string& include, const std::string& plus, const std::string& minus) {
    std::ostringstream deck;
    deck << ".include '" << include << "'\n"
         << "Vp sp 0 " << plus << "\n"
         << "Vn sn 0 " << minus << "\n"
         << "Rsp sp ip 50\n"
         << "Rsn sn in 50\n"
         << "Xch ip in op on channel\n"
         << "Rtp op 0 50\n"
         << "Rtn on 0 50\n";
    return deck.str();
}

static std::string control_start() {
    return ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n";
}

static std::string write_ports(const std::string& file) {
    return "let op_re = real(v(op))\nlet op_im = imag(v(op))\nlet on_re = real(v(on))\n"
           "let on_im = imag(v(on))\nwrdata " + file + " op_re op_im on_re on_im\n";
}

static std::string control_end() {
    return std::string("echo ") + done_marker + "\n.endc\n.end\n";
}

// One-volt differential source, so the transfer to the load is S21 / 2.
static std::vector<Complex> s21_from(const meas::Wave& wave) {
    std::vector<Complex> s21;
    const auto& op_re = wave.col("op_re");
    const auto& op_im = wave.col("op_im");
    const auto& on_re = wave.col("on_re");
    const auto& on_im = wave.col("on_im");
    for (size_t i = 0; i < wave.scale.size(); ++i) {
        Complex load(op_re[i] - on_re[i], op_im[i] - on_im[i]);
        s21.push_back(port_s21(load, 1.0));
    }
    return s21;
}

static std::string ac_source(double magnitude) {
    return "dc 0 ac " + number(magnitude);
}

LossCurve loss_curve(const std::string& include, const std::string& dir, double start, double stop,
                     int per_decade) {
    std::ostringstream deck;
    deck << "channel loss sweep\n"
         << ports(include, ac_source(0.5), ac_source(-0.5)) << control_start()
         << "ac dec " << per_decade << " " << number(start) << " " << number(stop) << "\n"
         << write_ports("loss.txt")
         // A single point is swept as lin 3 and its first row used, because ngspice 45
         // returns one row for lin 2 and the wave reader needs two.
         << "ac lin 3 8e9 9e9\n"
         << write_ports("loss_8g.txt") << control_end();
    run_ngspice(dir, "loss", deck.str());

    meas::Wave wave = meas::read_wrdata(dir + "/loss.txt");
    std::vector<Complex> s21 = s21_from(wave);
    LossCurve curve;
    curve.freqs = wave.scale;
    for (const Complex& value : s21) curve.loss_db.push_back(insertion_loss_db(value));
    curve.loss_8g_db = insertion_loss_db(s21_from(meas::read_wrdata(dir + "/loss_8g.txt"))[0]);
    return curve;
}

static std::string pwl(const Stimulus& stimulus, double sign) {
    double level = 0.5 * sign * stimulus.height;
    double fall = stimulus.start + stimulus.unit;
    return "pwl(0 0 " + number(stimulus.start) + " 0 " + number(stimulus.start + stimulus.edge) + " " +
           number(level) + " " + number(fall) + " " + number(level) + " " + number(fall + stimulus.edge) +
           " 0)";
}

PulseRun pulse_run(const std::string& include, const std::string& dir, const Stimulus& stimulus,
                   const Sweep& sweep) {
    if (sweep.points < 2 || !(sweep.step > 0.0) || !(sweep.dc_point > 0.0) || !(sweep.dc_point < sweep.step))
        throw std::runtime_error("pulse: bad sweep");

    // AC RUNS
    std::ostringstream ac;
    ac << "channel S21 for the pulse\n"
       << ports(include, ac_source(0.5), ac_source(-0.5)) << control_start()
       << "ac lin " << sweep.points << " " << number(sweep.step) << " " << number(sweep.points * sweep.step)
       << "\n"
       << write_ports("ac.txt")
       << "ac lin 3 " << number(sweep.dc_point) << " " << number(2.0 * sweep.dc_point) << "\n"
       << write_ports("dc.txt") << control_end();
    run_ngspice(dir, "ac", ac.str());

    meas::Wave ac_wave = meas::read_wrdata(dir + "/ac.txt");
    meas::Wave dc_wave = meas::read_wrdata(dir + "/dc.txt");
    std::vector<Complex> s21 = s21_from(ac_wave);
    if (s21.size() != size_t(sweep.points)) throw std::runtime_error("pulse: AC run is short");
    for (size_t k = 0; k < s21.size(); ++k)
        if (std::fabs(ac_wave.scale[k] - double(k + 1) * sweep.step) > 1e-6 * sweep.step)
            throw std::runtime_error("pulse: AC points are off the grid");

    PulseRun run;
    size_t at_8g = size_t(std::lround(8e9 / sweep.step)) - 1;
    if (at_8g >= s21.size() || std::fabs(ac_wave.scale[at_8g] - 8e9) > 1.0)
        throw std::runtime_error("pulse: 8 GHz is not on the AC grid");
    run.loss_8g_db = insertion_loss_db(s21[at_8g]);

    // PREDICTED PULSE
    // The coupling capacitors block DC, but their time constant is far longer than the
    // window, so the DC bin takes S21 from a point above their corner.
    std::vector<Complex> output(s21.size() + 1);
    output[0] = 0.5 * s21_from(dc_wave)[0] * stimulus.height * stimulus.unit;
    for (size_t k = 0; k < s21.size(); ++k) {
        double f = double(k + 1) * sweep.step;
        output[k + 1] = 0.5 * s21[k] *
                        trapezoid_spectrum(f, stimulus.height, stimulus.unit, stimulus.edge, stimulus.start);
    }
    for (double t = 0.0; t <= sweep.stop + 1e-15; t += 1e-12) run.times.push_back(t);
    run.predicted = inverse_dft(output, sweep.step, run.times);

    // TRANSIENT RUN
    std::ostringstream tran;
    tran << "channel pulse\n"
         << ports(include, pwl(stimulus, 1.0), pwl(stimulus, -1.0)) << control_start()
         << "tran 1p " << number(sweep.stop) << " 0 " << number(sweep.max_step) << "\n"
         << "let vd = v(op) - v(on)\nwrdata tran.txt vd\n"
         << control_end();
    run_ngspice(dir, "tran", tran.str());

    meas::Wave tran_wave = meas::read_wrdata(dir + "/tran.txt");
    const auto& vd = tran_wave.col("vd");
    for (double t : run.times)
        run.transient.push_back(meas::at(tran_wave.scale, vd, std::min(t, tran_wave.scale.back())));
    return run;
}

}
