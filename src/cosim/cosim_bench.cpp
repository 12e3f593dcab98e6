#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <map>
#include <memory>
#include <sstream>
#include <stdexcept>
#include <string>
#include <sys/stat.h>

#include "cosim/cosim.h"
#include "lane/blocks.h"
#include "lane/deck.h"
#include "lane/instants.h"
#include "lane/lane_run.h"
#include "lane/responses.h"
#include "lane/spice.h"
#include "meas/bits.h"
#include "meas/clock.h"
#include "meas/cpu.h"
#include "meas/wave.h"
#include "model/lane.h"
#include "model/logic.h"
#include "model/params.h"

namespace {

const char* const model_program = "build/bin/model";
const char* const wrapper_vvp = "build/cosim/cosim_top.vvp";

// The interpolator starts at least 3 codes (5.9 ps, 0.09 UI) below the trained code and walks to
// at least 3 codes above it. At the trained code the votes balance and their sum can take either
// sign, while 3 codes off the expected vote h1 - h-1 has a clear sign and the sampling stays well
// inside the eye, so the checker still sees clean data. The codes and the words counted at each
// are the cheapest deck in which the model gives enough nonzero pairs at every word boundary.
constexpr int offset_least = 3;
constexpr int offset_most = 6;
constexpr int words_most = 10;
constexpr long pairs_least = 16;

// DLEV FROM THE LANE'S OWN DECISIONS
// A threshold that splits the sampled ones evenly gives the detector the most nonzero pairs. The
// trained dlev can sit above nearly all the lane's ones, so each lane takes its own dlev at each
// held code. The model takes the code that splits its ones most evenly. The transistor lane holds
// split_codes dlev codes in turn, in a short deck of its own, and takes the
// one at which the share of sent ones that set err lies nearest half. The error latches decide
// there, so their hysteresis and offset are inside the count, which an analog median of their
// inputs misses. Each code is held over one whole PRBS7 period, so the count covers every pattern
// position that the cosim deck counts over its 128 bits or more. The tried codes lie one to
// split_codes below the model's, because at the model's own code the lane's error latches set err
// on almost none of the ones (1 and 0 of 30 at dlev 43 at codes 46 and 56 at tt).
constexpr int split_codes = 3;
constexpr int split_bits = 127;   // at each tried code
constexpr int median_reach = 16;  // model codes tried either side of the trained dlev

// TIMELINE
// rst_n rises once the clock path runs, as in the latency deck. Every bound below is the latest
// that an arbitrary clk_2g phase allows. The clk_2g reset ends on the second rise, clk_word first
// rises two clk_2g cycles later, and its own reset ends on its second rise. check is taken a
// word later, the checker primes on the next word, and counts from the word after that.
constexpr double reset_release = 0.5e-9;
constexpr double clk_2g_period = 8 * lane::ui;
constexpr double word_period = 4 * clk_2g_period;
constexpr double word_reset_latest = 4 * clk_2g_period + word_period;
constexpr int counted_words_min = 4;  // 128 bits a code
constexpr double stop_margin = 0.25e-9;

// The wrapper records a word 6 ns after the gearbox takes its last byte: one clk_2g cycle to
// the next clk_word rise, three word registers, and half a word to the record.
constexpr double logic_pipeline = 6e-9;

// The logic's bank moves one code a word. The deck moves one code a clk_2g period, with the
// lines of a step changed together as the bank registers them. Each step still has four latch
// clock periods to settle, where the pi bench reads its crossings from 100 ps after a step,
// and the walk is 7.5 ns shorter.
constexpr double walk_step = clk_2g_period;

// Bits count at the last code from two latch clock periods after the last step, which covers
// the control lines' edges, the clock path's delay and the 100 ps above.
constexpr double code_settle = 2 * lane::clock_period;
constexpr double sampling_guard = lane::ui;  // error of a bit's sampling time taken from the front delay

// Bits count at a tried dlev code from a clk_2g period after its change, four latch clock periods
// for the DAC to settle at the error latches.
constexpr double dlev_settle = clk_2g_period;

struct WalkPlan {
    double walk_start = 0;  // first step, after the last bit of four counted words at the first code
    double settled = 0;     // bits sampled from here on count at the last code
    double stop = 0;
};

// check_start is when the first compared bit can reach the outputs. words_latest is the
// sampler-to-gearbox latency of a byte's last bit in clk_2g rises, taken as one rise either way.
WalkPlan walk_plan(double check_start, int words_latest, int steps, int words_first, int words_last) {
    if (words_first < counted_words_min || words_last < counted_words_min || steps < 1)
        throw std::runtime_error("walk plan: too few words or steps");
    double first_count = std::max(reset_release + word_reset_latest + word_period, check_start + word_period) +
                         3 * word_period;
    double least_latency = logic_pipeline + (words_latest - 1) * clk_2g_period;
    double most_latency = logic_pipeline + (words_latest + 1) * clk_2g_period;
    WalkPlan plan;
    plan.walk_start = first_count + (words_first - 1) * word_period + word_period / 2 - least_latency +
                      2 * sampling_guard;
    plan.settled = plan.walk_start + (steps - 1) * walk_step + code_settle;
    // The first whole word after the settled bits can start up to a word later.
    double last_bit = plan.settled + 2 * sampling_guard + (words_last + 1) * word_period;
    plan.stop = last_bit + most_latency + stop_margin;
    return plan;
}

std::map<std::string, double> read_figures(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error("no output " + path);
    std::map<std::string, double> figures;
    std::string line;
    while (std::getline(in, line)) {
        size_t equals = line.find(" = ");
        if (equals == std::string::npos) continue;
        std::string text = line.substr(equals + 3);
        char* end = nullptr;
        double value = std::strtod(text.c_str(), &end);
        if (end == text.c_str() || *end != '\0') throw std::runtime_error("unparsed line in " + path + ": " + line);
        figures[line.substr(0, equals)] = value;
    }
    return figures;
}

double figure(const std::map<std::string, double>& figures, const std::string& name) {
    auto found = figures.find(name);
    if (found == figures.end()) throw std::runtime_error("the model printed no " + name);
    return found->second;
}

void run(const std::string& command) {
    std::fflush(stdout);
    if (std::system(command.c_str()) != 0) throw std::runtime_error("failed: " + command);
}

// MODEL AT A HELD CODE
// Drives the trained codes and one interpolator code whatever the lane sends.
class HeldLogic : public model::Logic {
public:
    HeldLogic(const model::Codes& codes, int pi_code) {
        outputs_.codes = codes;
        outputs_.pi = model::pi_lines(pi_code);
        outputs_.pi_code = pi_code;
    }
    model::LogicOutputs reset(int) override { return outputs_; }
    model::LogicOutputs cycle(const model::LogicInputs&) override { return outputs_; }
    uint16_t read(int) override { return 0; }

private:
    model::LogicOutputs outputs_;
};

struct ModelStreams {
    std::vector<int> data, err;
};

ModelStreams model_streams(const model::Params& params, const model::Codes& codes, int pi_code,
                           const lane::LaneStimulus& stimulus) {
    HeldLogic logic(codes, pi_code);
    model::LaneSettings settings;
    settings.source.ui_ps = params.ui_ps;
    settings.source.offset_ps = stimulus.start * 1e12;
    auto index = std::make_shared<long>(0);
    const std::vector<int>& bits = stimulus.bits;
    auto pattern = [&bits, index]() {
        long n = std::min((*index)++, (long)bits.size() - 1);
        return bits[n] ? 1 : -1;
    };
    model::Lane lane(params, logic, settings, pattern);
    lane.reset();
    std::vector<uint8_t> data, err;
    long cycles = (long)bits.size() / 8 + 8;
    for (long i = 0; i < cycles; ++i) {
        const model::CycleRecord& record = lane.cycle();
        data.push_back(record.data);
        err.push_back(record.err);
    }
    return {cosim::serial_bits(data), cosim::serial_bits(err)};
}

// Stream index of sent bit 0 in the model's decisions.
int model_delay(const std::vector<int>& sent, const ModelStreams& streams) {
    return meas::align_by_delay(sent, streams.data, 0, 32, 127).delay;
}

// Sent bits sampled in [from, to), as [first, end).
struct BitRange {
    long first = 0;
    long end = 0;
};

BitRange bits_sampled_in(const cosim::BitClock& clock, double from, double to) {
    auto index = [&](double time) { return (time - clock.start - clock.front_delay) / clock.ui - 0.5; };
    return {(long)std::ceil(index(from)), (long)std::ceil(index(to))};
}

// MODEL DECISIONS
// The model's decisions over the whole stimulus at a held interpolator and dlev code, each pair
// run once.
class ModelRuns {
public:
    ModelRuns(const model::Params& params, const model::Codes& codes, const lane::LaneStimulus& stimulus)
        : params_(params), codes_(codes), stimulus_(stimulus) {}

    const ModelStreams& at(int pi_code, int dlev) {
        auto key = std::make_pair(pi_code, dlev);
        auto found = runs_.find(key);
        if (found != runs_.end()) return found->second;
        model::Codes codes = codes_;
        codes.dlev = dlev;
        ModelStreams streams = model_streams(params_, codes, pi_code, stimulus_);
        delays_[key] = model_delay(stimulus_.bits, streams);
        return runs_.emplace(key, std::move(streams)).first->second;
    }

    int delay(int pi_code, int dlev) {
        at(pi_code, dlev);
        return delays_[std::make_pair(pi_code, dlev)];
    }

    // Code near the trained dlev that splits the sent ones over bits most evenly.
    int split_dlev(int pi_code, BitRange bits) {
        int low = std::max(0, codes_.dlev - median_reach), high = std::min(63, codes_.dlev + median_reach);
        std::vector<long> above, ones;
        for (int code = low; code <= high; ++code) {
            const ModelStreams& streams = at(pi_code, code);
            int shift = delay(pi_code, code);
            long up = 0, count = 0;
            for (long bit = bits.first; bit < bits.end; ++bit) {
                if (!stimulus_.bits.at(bit)) continue;
                ++count;
                up += streams.err.at(bit + shift);
            }
            above.push_back(up);
            ones.push_back(count);
        }
        return cosim::even_split_code(above, ones, low);
    }

private:
    const model::Params& params_;
    model::Codes codes_;
    const lane::LaneStimulus& stimulus_;
    std::map<std::pair<int, int>, ModelStreams> runs_;
    std::map<std::pair<int, int>, int> delays_;
};

// SPLIT DECK
// The short deck holds the first code and steps dlev through the tried codes, one PRBS7 period
// each, from the first compared bit, walks as the cosim deck does, and steps dlev again at the
// last code.
struct SplitWindow {
    double from = 0, to = 0;
    int dlev = 0;
};

struct SplitPlan {
    std::vector<SplitWindow> first, last;
    double walk_start = 0, settled = 0;
    std::vector<cosim::DlevStep> dlev_steps;
    long driven = 0;
};

// The windows at one code, the first from start, each after a dlev change and its settling.
// Every window starts on a bit boundary of the sampling instants (origin + k ui), half a bit
// from the nearest instant, so a window holds the same bits for its decisions and its inputs.
std::vector<SplitWindow> split_windows(double origin, double start, const std::vector<int>& codes) {
    auto boundary = [&](double time) { return origin + std::ceil((time - origin) / lane::ui - 1e-9) * lane::ui; };
    std::vector<SplitWindow> windows;
    double from = boundary(start);
    for (int code : codes) {
        windows.push_back({from, from + split_bits * lane::ui, code});
        from = boundary(windows.back().to + sampling_guard + dlev_settle);
    }
    return windows;
}

SplitPlan split_plan(const lane::LaneStimulus& stimulus, double front_delay, int steps, int words_latest,
                     const std::vector<int>& first_codes, const std::vector<int>& last_codes) {
    SplitPlan plan;
    double origin = stimulus.start + front_delay;
    plan.first = split_windows(origin, origin + stimulus.compare_first * lane::ui, first_codes);
    plan.walk_start = plan.first.back().to + sampling_guard;
    plan.settled = plan.walk_start + (steps - 1) * walk_step + code_settle;
    plan.last = split_windows(origin, plan.settled + sampling_guard, last_codes);
    for (size_t i = 1; i < plan.first.size(); ++i) plan.dlev_steps.push_back({plan.first[i - 1].to + sampling_guard, plan.first[i].dlev});
    plan.dlev_steps.push_back({plan.walk_start, plan.last.front().dlev});
    for (size_t i = 1; i < plan.last.size(); ++i) plan.dlev_steps.push_back({plan.last[i - 1].to + sampling_guard, plan.last[i].dlev});
    // The last window's bits must still pass the deserialiser before the deck ends.
    plan.driven = (long)std::ceil((plan.last.back().to + sampling_guard - stimulus.start) / lane::ui) +
                  8L * (words_latest + 2);
    return plan;
}

// The tried dlev codes at a held code, below the model's split.
std::vector<int> tried_codes(int model_dlev) {
    std::vector<int> codes;
    for (int code = model_dlev - 1; code >= model_dlev - split_codes; --code)
        codes.push_back(std::max(0, std::min(63, code)));
    std::sort(codes.begin(), codes.end());
    codes.erase(std::unique(codes.begin(), codes.end()), codes.end());
    return codes;
}

struct LaneSplit {
    int dlev = 0;
    int analog_dlev = 0;               // the even split of the error-latch inputs, for comparison
    std::vector<int> codes;
    std::vector<cosim::OnesSetting> counts;  // at each tried code
    std::vector<long> analog_above;          // ones over the threshold at each tried code, from the inputs
    std::vector<long> analog_ones;
    std::vector<double> median_mv;           // ones over the threshold at each tried code, median
};

// dlev of the transistor lane at the first and the last code, from its own error decisions on
// the sent ones, beside the even split that its error-latch inputs give at the same instants.
std::vector<LaneSplit> lane_split_dlev(const lane::Corner& corner, const lane::BlockRun& blocks, lane::LaneCodes codes,
                                       const lane::LaneSettings& settings, int first_code, int last_code, int steps,
                                       int model_first, int model_last) {
    if ((first_code + steps) % 64 != last_code) throw std::runtime_error("split deck: the walk misses the last code");
    lane::LaneStimulus stimulus = lane::lane_stimulus();
    SplitPlan plan = split_plan(stimulus, settings.front_delay, steps, blocks.latency.words_latest,
                                tried_codes(model_first), tried_codes(model_last));
    if (plan.driven > (long)stimulus.bits.size())
        stimulus = lane::lane_stimulus((int)(plan.driven - (long)stimulus.bits.size()));
    stimulus.bits.resize(plan.driven);
    std::vector<lane::CodeStep> walk;
    for (int step = 1; step <= steps; ++step)
        walk.push_back({plan.walk_start + (step - 1) * walk_step, (first_code + step) % 64, 0.0, 0.0});
    codes.pi = first_code;
    codes.dlev = plan.first.front().dlev;

    lane::Corner run = corner;
    run.dir = corner.dir + "/split";
    if (mkdir(run.dir.c_str(), 0777) != 0 && errno != EEXIST) throw std::runtime_error("cannot make " + run.dir);
    std::string deck = lane::lane_deck(run, codes, stimulus, false, "", "", lane::pi_walk_controls(first_code, walk, corner.vdd),
                                       cosim::dlev_walk_lines(codes.dlev, plan.dlev_steps, corner.vdd));
    lane::run_ngspice(run.dir, "lane", cosim::with_error_probes(deck));
    meas::Wave wave = meas::read_wrdata(run.dir + "/lane.txt");
    if (wave.scale.back() < plan.last.back().to + sampling_guard) throw std::runtime_error("split deck ended early");

    // DECISIONS AT CLK_2G
    // The deserialiser updates on the falling edge of clk_2g, so its outputs are read on the rising one.
    std::vector<double> capture;
    for (const auto& crossing : meas::crossings(wave.scale, wave.col("clk_2g"), corner.vdd / 2, 0.5e-9, wave.scale.back()))
        if (crossing.rising) capture.push_back(crossing.time);
    if (capture.empty()) throw std::runtime_error("split deck: clk_2g never rises");
    std::vector<std::vector<int>> data_lines, err_lines;
    for (int bit = 0; bit < 8; ++bit) {
        data_lines.push_back(meas::sample_cmos(wave.scale, wave.col("d" + std::to_string(bit)), capture, corner.vdd));
        err_lines.push_back(meas::sample_cmos(wave.scale, wave.col("e" + std::to_string(bit)), capture, corner.vdd));
    }
    std::vector<int> data = meas::bits_from_lines(data_lines), err = meas::bits_from_lines(err_lines);
    std::vector<int> compared(stimulus.bits.begin() + stimulus.compare_first, stimulus.bits.end() - lane::prbs_delay_span);
    double earliest = stimulus.start + stimulus.compare_first * lane::ui + settings.front_delay;
    int delay_min = (int)std::floor((earliest - capture.front()) / lane::ui) - 8;
    meas::Alignment alignment =
        meas::align_by_delay(compared, data, delay_min, delay_min + lane::prbs_delay_span, lane::compared_min);
    long shift = alignment.delay - stimulus.compare_first;

    // ERROR-LATCH INPUTS
    std::vector<cosim::ErrorSample> samples;
    double lead = blocks.params.latch_lead_ps * 1e-12;
    for (const auto& crossing : meas::crossings(wave.scale, wave.col("eclock"), 0.0, plan.first.front().from - lane::ui,
                                                plan.last.back().to + lane::ui)) {
        double instant = crossing.time - lead;
        samples.push_back({instant, 1e3 * meas::at(wave.scale, wave.col("error"), instant), crossing.rising});
    }
    cosim::BitClock clock{stimulus.start, lane::ui, settings.front_delay, sampling_guard};
    const auto& thresholds = blocks.params.threshold_mv;

    std::vector<LaneSplit> splits;
    for (const auto* windows : {&plan.first, &plan.last}) {
        LaneSplit split;
        std::vector<long> set, ones;
        for (const SplitWindow& window : *windows) {
            BitRange bits = bits_sampled_in(clock, window.from, window.to);
            cosim::OnesSetting count = cosim::ones_setting_err(stimulus.bits, data, err, shift, bits.first, bits.end);
            // A tenth of the bits wrong means a lost alignment rather than errors of the lane.
            if (count.data_errors * 10 > bits.end - bits.first)
                throw std::runtime_error("split deck: " + std::to_string(count.data_errors) + " data errors at dlev " +
                                         std::to_string(window.dlev));
            std::vector<double> levels = cosim::ones_over_threshold(samples, stimulus.bits, clock, window.from, window.to,
                                                                    thresholds[2].at(codes.trim_ee), thresholds[3].at(codes.trim_eo));
            std::vector<long> above = cosim::ones_above_codes(levels, blocks.params.dlev_mv, window.dlev);
            if (&window == &windows->front())
                split.analog_dlev = cosim::even_split_code(above, std::vector<long>(above.size(), (long)levels.size()), 0);
            split.codes.push_back(window.dlev);
            split.counts.push_back(count);
            split.analog_above.push_back(above[window.dlev]);
            split.analog_ones.push_back((long)levels.size());
            split.median_mv.push_back(cosim::median(levels));
            set.push_back(count.set);
            ones.push_back(count.ones);
        }
        split.dlev = cosim::even_split_code(set, ones, split.codes.front());
        splits.push_back(split);
    }
    return splits;
}

// ONE CODE OF THE WALK
struct CodeFigures {
    int pi_code = 0;
    int offset = 0;         // from the trained code
    cosim::WordRange range;
    cosim::Tally rtl;
    long model_votes = 0;
    long model_pairs = 0;
    long model_errors = 0;  // the model's own decisions against the sent bits
};

}  // namespace

int main(int argc, char** argv) {
    try {
        if (argc != 1) throw std::runtime_error("usage: cosim_bench");
        (void)argv;
        lane::Corner corner = lane::corner_from_env();
        double start = meas::cpu_seconds();
        std::string vvp = corner.root + "/" + wrapper_vvp;
        if (!std::ifstream(vvp)) throw std::runtime_error("no compiled wrapper " + vvp + " (make all)");

        // BLOCKS
        lane::BlockRun blocks = lane::measure_blocks(corner);
        lane::print_blocks(blocks);
        std::string params_path = corner.dir + "/params.txt";

        // CODES FROM THE LOGIC ON THE MODEL
        // The training sees the stimulus repeated with its period, so its length does not bear on it.
        lane::LaneStimulus stimulus = lane::lane_stimulus();
        std::string stimulus_path = corner.dir + "/lane.stimulus";
        std::string replay_path = corner.dir + "/replay.txt";
        {
            std::ofstream out(stimulus_path);
            out << lane::stimulus_text(stimulus);
            if (!out) throw std::runtime_error("cannot write " + stimulus_path);
        }
        run(std::string(model_program) + " replay '" + params_path + "' '" + stimulus_path + "' > '" + replay_path + "'");
        auto replay = read_figures(replay_path);
        if (figure(replay, "locked") != 1 || figure(replay, "mission_mode") != 1)
            throw std::runtime_error("the logic did not lock on the model's replay");
        lane::LaneCodes trained;
        trained.ctle = (int)figure(replay, "ctle_code");
        trained.pi = (int)figure(replay, "pi_code");
        trained.fe_trim = (int)figure(replay, "fe_trim");
        trained.trim_de = (int)figure(replay, "trim_de");
        trained.trim_do = (int)figure(replay, "trim_do");
        trained.trim_ee = (int)figure(replay, "trim_ee");
        trained.trim_eo = (int)figure(replay, "trim_eo");
        trained.dlev = (int)figure(replay, "dlev");

        // TIMELINE
        lane::LaneSettings settings;
        settings.latch_lead = blocks.params.latch_lead_ps * 1e-12;
        const auto& response = blocks.params.responses[trained.ctle];
        settings.front_delay = (lane::peak_time_ps(response) + blocks.params.buffer_delay_ps) * 1e-12 - lane::ui / 2;
        double first_word_bit = stimulus.start + (stimulus.compare_first + 0.5) * lane::ui;
        double check_start = first_word_bit + settings.front_delay + (blocks.latency.words_latest + 1) * clk_2g_period;
        cosim::BitClock bit_clock{stimulus.start, lane::ui, settings.front_delay, sampling_guard};
        auto plan_of = [&](int below, int above, int words_first, int words_last) {
            return walk_plan(check_start, blocks.latency.words_latest, below + above, words_first, words_last);
        };
        WalkPlan longest = plan_of(offset_most, offset_most, words_most, words_most);
        lane::LaneStimulus long_stimulus = lane::lane_stimulus(
            (int)std::max(0L, (long)std::ceil((longest.stop - stimulus.start) / lane::ui) - (long)stimulus.bits.size()));

        // MODEL
        model::Params params = model::read_params(params_path);
        model::Codes model_codes;
        model_codes.ctle = trained.ctle;
        model_codes.fe_trim = trained.fe_trim;
        model_codes.dlev = trained.dlev;
        model_codes.trim = {{trained.trim_de, trained.trim_do, trained.trim_ee, trained.trim_eo}};
        ModelRuns runs(params, model_codes, long_stimulus);

        // CODES, DLEV AND WORDS FROM THE MODEL
        // Each code's dlev splits the model's ones over one PRBS7 period. The cheapest deck in bits
        // is taken among every offset either side and every word count.
        auto code_at = [&](int offset) { return (trained.pi + offset + 64) % 64; };
        double period_from = stimulus.start + stimulus.compare_first * lane::ui + settings.front_delay;
        BitRange period = bits_sampled_in(bit_clock, period_from, period_from + split_bits * lane::ui);
        auto first_dlev = [&](int below, int) { return runs.split_dlev(code_at(-below), period); };
        auto last_dlev = [&](int, int above) { return runs.split_dlev(code_at(above), period); };
        struct Choice {
            int below = 0, above = 0, words_first = 0, words_last = 0;
            int dlev_first = 0, dlev_last = 0;
            long pairs_first = 0, pairs_last = 0;
            long cost = -1;
        } choice;
        for (int below = offset_least; below <= offset_most; ++below)
            for (int above = offset_least; above <= offset_most; ++above) {
                int dlev_first = first_dlev(below, above), dlev_last = last_dlev(below, above);
                const ModelStreams& low = runs.at(code_at(-below), dlev_first);
                const ModelStreams& high = runs.at(code_at(above), dlev_last);
                int low_delay = runs.delay(code_at(-below), dlev_first), high_delay = runs.delay(code_at(above), dlev_last);
                for (int words_first = counted_words_min; words_first <= words_most; ++words_first)
                    for (int words_last = counted_words_min; words_last <= words_most; ++words_last) {
                        long cost = 32L * (words_first + words_last) + 8L * (below + above);
                        if (choice.cost >= 0 && cost >= choice.cost) continue;
                        WalkPlan plan = plan_of(below, above, words_first, words_last);
                        BitRange first = bits_sampled_in(bit_clock, 0, plan.walk_start - sampling_guard);
                        BitRange last = bits_sampled_in(bit_clock, plan.settled + sampling_guard, 1e30);
                        long pairs_first = cosim::least_word_pairs(low.data, low.err, first.end - 32L * (words_first + 1) + low_delay,
                                                                   first.end + low_delay, words_first, true);
                        long pairs_last = cosim::least_word_pairs(high.data, high.err, last.first + high_delay,
                                                                  last.first + 32L * (words_last + 1) + 1 + high_delay, words_last, false);
                        if (pairs_first < pairs_least || pairs_last < pairs_least) continue;
                        choice = {below, above, words_first, words_last, dlev_first, dlev_last, pairs_first, pairs_last, cost};
                    }
            }
        if (choice.cost < 0)
            throw std::runtime_error("the model gives fewer than " + std::to_string(pairs_least) +
                                     " nonzero pairs at every code and word count tried");
        int first_code = code_at(-choice.below);
        int last_code = code_at(choice.above);
        int steps_total = choice.below + choice.above;
        WalkPlan plan = plan_of(choice.below, choice.above, choice.words_first, choice.words_last);
        long needed = (long)std::ceil((plan.stop - stimulus.start) / lane::ui) - 1;
        stimulus = lane::lane_stimulus((int)std::max(0L, needed - (long)stimulus.bits.size()));
        std::printf("cosim: codes %d and %d, model dlev %d and %d (trained %d), %d and %d words counted, least model pairs "
                    "%ld and %ld over the word boundaries\n",
                    first_code, last_code, choice.dlev_first, choice.dlev_last, trained.dlev, choice.words_first,
                    choice.words_last, choice.pairs_first, choice.pairs_last);

        // TRANSISTOR DLEV
        double split_start = meas::cpu_seconds();
        std::vector<LaneSplit> splits = lane_split_dlev(corner, blocks, trained, settings, first_code, last_code, steps_total,
                                                        choice.dlev_first, choice.dlev_last);
        double split_cpu = meas::cpu_seconds() - split_start;
        for (int side = 0; side < 2; ++side) {
            const LaneSplit& split = splits[side];
            std::string counts;
            for (size_t i = 0; i < split.codes.size(); ++i) {
                char text[200];
                std::snprintf(text, sizeof text, "%sdlev %d: %ld of %ld ones set err (%ld data errors), %ld of %ld above from the inputs (median %+.2f mV)",
                              i ? "; " : "", split.codes[i], split.counts[i].set, split.counts[i].ones,
                              split.counts[i].data_errors, split.analog_above[i], split.analog_ones[i], split.median_mv[i]);
                counts += text;
            }
            std::printf("cosim: split deck at code %d: %s; lane dlev %d, %d from the inputs\n", side ? last_code : first_code,
                        counts.c_str(), split.dlev, split.analog_dlev);
        }
        std::printf("cosim: split deck %.1f CPU s\n", split_cpu);

        // CODE WALK
        std::vector<lane::CodeStep> steps;
        for (int step = 1; step <= steps_total; ++step)
            steps.push_back({plan.walk_start + (step - 1) * walk_step, (first_code + step) % 64, 0.0, 0.0});
        lane::LaneCodes codes = trained;
        codes.pi = first_code;
        codes.dlev = splits[0].dlev;
        settings.pi_lines = lane::pi_walk_controls(first_code, steps, corner.vdd);
        settings.dlev_lines = cosim::dlev_step_lines(splits[0].dlev, splits[1].dlev, plan.walk_start, corner.vdd);

        // TRANSISTOR RUN
        // ngspice runs in the run folder, so the wrapper goes there under its bare name.
        lane::Corner walk = corner;
        walk.dir = corner.dir + "/walk";
        if (mkdir(walk.dir.c_str(), 0777) != 0 && errno != EEXIST) throw std::runtime_error("cannot make " + walk.dir);
        cosim::LogicDeck logic;
        logic.vvp = cosim::place_wrapper(vvp, walk.dir);
        logic.vdd = corner.vdd;
        logic.reset_release = reset_release;
        logic.check_start = check_start;
        settings.logic = cosim::logic_deck(logic);
        lane::LaneResult lane_run = lane::run_lane(walk, codes, stimulus, settings);
        cosim::check_logic_log(walk.dir + "/lane.log");

        // RESET AFTER THE CLOCKS
        meas::Wave wave = meas::read_wrdata(walk.dir + "/lane.txt");
        double first_clk_2g_rise = 0;
        for (const auto& crossing : meas::crossings(wave.scale, wave.col("clk_2g"), corner.vdd / 2, 0, wave.scale.back()))
            if (crossing.rising) {
                first_clk_2g_rise = crossing.time;
                break;
            }
        if (!(first_clk_2g_rise > 0) || first_clk_2g_rise >= reset_release)
            throw std::runtime_error(walk.dir + ": clk_2g does not run before rst_n rises");

        // WORDS OF THE LOGIC
        cosim::Tally rtl = cosim::tally_words(cosim::read_words(walk.dir + "/cosim_words.txt"));
        std::vector<int> received = meas::bits_from_words(rtl.counted_words, 32);
        long spare = (long)stimulus.bits.size() - (long)received.size();
        if (spare < 0) throw std::runtime_error("the logic counted more bits than were sent");
        meas::Alignment rtl_alignment = meas::align_by_delay(stimulus.bits, received, (int)-spare, 0, (long)received.size());
        long first_sent = -rtl_alignment.delay;

        // WORDS AT EACH CODE
        std::vector<CodeFigures> held(2);
        held[0].pi_code = first_code;
        held[0].offset = -choice.below;
        held[0].range = cosim::words_sampled_in(first_sent, rtl.words, bit_clock, 0, plan.walk_start);
        held[1].pi_code = last_code;
        held[1].offset = choice.above;
        held[1].range = cosim::words_sampled_in(first_sent, rtl.words, bit_clock, plan.settled, 1e30);
        for (CodeFigures& code : held) {
            if (code.range.count < 1)
                throw std::runtime_error("the logic counted no word sampled at interpolator code " + std::to_string(code.pi_code));
            code.rtl = cosim::part(rtl, code.range.first, code.range.count);
        }
        if (held[0].range.first + held[0].range.count > held[1].range.first)
            throw std::runtime_error("the words of the two codes overlap");

        // MODEL VOTES ON THE SAME BITS
        for (CodeFigures& code : held) {
            model_codes.dlev = &code == &held[0] ? choice.dlev_first : choice.dlev_last;
            ModelStreams streams = model_streams(params, model_codes, code.pi_code, stimulus);
            meas::Alignment model_alignment = meas::align_by_delay(stimulus.bits, streams.data, 0, 32, 127);
            long first = first_sent + 32 * code.range.first + model_alignment.delay;
            code.model_votes = cosim::mm_vote_sum(streams.data, streams.err, first, code.rtl.bits);
            code.model_pairs = cosim::nonzero_pairs(streams.data, streams.err, first, code.rtl.bits);
            code.model_errors = model_alignment.errors;
        }

        // FIGURES
        std::vector<cosim::CodeFigures> figures;
        long err_on_zeros = 0;
        for (const CodeFigures& code : held) {
            const cosim::Tally& words = code.rtl;
            long stray = cosim::errors_on_zeros(words);
            std::printf("cosim: pi_code %d (trained %+d): rtl errors %ld in %ld bits (counted words %ld to %ld, recorded "
                        "%.3f to %.3f ns), rtl votes %+ld (sign %+d, %ld nonzero), model votes %+ld (sign %+d, %ld "
                        "nonzero, %ld model errors), %ld err bits on data zeros\n",
                        code.pi_code, code.offset, words.errors, words.bits, code.range.first,
                        code.range.first + code.range.count - 1, words.counted_times.front() * 1e-3,
                        words.counted_times.back() * 1e-3, words.vote_sum, cosim::vote_sign(words.vote_sum),
                        words.nonzero, code.model_votes, cosim::vote_sign(code.model_votes), code.model_pairs,
                        code.model_errors, stray);
            err_on_zeros += stray;
            figures.push_back({words.errors, words.bits, words.vote_sum, code.model_votes, words.nonzero});
        }
        long walk_first = held[0].range.first + held[0].range.count;
        long walk_words = held[1].range.first - walk_first;
        long walk_errors = walk_words > 0 ? cosim::part(rtl, walk_first, walk_words).errors : 0;
        std::printf("cosim: walk from code %d at %.3f ns, one code every %.0f ps, settled at %.3f ns; %ld counted words "
                    "between the codes with %ld checker errors; deck to %.3f ns\n",
                    first_code, plan.walk_start * 1e9, walk_step * 1e12, plan.settled * 1e9, walk_words, walk_errors,
                    plan.stop * 1e9);
        std::printf("cosim: all %ld counted words against the sent PRBS7 at delay %d: %ld bits differ; lane alone at code "
                    "%d: %ld errors in %ld bits, eye %.2f mVppd; clk_2g first rise %.1f ps, check at %.1f ps\n",
                    rtl.words, rtl_alignment.delay, rtl_alignment.errors, first_code, lane_run.errors, lane_run.bits,
                    lane_run.eye_height_mv, first_clk_2g_rise * 1e12, check_start * 1e12);

        cosim::Summary summary = cosim::summarise(figures);
        std::printf("trained_pi_code = %d\n", trained.pi);
        std::printf("trained_dlev = %d\n", trained.dlev);
        std::printf("model_dlev_minus = %d\nmodel_dlev_plus = %d\n", choice.dlev_first, choice.dlev_last);
        std::printf("lane_dlev_minus = %d\nlane_dlev_plus = %d\n", splits[0].dlev, splits[1].dlev);
        std::printf("lane_analog_dlev_minus = %d\nlane_analog_dlev_plus = %d\n", splits[0].analog_dlev, splits[1].analog_dlev);
        for (int side = 0; side < 2; ++side) {
            const LaneSplit& split = splits[side];
            auto chosen = std::find(split.codes.begin(), split.codes.end(), split.dlev) - split.codes.begin();
            std::printf("lane_ones_set_%s = %ld\nlane_ones_%s = %ld\n", side ? "plus" : "minus", split.counts[chosen].set,
                        side ? "plus" : "minus", split.counts[chosen].ones);
        }
        std::printf("split_deck_cpu_s = %.1f\n", split_cpu);
        std::printf("pi_code_minus = %d\npi_code_plus = %d\n", held[0].pi_code, held[1].pi_code);
        std::printf("rtl_votes_minus = %ld\nrtl_votes_plus = %ld\n", held[0].rtl.vote_sum, held[1].rtl.vote_sum);
        std::printf("model_votes_minus = %ld\nmodel_votes_plus = %ld\n", held[0].model_votes, held[1].model_votes);
        std::printf("rtl_pairs_minus = %ld\nrtl_pairs_plus = %ld\n", held[0].rtl.nonzero, held[1].rtl.nonzero);
        std::printf("model_pairs_minus = %ld\nmodel_pairs_plus = %ld\n", held[0].model_pairs, held[1].model_pairs);
        std::printf("bits_minus = %ld\nbits_plus = %ld\n", held[0].rtl.bits, held[1].rtl.bits);
        std::printf("errors = %ld\nbits = %ld\nvote_sign_mismatches = %ld\nvote_pairs_min = %ld\n", summary.errors,
                    summary.bits, summary.vote_sign_mismatches, summary.vote_pairs_min);
        std::printf("word_bit_mismatches = %ld\nerr_on_data_zeros = %ld\n", rtl_alignment.errors, err_on_zeros);
        std::printf("walk_errors = %ld\n", walk_errors);
        std::printf("driven_bits = %zu\n", stimulus.bits.size());
        std::printf("bench_cpu_s = %.1f\n", meas::cpu_seconds() - start);
        return 0;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "cosim: %s\n", error.what());
        return 1;
    }
}
