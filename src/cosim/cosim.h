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

// FIGURES OVER THE HELD CODES
struct CodeFigures {
    long errors = 0;       // the logic's checker
    long bits = 0;
    long rtl_votes = 0;
    long model_votes = 0;
};

struct Summary {
    long errors = 0;                 // summed over the codes
    long bits = 0;                   // the least of the codes
    long vote_sign_mismatches = 0;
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

// Copies the compiled wrapper into the run folder and returns the name to give logic_deck.
std::string place_wrapper(const std::string& vvp, const std::string& dir);

// Icarus that cannot open the wrapper prints "Unable to open input file", and ngspice then hangs
// or ends with exit 0, so the log is read for it. Throws on that line or a missing log.
void check_logic_log(const std::string& log);

}
