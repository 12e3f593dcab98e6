#pragma once
#include <cstdint>
#include <istream>
#include <string>
#include <vector>

namespace cosim {

// WORD RECORD
// One line a clk_word fall from the wrapper (benches/cosim_top.sv):
// "word TIME_PS COUNTED DATA_HEX ERR_HEX VOTES NONZERO ERROR_COUNT". COUNTED is 1 when the checker
// counted that word's flags on the rise before, and VOTES and NONZERO are the detector's sums
// of the same word. ERROR_COUNT is the checker's running count after that rise.
struct WordLine {
    long time_ps = 0;
    bool counted = false;
    uint32_t word = 0;  // bit 0 earliest
    uint32_t err = 0;
    int votes = 0;
    int nonzero = 0;
    long error_count = 0;
};

std::vector<WordLine> parse_words(std::istream& in, const std::string& name);
std::vector<WordLine> read_words(const std::string& path);

struct Tally {
    long errors = 0;      // checker errors over the counted words
    long words = 0;       // counted words
    long bits = 0;
    long vote_sum = 0;    // detector votes over the counted words
    long nonzero = 0;
    std::vector<uint32_t> counted_words;
    std::vector<uint32_t> counted_errors;  // error words of the same words
    std::vector<long> counted_times;       // ps, record time of each word
    std::vector<int> counted_votes;
    std::vector<int> counted_nonzero;
    std::vector<long> running_counts;      // the checker's count after each word
    long count_before = 0;                 // the count ahead of the first word
};

// The counted words must run without a gap, and the count must never fall.
Tally tally_words(const std::vector<WordLine>& lines);

// Words first .. first + count - 1 of a tally, their errors taken from the running count.
Tally part(const Tally& tally, long first, long count);

// WORDS SAMPLED AT ONE CODE
// A sent bit i is sampled near start + (i + 0.5) ui + front_delay at the data latch, to within
// guard.
struct BitClock {
    double start = 0;
    double ui = 0;
    double front_delay = 0;
    double guard = 0;
};

struct WordRange {
    long first = 0;
    long count = 0;
};

// The counted words (word k holds sent bits first_sent + 32 k onward) whose bits, and the bit
// ahead of each word, are all sampled inside [from, to). The detector pairs a word's first bit
// with that bit ahead.
WordRange words_sampled_in(long first_sent, long words, const BitClock& clock, double from, double to);

// Error decisions set on a data zero over the counted words. The error latch slices at +dlev,
// above every zero, so any such bit means the err bus is out of order against data.
long errors_on_zeros(const Tally& tally);

// VOTES
// -1, 0 or +1.
int vote_sign(long sum);

// A zero sum on either side counts as a mismatch, because it gives the loop no direction.
bool signs_differ(long rtl_sum, long model_sum);

// Mueller-Muller votes as the logic forms them: for each k in [first, first + count) with
// data[k - 1] and data[k] both 1, err[k] - err[k - 1]. first must be at least 1.
long mm_vote_sum(const std::vector<int>& data, const std::vector<int>& err, long first, long count);

// Pairs k in [first, first + count) whose vote is not zero: data[k - 1] and data[k] both 1 and
// err[k] != err[k - 1]. first must be at least 1.
long nonzero_pairs(const std::vector<int>& data, const std::vector<int>& err, long first, long count);

// Fewest nonzero pairs in the words last words of 32 bits that end before stream index to, or
// in the first words words that start after from (last = false), taken over all 32 places of
// the word boundary. Each word pairs its first bit with the bit ahead of it, which must lie
// after from as well.
long least_word_pairs(const std::vector<int>& data, const std::vector<int>& err, long from, long to, int words,
                      bool last);

// THRESHOLD AT THE MEDIAN OF THE ONES
// Middle value, or the mean of the two middle values. Throws on no value or one not finite.
double median(std::vector<double> values);

// A sampling instant of an error latch and the input there in mV.
struct ErrorSample {
    double instant = 0;  // s
    double input_mv = 0;
    bool even = true;
};

// Inputs at the sent ones sampled inside [from, to), each less its latch's threshold in mV. A
// sample is taken as sent bit round((instant - start - ui / 2 - front_delay) / ui), which must
// lie in the stimulus and within guard of that time.
std::vector<double> ones_over_threshold(const std::vector<ErrorSample>& samples, const std::vector<int>& sent,
                                        const BitClock& clock, double from, double to, double even_mv, double odd_mv);

// Ones above the threshold of every dlev code, from inputs over their latch thresholds taken at
// sampled_code. table holds the threshold of every code against code 0 and must rise.
std::vector<long> ones_above_codes(const std::vector<double>& levels, const std::vector<double>& table, int sampled_code);

// The code of low, low + 1, ... whose threshold splits the sampled ones most evenly, the lower
// code on a tie; above[i] of ones[i] ones lie above the threshold of code low + i. Throws on
// mismatched or empty counts or a code without ones.
int even_split_code(const std::vector<long>& above, const std::vector<long>& ones, int low);

// FIGURES OVER THE HELD CODES
struct CodeFigures {
    long errors = 0;       // the logic's checker
    long bits = 0;
    long rtl_votes = 0;
    long model_votes = 0;
    long rtl_pairs = 0;    // the logic's nonzero vote pairs
};

struct Summary {
    long errors = 0;                 // summed over the codes
    long bits = 0;                   // the least of the codes
    long vote_sign_mismatches = 0;
    long vote_pairs_min = 0;         // the logic's, the least of the codes
};

Summary summarise(const std::vector<CodeFigures>& codes);

// SERIAL STREAMS
// Bytes of one clk_2g cycle each, bit 0 earliest, as a serial stream.
std::vector<int> serial_bits(const std::vector<uint8_t>& bytes);

// DECK LINES
// d_cosim orders the bits of a vector port from its most significant one, so a bus is listed
// from its top bit: "p7 p6 ... p0".
std::string bus_from_top(const std::string& prefix, int width);

struct LogicDeck {
    std::string vvp;             // compiled wrapper, a lowercase name in the run folder
    double vdd = 0;
    double reset_release = 0;    // s, rst_n rises
    double check_start = 0;      // s, check rises
};

// adc_bridges from the lane's clk_2g, d0..d7 and e0..e7 and from two bench sources, into the
// wrapper under d_cosim. Every bridge delay is set. ngspice lowercases the sim_args path, so
// the wrapper must be named without a folder or a capital, and a run folder whose path holds
// capitals then still works. Throws on any other name.
std::string logic_deck(const LogicDeck& settings);

// A lane deck that also writes the error-latch input (error) and the error-latch clock (eclock)
// beside its other vectors. Throws on a deck without exactly one "wrdata lane.txt" line.
std::string with_error_probes(const std::string& lane_deck);

// dlev control lines that hold first and change to second at time at, with a 10 ps edge, in
// place of the deck's fixed dl0..dl5 lines.
std::string dlev_step_lines(int first, int second, double at, double vdd);

// The same lines for several changes, each at its time with a 10 ps edge. The times must rise
// by more than an edge.
struct DlevStep {
    double at = 0;  // s
    int code = 0;
};
std::string dlev_walk_lines(int first, const std::vector<DlevStep>& steps, double vdd);

// ERR ON THE SENT ONES
// The lane's own error decisions on the sent ones at stimulus index [first, end), where data[k]
// and err[k] hold sent bit k - shift. Throws on an index outside the streams, an undecided err
// at a one or a range without ones.
struct OnesSetting {
    long ones = 0;
    long set = 0;          // ones whose err is 1
    long data_errors = 0;  // data decisions other than the sent bit over the range
};
OnesSetting ones_setting_err(const std::vector<int>& sent, const std::vector<int>& data, const std::vector<int>& err,
                             long shift, long first, long end);

// Copies the compiled wrapper into the run folder and returns the name to give logic_deck.
std::string place_wrapper(const std::string& vvp, const std::string& dir);

// Icarus that cannot open the wrapper prints "Unable to open input file", and ngspice then hangs
// or ends with exit 0, so the log is read for it. Throws on that line or a missing log.
void check_logic_log(const std::string& log);

}
