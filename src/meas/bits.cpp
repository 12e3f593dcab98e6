#include "bits.h"

#include "signal.h"
#include "wave.h"

#include <algorithm>
#include <stdexcept>

namespace meas {

// ALIGNMENT
Alignment align_by_delay(const std::vector<int>& sent, const std::vector<int>& received,
                         int min_delay, int max_delay, long min_compared) {
    if (sent.empty() || received.empty()) throw std::runtime_error("align: empty bit stream");
    if (min_delay > max_delay) throw std::runtime_error("align: empty delay range");
    if (min_compared < 1) throw std::runtime_error("align: min_compared must be at least 1");
    for (int bit : sent)
        if (bit != 0 && bit != 1) throw std::runtime_error("align: sent bit not 0 or 1");
    for (int bit : received)
        if (bit != 0 && bit != 1 && bit != undecided)
            throw std::runtime_error("align: received bit not 0, 1 or undecided");

    long first = std::max<long>(max_delay, 0);
    long end = std::min<long>(long(received.size()), long(sent.size()) + min_delay);
    if (end - first < min_compared)
        throw std::runtime_error("align: too few bits overlap over the delay range");

    Alignment best{min_delay, -1, end - first, first, -1};
    for (int delay = min_delay; delay <= max_delay; ++delay) {
        long errors = 0;
        for (long k = first; k < end; ++k)
            if (received[k] != sent[k - delay]) ++errors;

        if (best.errors < 0 || errors < best.errors) {
            if (best.errors >= 0) best.next_errors = best.errors;
            best.delay = delay;
            best.errors = errors;
        } else if (best.next_errors < 0 || errors < best.next_errors) {
            best.next_errors = errors;
        }
    }
    return best;
}

// DESERIALISER OUTPUTS
std::vector<int> bits_from_words(const std::vector<uint32_t>& words, int width) {
    if (words.empty()) throw std::runtime_error("words: no words");
    if (width < 2 || width > 32 || width % 2 != 0) throw std::runtime_error("words: bad width");
    uint32_t limit = width == 32 ? 0xffffffffu : (1u << width) - 1u;

    std::vector<int> serial;
    serial.reserve(words.size() * width);
    for (uint32_t word : words) {
        if (word > limit) throw std::runtime_error("words: word wider than its bus");
        for (int i = 0; i < width; ++i) serial.push_back(int((word >> i) & 1u));
    }
    return serial;
}

std::vector<int> bits_from_lines(const std::vector<std::vector<int>>& lines) {
    if (lines.size() < 2 || lines.size() % 2 != 0) throw std::runtime_error("lines: need an even count");
    size_t cycles = lines[0].size();
    if (cycles == 0) throw std::runtime_error("lines: no cycles");
    for (const auto& line : lines) {
        if (line.size() != cycles) throw std::runtime_error("lines: unequal lengths");
        for (int bit : line)
            if (bit != 0 && bit != 1 && bit != undecided)
                throw std::runtime_error("lines: bit not 0, 1 or undecided");
    }

    std::vector<int> serial;
    serial.reserve(cycles * lines.size());
    for (size_t cycle = 0; cycle < cycles; ++cycle)
        for (const auto& line : lines) serial.push_back(line[cycle]);
    return serial;
}

// CMOS SAMPLER
std::vector<int> sample_cmos(const std::vector<double>& time, const std::vector<double>& volts,
                             const std::vector<double>& instants, double vdd) {
    require_wave(time, volts, "sampler");
    require_finite(vdd, "sampler vdd");
    if (!(vdd > 0)) throw std::runtime_error("sampler: vdd must be positive");
    if (instants.empty()) throw std::runtime_error("sampler: no instants");

    double high = 0.6 * vdd, low = 0.4 * vdd;
    std::vector<int> decisions;
    decisions.reserve(instants.size());
    for (double instant : instants) {
        require_finite(instant, "sampler instant");
        double v = at(time, volts, instant);
        decisions.push_back(v > high ? 1 : v < low ? 0 : undecided);
    }
    return decisions;
}

}
