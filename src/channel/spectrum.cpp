#include "channel/spectrum.h"

#include <cmath>
#include <stdexcept>

namespace channel {

static const double pi = 3.14159265358979323846;

static double sinc(double x) {
    if (std::fabs(x) < 1e-12) return 1.0;
    return std::sin(pi * x) / (pi * x);
}

static bool finite(Complex value) {
    return std::isfinite(value.real()) && std::isfinite(value.imag());
}

Complex port_s21(Complex load, Complex source) {
    if (!finite(load) || !finite(source) || std::abs(source) == 0.0)
        throw std::runtime_error("s21: bad source or load voltage");
    return 2.0 * load / source;
}

double insertion_loss_db(Complex s21) {
    double magnitude = std::abs(s21);
    if (!finite(s21) || magnitude == 0.0) throw std::runtime_error("loss: S21 is zero or not finite");
    return -20.0 * std::log10(magnitude);
}

std::vector<Complex> dft(const std::vector<double>& times, const std::vector<double>& samples,
                         const std::vector<double>& freqs) {
    if (times.size() != samples.size() || times.size() < 2)
        throw std::runtime_error("dft: times and samples differ in length or are too short");
    double dt = (times.back() - times.front()) / double(times.size() - 1);
    if (!(dt > 0.0)) throw std::runtime_error("dft: times do not rise");
    for (size_t n = 1; n < times.size(); ++n)
        if (std::fabs(times[n] - times[n - 1] - dt) > 1e-6 * dt)
            throw std::runtime_error("dft: samples are not uniformly spaced");

    std::vector<Complex> spectrum;
    spectrum.reserve(freqs.size());
    for (double f : freqs) {
        Complex sum = 0.0;
        for (size_t n = 0; n < times.size(); ++n) {
            if (!std::isfinite(samples[n])) throw std::runtime_error("dft: sample is not finite");
            sum += samples[n] * std::polar(1.0, -2.0 * pi * f * times[n]);
        }
        spectrum.push_back(sum * dt);
    }
    return spectrum;
}

std::vector<double> inverse_dft(const std::vector<Complex>& spectrum, double df,
                                const std::vector<double>& times) {
    if (spectrum.empty() || !(df > 0.0)) throw std::runtime_error("inverse dft: empty spectrum or bad step");
    for (const Complex& value : spectrum)
        if (!finite(value)) throw std::runtime_error("inverse dft: value is not finite");

    std::vector<double> samples;
    samples.reserve(times.size());
    for (double t : times) {
        double sum = spectrum[0].real();
        for (size_t k = 1; k < spectrum.size(); ++k)
            sum += 2.0 * (spectrum[k] * std::polar(1.0, 2.0 * pi * double(k) * df * t)).real();
        samples.push_back(sum * df);
    }
    return samples;
}

double trapezoid(double t, double height, double width, double edge, double start) {
    double fall = start + width;
    if (t <= start || t >= fall + edge) return 0.0;
    if (t < start + edge) return height * (t - start) / edge;
    if (t <= fall) return height;
    return height * (fall + edge - t) / edge;
}

// A rectangle of the pulse width convolved with a unit-area rectangle of the edge time.
Complex trapezoid_spectrum(double f, double height, double width, double edge, double start) {
    if (!(width >= edge) || !(edge > 0.0)) throw std::runtime_error("trapezoid: width must cover the edge");
    double centre = start + 0.5 * edge + 0.5 * width;
    return height * width * sinc(f * width) * sinc(f * edge) * std::polar(1.0, -2.0 * pi * f * centre);
}

}
