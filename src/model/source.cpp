#include "model/source.h"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace model {

Source::Source(const SourceSettings& settings, std::function<int()> pattern)
    : settings_(settings), pattern_(std::move(pattern)), jitter_(settings.seed) {
    if (!(settings.ui_ps > 0)) throw std::runtime_error("source: ui must be positive");
    data_ui_ = settings.ui_ps / (1.0 + settings.ppm * 1e-6);
    sj_amplitude_ps_ = settings.sj_ui_pp / 2 * settings.ui_ps;
    margin_ps_ = sj_amplitude_ps_ + 8 * settings.rj_ui_rms * settings.ui_ps + settings.ui_ps;
}

double Source::edge(long index) {
    double nominal = settings_.offset_ps + index * data_ui_;
    double sj = sj_amplitude_ps_ * std::sin(2 * M_PI * settings_.sj_hz * nominal * 1e-12 + settings_.sj_phase_rad);
    double rj = settings_.rj_ui_rms > 0 ? settings_.rj_ui_rms * settings_.ui_ps * jitter_.next() : 0.0;
    return nominal + sj + rj;
}

void Source::extend(long index) {
    while (first_ + (long)bits_.size() <= index) {
        long n = first_ + (long)bits_.size();
        int level = pattern_();
        if (level < -1 || level > 1) throw std::runtime_error("source: level not -1, 0 or 1");
        bits_.push_back({(double)level, edge(n)});
        levels_.push_back(level);
    }
}

const Bit* Source::window(double from_ps, double to_ps, std::size_t& count) {
    long low = (long)std::floor((from_ps - margin_ps_ - settings_.offset_ps) / data_ui_);
    long high = (long)std::ceil((to_ps + margin_ps_ - settings_.offset_ps) / data_ui_);
    if (low < 0) low = 0;
    if (high < low) high = low;
    if (low < first_) throw std::runtime_error("source: window reaches bits already dropped");
    extend(high);

    drop_before(low);
    count = high - low + 1;
    return &bits_[low - first_];
}

long Source::bit_at(double t_ps, double lag_ps) const {
    long index = (long)std::floor((t_ps - lag_ps - settings_.offset_ps) / data_ui_);
    if (index < first_) index = first_;
    long last = first_ + (long)bits_.size() - 1;
    if (index > last) index = last;
    while (index > first_ && bits_[index - first_].edge_ps + lag_ps > t_ps) --index;
    while (index < last && bits_[index + 1 - first_].edge_ps + lag_ps <= t_ps) ++index;
    return index;
}

long Source::bit_before(double t_ps) {
    long index = (long)std::floor((t_ps - settings_.offset_ps) / data_ui_);
    extend(std::max(index, 0L) + 2);
    if (index < first_) index = first_;
    while (index >= first_ && bits_[index - first_].edge_ps > t_ps) --index;
    while (bits_[index + 1 - first_].edge_ps <= t_ps) {
        ++index;
        extend(index + 1);
    }
    return index;
}

const double* Source::levels(long first, long count) {
    if (first < first_) throw std::runtime_error("source: levels reach bits already dropped");
    extend(first + count - 1);
    drop_before(first);
    return &levels_[first - first_];
}

// Old bits go now and then, keeping some history for bit_at.
void Source::drop_before(long index) {
    long keep = index - 4096;
    if (keep - first_ <= 65536) return;
    bits_.erase(bits_.begin(), bits_.begin() + (keep - first_));
    levels_.erase(levels_.begin(), levels_.begin() + (keep - first_));
    first_ = keep;
}

}
