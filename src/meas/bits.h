#pragma once
#include <cstdint>
#include <vector>

namespace meas {

constexpr int undecided = -1;  // a received bit too close to the threshold

// ALIGNMENT
struct Alignment {
    int delay;         // received[k] is compared with sent[k - delay]
    long errors;       // undecided bits count as errors
    long compared;
    long first;        // first compared index of received
    long next_errors;  // fewest errors at any other delay, -1 if the range holds one delay
};

// Every delay in [min_delay, max_delay] is scored on the same received bits, those that
// have a sent partner at every delay of the range, and there must be at least min_compared.
// Polarity is never inverted, so an inverted stream reads as errors.
Alignment align_by_delay(const std::vector<int>& sent, const std::vector<int>& received,
                         int min_delay, int max_delay, long min_compared);

// DESERIALISER OUTPUTS
// data[0] is the earliest bit of a cycle, data[2i] the i-th even bit and data[2i+1] the
// i-th odd bit, so the serial order is data[0], data[1], ... data[width - 1].
std::vector<int> bits_from_words(const std::vector<uint32_t>& words, int width = 8);

// lines[i][cycle] is the decision of data[i] in that cycle (0, 1 or undecided).
std::vector<int> bits_from_lines(const std::vector<std::vector<int>>& lines);

// CMOS SAMPLER
// 1 above vdd/2 + 0.1 vdd, 0 below vdd/2 - 0.1 vdd, otherwise undecided.
std::vector<int> sample_cmos(const std::vector<double>& time, const std::vector<double>& volts,
                             const std::vector<double>& instants, double vdd);

}
