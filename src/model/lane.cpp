#include "model/lane.h"

#include <cmath>
#include <stdexcept>

#include "model/eye.h"
#include "model/signal.h"
#include "model/slicer.h"

namespace model {

Lane::Lane(const Params& params, Logic& logic, const LaneSettings& settings, std::function<int()> pattern)
    : params_(params),
      logic_(logic),
      settings_(settings),
      instants_(unwrap_instants(params)),
      source_(settings.source, std::move(pattern)),
      noise_(settings.noise_seed),
      latency_(settings.latency_words > 0 ? settings.latency_words : params.latency_words) {
    for (int code = 0; code < ctle_codes; ++code) peak_ps_[code] = peak_phase_ps(params.response[code]);
    if (latency_ < 1) throw std::runtime_error("lane: latency must be at least one cycle");
    if (settings.noise_mv < 0) throw std::runtime_error("lane: noise must not be negative");
}

void Lane::reset() {
    outputs_ = logic_.reset(4);
    position_ = follow_code(0, pi_code_from_lines(outputs_.pi));
    pipeline_.clear();
    cycles_ = 0;
    pi_violations_ = 0;
    code_wraps_ = 0;
    monitor_mismatches_ = 0;
    phase_sum_ = 0;
    phase_count_ = 0;
    phase_records_ = {};
}

double Lane::ctle_at(double t_ps) {
    int code = outputs_.codes.ctle;

    // FAST PATH
    // Without random jitter a cursor table gives the sum several times faster. It moves the bits
    // of the response span with the sampled bit's sinusoidal jitter, which at 0.3 UIpp and 1 MHz
    // differs from the full sum by under 0.05 mV.
    if (!source_.jittered_edges()) {
        CursorTable& table = cursors_[code];
        if (table.rows.empty()) table = cursor_table(params_.response[code], source_.nominal_ui_ps());
        long n = source_.bit_before(t_ps);
        if (n - table.k_last >= 0) {
            const double* levels = source_.levels(n - table.k_last, table.k_last - table.k_first + 1);
            return ctle_output_mv(params_.ctle_rest_mv[code], table, levels, t_ps - source_.bit(n).edge_ps);
        }
    }

    const Response& response = params_.response[code];
    std::size_t count;
    const Bit* bits = source_.window(t_ps - response.end_ps(), t_ps - response.t0_ps, count);
    return ctle_output_mv(params_.ctle_rest_mv[code], response, bits, count, t_ps);
}

void Lane::sample(CycleRecord& record) {
    const Codes& codes = outputs_.codes;
    check_codes(codes);
    double peak = peak_ps_[codes.ctle];
    record.data = 0;
    record.err = 0;
    record.position = position_;

    for (int period = 0; period < 4; ++period) {
        long clock = 4 * cycles_ + period;
        for (int odd = 0; odd < 2; ++odd) {
            int data_latch = odd ? odd_data : even_data;
            int error_latch = odd ? odd_error : even_error;
            double t_data = sampling_instant_ps(instants_, data_latch, clock, position_);
            double t_error = sampling_instant_ps(instants_, error_latch, clock, position_);

            double y_data = codes.cal ? 0.0 : ctle_at(t_data);
            double y_error = codes.cal ? 0.0 : t_error == t_data ? y_data : ctle_at(t_error);
            if (gain_ != 1.0 && !codes.cal) {
                double rest = params_.ctle_rest_mv[codes.ctle];
                y_data = rest + gain_ * (y_data - rest);
                y_error = rest + gain_ * (y_error - rest);
            }
            double x_data = data_input_mv(params_, codes, y_data);
            double x_error = error_input_mv(params_, codes, y_error);
            if (settings_.noise_mv > 0) {
                x_data += settings_.noise_mv * noise_.next();
                x_error += settings_.noise_mv * noise_.next();
            }

            int bit = 2 * period + odd;
            record.data |= (uint8_t)(decide(params_, codes, data_latch, x_data) << bit);
            int error = settings_.errors_low && !codes.cal ? 0 : decide(params_, codes, error_latch, x_error);
            record.err |= (uint8_t)(error << bit);

            if (measuring_ && !codes.cal) {
                double lag = peak - params_.ui_ps / 2;
                long n = source_.bit_at(t_data, lag);
                double phase = t_data - source_.bit(n).edge_ps;
                phase_sum_ += phase;
                ++phase_count_;

                // A bit lasts a little over a UI under the jitter, so the bins reach past it.
                PhaseRecord& record = phase_records_[odd];
                double bin = params_.ui_ps / 256;
                if (record.counts.empty()) record = PhaseRecord(lag - 4 * bin, bin, 264);
                record.add(phase);
            }
        }
    }
}

const CycleRecord& Lane::cycle(const LogicInputs& control) {
    sample(record_);

    // LATENCY
    pipeline_.push_back({record_.data, record_.err});
    LogicInputs inputs = control;
    inputs.data = 0;
    inputs.err = 0;
    if ((int)pipeline_.size() >= latency_) {
        inputs.data = pipeline_.front().first;
        inputs.err = pipeline_.front().second;
        pipeline_.pop_front();
    }

    // LOGIC
    PiLines before = outputs_.pi;
    outputs_ = logic_.cycle(inputs);
    record_.outputs = outputs_;

    // INTERPOLATOR
    if (!pi_step_allowed(before, outputs_.pi)) ++pi_violations_;
    int code = pi_code_from_lines(outputs_.pi);
    if (outputs_.pi_code != code) ++monitor_mismatches_;
    long next = follow_code(position_, code);
    if (std::labs(next - position_) > 1) ++pi_violations_;
    if (turn_of(next) != turn_of(position_)) ++code_wraps_;
    position_ = next;
    ++cycles_;
    return record_;
}

void PrbsChecker::feed(int bit) {
    uint64_t mask = (order_ < 64) ? ((1ull << order_) - 1) : ~0ull;
    if (filled_ < order_) {
        history_ = ((history_ << 1) | (uint64_t)bit) & mask;
        ++filled_;
        return;
    }
    // b[n] = b[n - order] ^ b[n - tap], with b[n - 1] in bit 0
    int predicted = (int)(((history_ >> (order_ - 1)) ^ (history_ >> (tap_ - 1))) & 1);
    history_ = ((history_ << 1) | (uint64_t)predicted) & mask;
    if (!counting_) {
        if (predicted != bit) {
            history_ = 0;
            filled_ = 0;
            confirmed_ = 0;
            return;
        }
        if (++confirmed_ >= 2 * order_) counting_ = true;
        return;
    }
    ++bits_;
    if (predicted != bit) ++errors_;
}

}
