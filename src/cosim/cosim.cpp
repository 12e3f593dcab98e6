#include "cosim/cosim.h"

#include <algorithm>
#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace cosim {

namespace {

long whole_number(const std::string& text, int base, const std::string& where) {
    if (text.empty()) throw std::runtime_error(where + ": empty field");
    char* end = nullptr;
    errno = 0;
    long value = std::strtol(text.c_str(), &end, base);
    if (*end != '\0' || errno != 0) throw std::runtime_error(where + ": not a number: '" + text + "'");
    return value;
}

std::string seconds(double value) {
    char text[32];
    std::snprintf(text, sizeof text, "%.6e", value);
    return text;
}

}  // namespace

// WORD RECORD
std::vector<WordLine> parse_words(std::istream& in, const std::string& name) {
    std::vector<WordLine> lines;
    std::string text;
    int number = 0;
    while (std::getline(in, text)) {
        ++number;
        std::string where = name + ":" + std::to_string(number);
        std::istringstream fields(text);
        std::string key, time, counted, word, err, votes, nonzero, count, extra;
        if (!(fields >> key)) continue;
        if (key != "word") throw std::runtime_error(where + ": unknown line '" + text + "'");
        if (!(fields >> time >> counted >> word >> err >> votes >> nonzero >> count) || (fields >> extra))
            throw std::runtime_error(where + ": wants seven fields after 'word'");
        for (const std::string& hex : {word, err})
            if (hex.size() != 8) throw std::runtime_error(where + ": word not 8 hex digits: '" + hex + "'");

        WordLine line;
        line.time_ps = whole_number(time, 10, where);
        long flag = whole_number(counted, 10, where);
        if (flag != 0 && flag != 1) throw std::runtime_error(where + ": counted flag not 0 or 1");
        line.counted = flag == 1;
        line.word = (uint32_t)whole_number(word, 16, where);
        line.err = (uint32_t)whole_number(err, 16, where);
        line.votes = (int)whole_number(votes, 10, where);
        line.nonzero = (int)whole_number(nonzero, 10, where);
        line.error_count = whole_number(count, 10, where);
        if (line.nonzero < 0 || line.nonzero > 32 || line.votes < -line.nonzero || line.votes > line.nonzero)
            throw std::runtime_error(where + ": votes outside the nonzero pairs");
        if (line.error_count < 0) throw std::runtime_error(where + ": negative error count");
        if (!lines.empty() && line.time_ps <= lines.back().time_ps) throw std::runtime_error(where + ": time goes back");
        lines.push_back(line);
    }
    if (lines.empty()) throw std::runtime_error(name + ": no word lines");
    return lines;
}

std::vector<WordLine> read_words(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error("cannot read " + path);
    return parse_words(in, path);
}

Tally tally_words(const std::vector<WordLine>& lines) {
    Tally tally;
    bool started = false, ended = false;
    long previous_count = 0;
    for (const WordLine& line : lines) {
        if (line.error_count < previous_count) throw std::runtime_error("words: the error count fell");
        previous_count = line.error_count;
        if (!line.counted) {
            if (started) ended = true;
            if (!started && line.error_count != 0) throw std::runtime_error("words: errors before the first counted word");
            continue;
        }
        if (ended) throw std::runtime_error("words: a gap in the counted words");
        started = true;
        ++tally.words;
        tally.vote_sum += line.votes;
        tally.nonzero += line.nonzero;
        tally.errors = line.error_count;
        tally.counted_words.push_back(line.word);
        tally.counted_errors.push_back(line.err);
        tally.counted_times.push_back(line.time_ps);
        tally.counted_votes.push_back(line.votes);
        tally.counted_nonzero.push_back(line.nonzero);
        tally.running_counts.push_back(line.error_count);
    }
    if (tally.words == 0) throw std::runtime_error("words: the checker counted no word");
    tally.bits = 32 * tally.words;
    return tally;
}

Tally part(const Tally& tally, long first, long count) {
    if (first < 0 || count < 1 || first + count > tally.words) throw std::runtime_error("words: part outside the counted words");
    if ((long)tally.running_counts.size() != tally.words || (long)tally.counted_votes.size() != tally.words)
        throw std::runtime_error("words: tally without its word figures");
    Tally piece;
    piece.words = count;
    piece.bits = 32 * count;
    piece.count_before = first == 0 ? tally.count_before : tally.running_counts[first - 1];
    piece.errors = tally.running_counts[first + count - 1] - piece.count_before;
    for (long k = first; k < first + count; ++k) {
        piece.vote_sum += tally.counted_votes[k];
        piece.nonzero += tally.counted_nonzero[k];
        piece.counted_words.push_back(tally.counted_words[k]);
        piece.counted_errors.push_back(tally.counted_errors[k]);
        piece.counted_times.push_back(tally.counted_times[k]);
        piece.counted_votes.push_back(tally.counted_votes[k]);
        piece.counted_nonzero.push_back(tally.counted_nonzero[k]);
        piece.running_counts.push_back(tally.running_counts[k]);
    }
    return piece;
}

// WORDS SAMPLED AT ONE CODE
WordRange words_sampled_in(long first_sent, long words, const BitClock& clock, double from, double to) {
    if (!(clock.ui > 0) || !(clock.guard >= 0) || words < 0) throw std::runtime_error("words: bad bit clock or count");
    auto sampled = [&](long bit) { return clock.start + (bit + 0.5) * clock.ui + clock.front_delay; };
    WordRange range;
    for (long k = 0; k < words; ++k) {
        long first_bit = first_sent + 32 * k;
        if (sampled(first_bit - 1) - clock.guard < from) continue;
        if (sampled(first_bit + 31) + clock.guard >= to) break;
        if (range.count == 0) range.first = k;
        ++range.count;
    }
    return range;
}

long errors_on_zeros(const Tally& tally) {
    if (tally.counted_words.size() != tally.counted_errors.size()) throw std::runtime_error("words: data and error words differ in number");
    long count = 0;
    for (size_t i = 0; i < tally.counted_words.size(); ++i) {
        uint32_t stray = tally.counted_errors[i] & ~tally.counted_words[i];
        for (; stray; stray &= stray - 1) ++count;
    }
    return count;
}

// VOTES
int vote_sign(long sum) { return (sum > 0) - (sum < 0); }

bool signs_differ(long rtl_sum, long model_sum) {
    return vote_sign(rtl_sum) == 0 || vote_sign(model_sum) == 0 || vote_sign(rtl_sum) != vote_sign(model_sum);
}

long mm_vote_sum(const std::vector<int>& data, const std::vector<int>& err, long first, long count) {
    if (data.size() != err.size()) throw std::runtime_error("votes: data and error streams differ in length");
    if (first < 1 || count < 1 || first + count > (long)data.size())
        throw std::runtime_error("votes: window outside the streams");
    long sum = 0;
    for (long k = first; k < first + count; ++k) {
        for (long i : {k - 1, k})
            if ((data[i] != 0 && data[i] != 1) || (err[i] != 0 && err[i] != 1))
                throw std::runtime_error("votes: a decision not 0 or 1");
        if (data[k] && data[k - 1]) sum += err[k] - err[k - 1];
    }
    return sum;
}

long nonzero_pairs(const std::vector<int>& data, const std::vector<int>& err, long first, long count) {
    if (data.size() != err.size()) throw std::runtime_error("pairs: data and error streams differ in length");
    if (first < 1 || count < 1 || first + count > (long)data.size())
        throw std::runtime_error("pairs: window outside the streams");
    long pairs = 0;
    for (long k = first; k < first + count; ++k) {
        for (long i : {k - 1, k})
            if ((data[i] != 0 && data[i] != 1) || (err[i] != 0 && err[i] != 1))
                throw std::runtime_error("pairs: a decision not 0 or 1");
        if (data[k] && data[k - 1] && err[k] != err[k - 1]) ++pairs;
    }
    return pairs;
}

long least_word_pairs(const std::vector<int>& data, const std::vector<int>& err, long from, long to, int words,
                      bool last) {
    if (words < 1 || from < 0 || to > (long)data.size() || to - from < 32L * words + 1)
        throw std::runtime_error("pairs: window too short for its words");
    long least = -1;
    for (int phase = 0; phase < 32; ++phase) {
        long first = last ? to - 32L * words - phase : from + 1 + phase;
        if (first - 1 < from || first + 32L * words > to) continue;
        long pairs = nonzero_pairs(data, err, first, 32L * words);
        if (least < 0 || pairs < least) least = pairs;
    }
    if (least < 0) throw std::runtime_error("pairs: no word boundary fits the window");
    return least;
}

// THRESHOLD AT THE MEDIAN OF THE ONES
double median(std::vector<double> values) {
    if (values.empty()) throw std::runtime_error("median: no value");
    for (double value : values)
        if (!std::isfinite(value)) throw std::runtime_error("median: a value not finite");
    std::sort(values.begin(), values.end());
    size_t middle = values.size() / 2;
    return values.size() % 2 ? values[middle] : (values[middle - 1] + values[middle]) / 2;
}

std::vector<double> ones_over_threshold(const std::vector<ErrorSample>& samples, const std::vector<int>& sent,
                                        const BitClock& clock, double from, double to, double even_mv, double odd_mv) {
    if (!(clock.ui > 0) || !(clock.guard >= 0)) throw std::runtime_error("ones: bad bit clock");
    std::vector<double> levels;
    for (const ErrorSample& sample : samples) {
        if (sample.instant < from || sample.instant >= to) continue;
        double place = (sample.instant - clock.start - clock.front_delay) / clock.ui - 0.5;
        long index = std::lround(place);
        if (index < 0 || index >= (long)sent.size()) throw std::runtime_error("ones: a sample outside the stimulus");
        if (std::fabs(place - index) * clock.ui > clock.guard) throw std::runtime_error("ones: a sample between bits");
        if (!std::isfinite(sample.input_mv)) throw std::runtime_error("ones: an input not finite");
        if (sent[index] == 1) levels.push_back(sample.input_mv - (sample.even ? even_mv : odd_mv));
    }
    return levels;
}

std::vector<long> ones_above_codes(const std::vector<double>& levels, const std::vector<double>& table, int sampled_code) {
    if (table.size() != 64) throw std::runtime_error("dlev: the threshold table wants 64 codes");
    for (size_t code = 1; code < table.size(); ++code)
        if (!(table[code] > table[code - 1])) throw std::runtime_error("dlev: the threshold table does not rise");
    if (sampled_code < 0 || sampled_code > 63) throw std::runtime_error("dlev: sampled code outside 0..63");
    if (levels.empty()) throw std::runtime_error("dlev: no sampled one");
    std::vector<long> above(64, 0);
    for (double level : levels) {
        if (!std::isfinite(level)) throw std::runtime_error("dlev: a level not finite");
        for (int code = 0; code < 64; ++code)
            if (level > table[code] - table[sampled_code]) ++above[code];
    }
    return above;
}

int even_split_code(const std::vector<long>& above, const std::vector<long>& ones, int low) {
    if (above.empty() || above.size() != ones.size()) throw std::runtime_error("dlev: counts empty or of unequal length");
    int best = -1;
    long best_distance = 0;
    for (size_t i = 0; i < above.size(); ++i) {
        if (ones[i] < 1 || above[i] < 0 || above[i] > ones[i]) throw std::runtime_error("dlev: a code without its ones");
        long distance = std::labs(2 * above[i] - ones[i]);
        if (best < 0 || distance * ones[best - low] < best_distance * ones[i]) {
            best = low + (int)i;
            best_distance = distance;
        }
    }
    return best;
}

Summary summarise(const std::vector<CodeFigures>& codes) {
    if (codes.empty()) throw std::runtime_error("summary: no code");
    Summary summary;
    summary.bits = codes.front().bits;
    summary.vote_pairs_min = codes.front().rtl_pairs;
    for (const CodeFigures& code : codes) {
        if (code.errors < 0 || code.bits <= 0) throw std::runtime_error("summary: a code without checked bits");
        if (code.rtl_pairs < 0 || std::labs(code.rtl_votes) > code.rtl_pairs)
            throw std::runtime_error("summary: votes outside the nonzero pairs");
        summary.errors += code.errors;
        summary.bits = std::min(summary.bits, code.bits);
        summary.vote_pairs_min = std::min(summary.vote_pairs_min, code.rtl_pairs);
        if (signs_differ(code.rtl_votes, code.model_votes)) ++summary.vote_sign_mismatches;
    }
    return summary;
}

std::vector<int> serial_bits(const std::vector<uint8_t>& bytes) {
    std::vector<int> bits;
    bits.reserve(8 * bytes.size());
    for (uint8_t byte : bytes)
        for (int i = 0; i < 8; ++i) bits.push_back((byte >> i) & 1);
    return bits;
}

// DECK LINES
std::string bus_from_top(const std::string& prefix, int width) {
    if (width < 1) throw std::runtime_error("bus: width must be positive");
    std::string text;
    for (int bit = width - 1; bit >= 0; --bit) text += (bit == width - 1 ? "" : " ") + prefix + std::to_string(bit);
    return text;
}

std::string logic_deck(const LogicDeck& settings) {
    if (settings.vvp.empty()) throw std::runtime_error("logic deck: no compiled wrapper");
    for (char c : settings.vvp)
        if (c == '/' || c == '"' || std::isupper((unsigned char)c) || std::isspace((unsigned char)c))
            throw std::runtime_error("logic deck: '" + settings.vvp + "' is not a lowercase name in the run folder");
    if (!(settings.vdd > 0)) throw std::runtime_error("logic deck: bad vdd");
    if (!(settings.reset_release > 0) || !(settings.check_start > 0))
        throw std::runtime_error("logic deck: reset and check must rise after the start");

    // Control ramps take 10 ps. The bridges switch at half the supply, with 1 ps of delay
    // each way, the least that d_cosim takes, so clk_2g and the words keep their spacing.
    std::string vdd = seconds(settings.vdd);
    auto ramp = [&](const std::string& name, double at) {
        return "V" + name + " " + name + " 0 PWL(0 0 " + seconds(at) + " 0 " + seconds(at + 10e-12) + " " + vdd + ")\n";
    };
    std::string half = seconds(settings.vdd / 2);
    std::ostringstream deck;
    deck << "* LOGIC UNDER D_COSIM\n"
         << ramp("rst_n", settings.reset_release) << ramp("check", settings.check_start)
         << "Abridge [clk_2g rst_n check " << bus_from_top("d", 8) << " " << bus_from_top("e", 8) << "] [logic_clk logic_rst_n logic_check "
         << bus_from_top("logic_d", 8) << " " << bus_from_top("logic_e", 8) << "] logic_input\n"
         << ".model logic_input adc_bridge in_low=" << half << " in_high=" << half
         << " rise_delay=1e-12 fall_delay=1e-12\n"
         << "Alogic [logic_clk logic_rst_n logic_check " << bus_from_top("logic_d", 8) << " " << bus_from_top("logic_e", 8)
         << "] [logic_clk_word] logic\n"
         << ".model logic d_cosim simulation=\"ivlng\" sim_args=[\"" << settings.vvp << "\"] delay=1e-12\n";
    return deck.str();
}

std::string with_error_probes(const std::string& lane_deck) {
    const std::string key = "wrdata lane.txt ";
    size_t at = lane_deck.find(key);
    if (at == std::string::npos || lane_deck.find(key, at + 1) != std::string::npos)
        throw std::runtime_error("error probes: the deck wants exactly one wrdata line");
    size_t end = lane_deck.find('\n', at);
    if (end == std::string::npos) throw std::runtime_error("error probes: the wrdata line has no end");
    std::string deck = lane_deck;
    deck.insert(end, " error eclock");
    deck.insert(at, "let error = v(xlane.einp) - v(xlane.einn)\nlet eclock = v(xlane.ckep) - v(xlane.cken)\n");
    return deck;
}

std::string dlev_step_lines(int first, int second, double at, double vdd) {
    return dlev_walk_lines(first, {{at, second}}, vdd);
}

std::string dlev_walk_lines(int first, const std::vector<DlevStep>& steps, double vdd) {
    if (first < 0 || first > 63) throw std::runtime_error("dlev lines: code outside 0..63");
    if (steps.empty() || !(vdd > 0)) throw std::runtime_error("dlev lines: no step or no supply");
    double last = 10e-12;
    for (const DlevStep& step : steps) {
        if (step.code < 0 || step.code > 63) throw std::runtime_error("dlev lines: code outside 0..63");
        if (!(step.at > last)) throw std::runtime_error("dlev lines: step times out of order or at the start");
        last = step.at + 10e-12;
    }
    std::string text;
    for (int bit = 0; bit < 6; ++bit) {
        std::string net = "dl" + std::to_string(bit);
        std::string level = seconds(((first >> bit) & 1) * vdd);
        std::string corners = "0 " + level;
        for (const DlevStep& step : steps) {
            std::string next = seconds(((step.code >> bit) & 1) * vdd);
            corners += " " + seconds(step.at - 5e-12) + " " + level + " " + seconds(step.at + 5e-12) + " " + next;
            level = next;
        }
        text += "Vc_" + net + " " + net + "_s 0 PWL(" + corners + ")\nRc_" + net + " " + net + "_s " + net + " 1k\n";
    }
    return text;
}

// ERR ON THE SENT ONES
OnesSetting ones_setting_err(const std::vector<int>& sent, const std::vector<int>& data, const std::vector<int>& err,
                             long shift, long first, long end) {
    if (data.size() != err.size()) throw std::runtime_error("ones: data and err of unequal length");
    if (first < 0 || end > (long)sent.size() || first >= end) throw std::runtime_error("ones: range outside the stimulus");
    if (first + shift < 0 || end + shift > (long)data.size()) throw std::runtime_error("ones: range outside the received bits");
    OnesSetting count;
    for (long bit = first; bit < end; ++bit) {
        long received = bit + shift;
        if (data[received] != sent[bit]) ++count.data_errors;
        if (sent[bit] != 1) continue;
        if (err[received] != 0 && err[received] != 1) throw std::runtime_error("ones: an err decision undecided");
        ++count.ones;
        count.set += err[received];
    }
    if (count.ones < 1) throw std::runtime_error("ones: no sent one in the range");
    return count;
}

std::string place_wrapper(const std::string& vvp, const std::string& dir) {
    std::string name = vvp.substr(vvp.find_last_of('/') + 1);
    std::ifstream in(vvp, std::ios::binary);
    if (!in) throw std::runtime_error("no compiled wrapper " + vvp);
    std::ofstream out(dir + "/" + name, std::ios::binary);
    out << in.rdbuf();
    if (!out) throw std::runtime_error("cannot copy the wrapper into " + dir);
    return name;
}

void check_logic_log(const std::string& log) {
    std::ifstream in(log);
    if (!in) throw std::runtime_error("no log " + log);
    std::string line;
    while (std::getline(in, line))
        if (line.find("Unable to open input file") != std::string::npos) throw std::runtime_error(log + ": " + line);
}

}
