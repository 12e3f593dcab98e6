#include "model/eye.h"

#include <algorithm>
#include <cmath>
#include <stdexcept>

#include "model/signal.h"

namespace model {

namespace {

constexpr double bin_mv = 0.01;  // grid of the intersymbol distribution
constexpr int margin_steps = 256;  // margin grid, steps a UI

struct Level {
    double mv;
    double probability;
};

// Distribution of sum a_k h_k over k != main, a_k = +-1 with equal odds.
std::vector<Level> isi_distribution(const Cursors& cursors) {
    double span = 0;
    for (size_t k = 0; k < cursors.mv.size(); ++k)
        if (k != cursors.main) span += std::fabs(cursors.mv[k]);
    long half = (long)std::ceil(span / bin_mv) + (long)cursors.mv.size() + 1;
    std::vector<double> density(2 * half + 1, 0.0), next(2 * half + 1);
    density[half] = 1.0;
    long reach = 0;
    for (size_t k = 0; k < cursors.mv.size(); ++k) {
        if (k == cursors.main) continue;
        long shift = std::lround(cursors.mv[k] / bin_mv);
        if (shift == 0) continue;
        shift = std::labs(shift);
        std::fill(next.begin(), next.end(), 0.0);
        for (long i = half - reach; i <= half + reach; ++i) {
            if (density[i] == 0) continue;
            next[i + shift] += 0.5 * density[i];
            next[i - shift] += 0.5 * density[i];
        }
        reach += shift;
        density.swap(next);
    }
    std::vector<Level> levels;
    for (long i = half - reach; i <= half + reach; ++i)
        if (density[i] > 0) levels.push_back({(i - half) * bin_mv, density[i]});
    return levels;
}

double isi_span(const Cursors& cursors) {
    double span = 0;
    for (size_t k = 0; k < cursors.mv.size(); ++k)
        if (k != cursors.main) span += std::fabs(cursors.mv[k]);
    return span;
}

double below(double x, double sigma) { return 0.5 * std::erfc(-x / (sigma * M_SQRT2)); }

void require_cursors(const Cursors& cursors) {
    if (cursors.mv.empty() || cursors.main >= cursors.mv.size()) throw std::runtime_error("eye: no main cursor");
    for (double value : cursors.mv)
        if (!std::isfinite(value)) throw std::runtime_error("eye: cursor not finite");
}

}

Cursors cursors_at(const Response& response, double phase_ps, double ui_ps) {
    long first = (long)std::ceil((response.t0_ps - phase_ps) / ui_ps);
    long last = (long)std::floor((response.end_ps() - phase_ps) / ui_ps);
    first = std::min(first, 0L);
    last = std::max(last, 0L);
    Cursors cursors;
    for (long k = first; k <= last; ++k) cursors.mv.push_back(response_at(response, phase_ps + k * ui_ps));
    cursors.main = (size_t)(-first);
    return cursors;
}

double peak_phase_ps(const Response& response) {
    size_t peak = 0;
    for (size_t i = 1; i < response.mv.size(); ++i)
        if (response.mv[i] > response.mv[peak]) peak = i;
    return response.t0_ps + peak * response.step_ps;
}

double statistical_eye_mv(const Cursors& cursors, double rest_mv, const Transfer& buffer, double noise_mv,
                          double error_rate) {
    require_cursors(cursors);
    if (!(noise_mv >= 0)) throw std::runtime_error("eye: noise must not be negative");
    double h0 = cursors.mv[cursors.main];

    // Every pattern of a finite response has a nonzero chance, so without noise the eye at
    // any error rate is the peak-distortion eye.
    if (noise_mv == 0) {
        double span = isi_span(cursors);
        return transfer_at(buffer, rest_mv + h0 - span) - transfer_at(buffer, rest_mv - h0 + span);
    }
    if (!(error_rate > 0 && error_rate < 0.5)) throw std::runtime_error("eye: error rate outside (0, 0.5)");

    std::vector<Level> isi = isi_distribution(cursors);
    std::vector<Level> ones, zeros;
    for (const auto& level : isi) {
        ones.push_back({transfer_at(buffer, rest_mv + h0 + level.mv), level.probability});
        zeros.push_back({transfer_at(buffer, rest_mv - h0 + level.mv), level.probability});
    }
    double low = ones.front().mv, high = ones.front().mv;
    for (const auto& level : ones) low = std::min(low, level.mv), high = std::max(high, level.mv);
    for (const auto& level : zeros) low = std::min(low, level.mv), high = std::max(high, level.mv);
    low -= 12 * noise_mv;
    high += 12 * noise_mv;

    // Level that a 1 falls below, and a 0 rises above, with the given probability.
    auto solve = [&](const std::vector<Level>& levels, bool one) {
        double a = low, b = high;
        for (int i = 0; i < 80; ++i) {
            double v = 0.5 * (a + b), tail = 0;
            for (const auto& level : levels)
                tail += level.probability * (one ? below(v - level.mv, noise_mv) : below(level.mv - v, noise_mv));
            if ((tail < error_rate) == one) a = v;
            else b = v;
        }
        return 0.5 * (a + b);
    };
    return solve(ones, true) - solve(zeros, false);
}

double slicer_error_rate(const Cursors& cursors, double rest_mv, const Transfer& buffer, double noise_mv,
                         double threshold_mv) {
    require_cursors(cursors);
    if (!(noise_mv > 0)) throw std::runtime_error("error rate: noise must be positive");
    double h0 = cursors.mv[cursors.main];
    double rate = 0;
    for (const auto& level : isi_distribution(cursors)) {
        double one = transfer_at(buffer, rest_mv + h0 + level.mv);
        double zero = transfer_at(buffer, rest_mv - h0 + level.mv);
        rate += 0.5 * level.probability * (below(threshold_mv - one, noise_mv) + below(zero - threshold_mv, noise_mv));
    }
    return rate;
}

Sweep channel_sweep(const Params& params) {
    Sweep sweep;
    for (int code = 0; code < ctle_codes; ++code) {
        const Response& response = params.response[code];
        double peak = peak_phase_ps(response);
        sweep.eye_mv[code] = -1e9;
        for (int step = -64; step <= 64; ++step) {
            double phase = peak + step * params.ui_ps / 64;
            Cursors cursors = cursors_at(response, phase, params.ui_ps);
            double eye = statistical_eye_mv(cursors, params.ctle_rest_mv[code], params.buffer_data, 0.0, 1e-12);
            if (eye > sweep.eye_mv[code]) {
                sweep.eye_mv[code] = eye;
                sweep.phase_ps[code] = phase;
            }
        }
        if (sweep.eye_mv[code] > sweep.eye_mv[sweep.best]) sweep.best = code;
    }
    return sweep;
}

PhaseRecord::PhaseRecord(double origin, double bin, int bins) : origin_ps(origin), bin_ps(bin), counts(bins, 0) {
    if (!std::isfinite(origin) || !std::isfinite(bin) || !(bin > 0) || bins < 1)
        throw std::runtime_error("phase record: bad bins");
}

void PhaseRecord::add(double phase_ps) {
    double bin = std::floor((phase_ps - origin_ps) / bin_ps);
    if (!(bin >= 0 && bin < (double)counts.size())) throw std::runtime_error("phase record: phase outside its bins");
    ++counts[(size_t)bin];
}

void PhaseRecord::merge(const PhaseRecord& other) {
    if (other.counts.empty()) return;
    if (counts.empty()) {
        *this = other;
        return;
    }
    if (other.origin_ps != origin_ps || other.bin_ps != bin_ps || other.counts.size() != counts.size())
        throw std::runtime_error("phase record: merging records with different bins");
    for (size_t i = 0; i < counts.size(); ++i) counts[i] += other.counts[i];
}

long PhaseRecord::samples() const {
    long total = 0;
    for (long count : counts) total += count;
    return total;
}

Dither no_dither() { return Dither{{1.0}, 0, 0.0, 0.0}; }

Dither phase_dither(const PhaseRecord& record, double phase_ps, double ui_ps) {
    if (!std::isfinite(record.origin_ps) || !std::isfinite(record.bin_ps) || !(record.bin_ps > 0))
        throw std::runtime_error("dither: phase record without valid bins");
    if (!std::isfinite(phase_ps) || !std::isfinite(ui_ps) || !(ui_ps > 0))
        throw std::runtime_error("dither: sampling phase or UI not finite");
    long total = 0;
    for (long count : record.counts) {
        if (count < 0) throw std::runtime_error("dither: negative count in the phase record");
        total += count;
    }
    if (total == 0) throw std::runtime_error("dither: empty phase record");

    // MOMENTS
    auto offset_ps = [&](size_t bin) { return record.origin_ps + (bin + 0.5) * record.bin_ps - phase_ps; };
    double sum = 0;
    for (size_t bin = 0; bin < record.counts.size(); ++bin) sum += record.counts[bin] * offset_ps(bin);
    double mean = sum / total;
    double square = 0;
    for (size_t bin = 0; bin < record.counts.size(); ++bin) {
        double deviation = offset_ps(bin) - mean;
        square += record.counts[bin] * deviation * deviation;
    }

    // GRID
    double step = ui_ps / margin_steps;
    size_t first = 0, last = record.counts.size() - 1;
    while (record.counts[first] == 0) ++first;
    while (record.counts[last] == 0) --last;
    long low = std::min(0L, (long)std::floor(offset_ps(first) / step));
    long high = std::max(0L, (long)std::floor(offset_ps(last) / step) + 1);
    Dither dither;
    dither.weight.assign(high - low + 1, 0.0);
    dither.centre = (int)-low;
    for (size_t bin = first; bin <= last; ++bin) {
        if (record.counts[bin] == 0) continue;
        double position = offset_ps(bin) / step;
        long below = (long)std::floor(position);
        double fraction = position - below;
        double probability = (double)record.counts[bin] / total;
        dither.weight[below - low] += (1 - fraction) * probability;
        dither.weight[below - low + 1] += fraction * probability;
    }
    dither.mean_ui = mean / ui_ps;
    dither.rms_ui = std::sqrt(square / total) / ui_ps;
    dither.earliest_ui = offset_ps(first) / ui_ps;
    dither.latest_ui = offset_ps(last) / ui_ps;
    return dither;
}

std::vector<double> jitter_kernel(const Dither& dither, double sigma_steps, int& centre) {
    if (dither.weight.empty() || dither.centre < 0 || dither.centre >= (int)dither.weight.size())
        throw std::runtime_error("margin: dither without its centre");
    if (!(sigma_steps >= 0)) throw std::runtime_error("margin: jitter must not be negative");
    int reach = sigma_steps > 0 ? (int)std::ceil(7 * sigma_steps) : 0;
    std::vector<double> gaussian(2 * reach + 1, 1.0);
    if (sigma_steps > 0)
        for (int i = -reach; i <= reach; ++i) gaussian[i + reach] = std::exp(-0.5 * i * i / (sigma_steps * sigma_steps));

    std::vector<double> kernel(dither.weight.size() + 2 * reach, 0.0);
    for (size_t m = 0; m < dither.weight.size(); ++m)
        for (size_t i = 0; i < gaussian.size(); ++i) kernel[m + i] += dither.weight[m] * gaussian[i];
    centre = dither.centre + reach;
    return kernel;
}

Margin timing_margin(const Params& params, int ctle_code, double phase_ps, double threshold_mv, double rj_ui,
                     double noise_mv, double error_rate, const Dither& dither) {
    if (!(rj_ui >= 0)) throw std::runtime_error("margin: jitter must not be negative");
    const Response& response = params.response[ctle_code];
    constexpr int steps = margin_steps;
    double step_ps = params.ui_ps / steps;

    std::vector<double> rate(2 * steps + 1);
    for (int j = -steps; j <= steps; ++j) {
        Cursors cursors = cursors_at(response, phase_ps + j * step_ps, params.ui_ps);
        rate[j + steps] = slicer_error_rate(cursors, params.ctle_rest_mv[ctle_code], params.buffer_data, noise_mv, threshold_mv);
    }

    // DITHER AND RANDOM JITTER
    // rate at offset j averaged over the kernel: sum_i K_i rate(j + i - centre) / sum_i K_i
    int centre = 0;
    std::vector<double> kernel = jitter_kernel(dither, rj_ui * steps, centre);
    double total = 0;
    for (double weight : kernel) total += weight;
    std::vector<double> jittered(rate.size());
    for (int j = 0; j <= 2 * steps; ++j) {
        double sum = 0;
        for (int i = 0; i < (int)kernel.size(); ++i) sum += kernel[i] * rate[std::clamp(j + i - centre, 0, 2 * steps)];
        jittered[j] = sum / total;
    }

    // CONTOUR
    Margin margin{0, 0, 0, {}, rate, jittered};
    for (int j = -steps; j <= steps; ++j) margin.offset_ui.push_back((double)j / steps);
    if (!(jittered[steps] < error_rate)) return margin;
    auto crossing = [&](int direction) {
        int j = steps;
        while (j + direction >= 0 && j + direction <= 2 * steps && jittered[j + direction] < error_rate) j += direction;
        if (j + direction < 0 || j + direction > 2 * steps) return (double)(j - steps);
        double inside = std::log(std::max(jittered[j], 1e-300)), outside = std::log(std::max(jittered[j + direction], 1e-300));
        double fraction = (std::log(error_rate) - inside) / (outside - inside);
        return j - steps + direction * fraction;
    };
    margin.right_ui = crossing(+1) / steps;
    margin.left_ui = crossing(-1) / steps;
    margin.margin_ui = std::min(margin.right_ui, -margin.left_ui);
    return margin;
}

size_t narrowest(const std::vector<Margin>& margins) {
    if (margins.empty()) throw std::runtime_error("margin: no margins to compare");
    size_t least = 0;
    for (size_t i = 1; i < margins.size(); ++i)
        if (margins[i].margin_ui < margins[least].margin_ui) least = i;
    return least;
}

}
