#pragma once
#include <array>
#include <cstdint>
#include <deque>
#include <functional>
#include <memory>

#include "model/eye.h"
#include "model/logic.h"
#include "model/params.h"
#include "model/random.h"
#include "model/sampling.h"
#include "model/source.h"

namespace model {

struct LaneSettings {
    SourceSettings source;
    double noise_mv = 0;         // rms at every latch input
    uint64_t noise_seed = 1;
    int latency_words = -1;      // clk_2g cycles, -1 takes the parameter file's
    bool errors_low = false;     // error decisions held at 0 once cal is off
};

// What happened in one clk_2g cycle.
struct CycleRecord {
    uint8_t data = 0;   // decisions sampled in this cycle, data[0] earliest
    uint8_t err = 0;
    long position = 0;  // interpolator position the samples used
    LogicOutputs outputs;
};

// The bit-level lane: driver and channel by superposition, buffers, latches at their instants,
// the sampler-to-logic latency and the logic, whose codes set the next samples.
class Lane {
public:
    Lane(const Params& params, Logic& logic, const LaneSettings& settings, std::function<int()> pattern);

    void reset();

    // Samples with the codes now driven, passes on the word that has waited out the latency,
    // and clocks the logic.
    const CycleRecord& cycle(const LogicInputs& control = LogicInputs{});

    long cycles() const { return cycles_; }
    const LogicOutputs& outputs() const { return outputs_; }
    const Codes& codes() const { return outputs_.codes; }
    long position() const { return position_; }
    int pi_violations() const { return pi_violations_; }
    int code_wraps() const { return code_wraps_; }
    int monitor_mismatches() const { return monitor_mismatches_; }  // pi_code against the lines

    // Sampling phase of the data latches against the sampled bit's edge, averaged while enabled.
    void measure_phase(bool on) { measuring_ = on; }
    double mean_phase_ps() const { return phase_count_ ? phase_sum_ / phase_count_ : 0.0; }
    long phase_samples() const { return phase_count_; }
    const std::array<PhaseRecord, 2>& phase_records() const { return phase_records_; }  // even, odd data

    // Error decisions held at 0 from now on, as a blind detector.
    void blind_errors(bool on) { settings_.errors_low = on; }

    // Front-end gain against the one the lane was trained at, applied to the CTLE output swing.
    void set_gain(double gain) { gain_ = gain; }
    double gain() const { return gain_; }

    Source& source() { return source_; }
    const InstantTable& instants() const { return instants_; }

private:
    double ctle_at(double t_ps);
    void sample(CycleRecord& record);

    const Params& params_;
    Logic& logic_;
    LaneSettings settings_;
    InstantTable instants_;
    Source source_;
    Gaussian noise_;
    int latency_;
    std::array<double, ctle_codes> peak_ps_{};
    std::array<CursorTable, ctle_codes> cursors_;  // built on first use

    std::deque<std::pair<uint8_t, uint8_t>> pipeline_;
    LogicOutputs outputs_;
    CycleRecord record_;
    long cycles_ = 0;
    long position_ = 0;
    int pi_violations_ = 0;
    int code_wraps_ = 0;
    int monitor_mismatches_ = 0;
    bool measuring_ = false;
    double gain_ = 1.0;
    double phase_sum_ = 0;
    long phase_count_ = 0;
    std::array<PhaseRecord, 2> phase_records_;
};

// PRBS CHECKER
// Seeds from the received bits, confirms the next 62 against the generator, and from then on
// counts every mismatch without ever seeding again, so a slip shows as errors.
class PrbsChecker {
public:
    PrbsChecker(int order, int tap) : order_(order), tap_(tap) {}
    void feed(int bit);
    bool counting() const { return counting_; }
    long bits() const { return bits_; }
    long errors() const { return errors_; }

private:
    int order_, tap_;
    uint64_t history_ = 0;
    int filled_ = 0;
    int confirmed_ = 0;
    bool counting_ = false;
    long bits_ = 0;
    long errors_ = 0;
};

}
