#include <gtest/gtest.h>
#include "cosim/cosim.h"

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <stdexcept>
#include <sys/wait.h>

#include "lane/lane_run.h"
#include "meas/bits.h"
#include "meas/prbs.h"

static std::vector<cosim::WordLine> parse(const std::string& text) {
    std::istringstream in(text);
    return cosim::parse_words(in, "test");
}

// WORD RECORD
TEST(cosim, words_known_answer) {
    auto lines = parse(
        "word 5203 0 00000000 0000ffff 0 0 0\n"
        "word 7203 0 5b2470be 0000ffff 0 0 0\n"
        "\n"
        "word 9203 1 cee9637b 0000ffff 3 5 0\n"
        "word 11203 1 18207f54 80000001 -1 3 2\n"
        "word 13203 1 2b9a278a 0000ffff 2 2 5\n"
        "word 15203 0 ad92385f 0000ffff 0 0 5\n");
    ASSERT_TRUE(lines.size() == 6) << "six word lines, the blank one skipped";
    ASSERT_TRUE(lines[2].word == 0xcee9637bu && lines[2].counted) << "word read as hex";
    ASSERT_TRUE(lines[3].votes == -1 && lines[3].time_ps == 11203) << "negative votes and time";

    cosim::Tally tally = cosim::tally_words(lines);
    ASSERT_TRUE(tally.words == 3) << "three counted words";
    ASSERT_TRUE(tally.bits == 96) << "32 bits a word";
    ASSERT_TRUE(tally.vote_sum == 4) << "votes summed with their signs";
    ASSERT_TRUE(tally.nonzero == 10) << "nonzero pairs summed";
    ASSERT_TRUE(tally.errors == 5) << "the count after the last counted word";
    ASSERT_TRUE(tally.counted_words.size() == 3 && tally.counted_words[1] == 0x18207f54u) << "counted words kept in order";
    ASSERT_TRUE(tally.counted_errors.size() == 3 && tally.counted_errors[1] == 0x80000001u) << "error words beside them";
}

TEST(cosim, errors_on_zeros_known_answer) {
    cosim::Tally tally;
    tally.counted_words = {0x37b5b247u, 0xf54cee96u};
    tally.counted_errors = {0x21000000u, 0x00084004u};
    ASSERT_TRUE(cosim::errors_on_zeros(tally) == 0) << "error bits only on data ones";
    tally.counted_errors = {0x21000008u, 0x00084005u};
    ASSERT_TRUE(cosim::errors_on_zeros(tally) == 2) << "bit 3 and bit 0 lie on data zeros";
    tally.counted_errors = {0xffffffffu, 0};
    ASSERT_TRUE(cosim::errors_on_zeros(tally) == 14) << "every zero of the first word";
    tally.counted_errors = {0};
    ASSERT_ANY_THROW(cosim::errors_on_zeros(tally)) << "words and error words differ in number";
}

TEST(cosim, words_garbled) {
    ASSERT_ANY_THROW(parse("")) << "no line";
    ASSERT_ANY_THROW(parse("word 5203 1 cee9637b 0000ffff 3 5\n")) << "a field missing";
    ASSERT_ANY_THROW(parse("word 5203 1 cee9637b 3 5 0\n")) << "the error word missing";
    ASSERT_ANY_THROW(parse("word 5203 1 cee9637b 0000fffg 3 5 0\n")) << "bad hex in the error word";
    ASSERT_ANY_THROW(parse("word 5203 1 cee9637b 0000ffff 3 5 0 7\n")) << "a field too many";
    ASSERT_ANY_THROW(parse("word 5203 1 cee9637x 0000ffff 3 5 0\n")) << "bad hex";
    ASSERT_ANY_THROW(parse("word 5203 1 cee9637 0000ffff 3 5 0\n")) << "seven hex digits";
    ASSERT_ANY_THROW(parse("word 5203 2 cee9637b 0000ffff 3 5 0\n")) << "counted flag 2";
    ASSERT_ANY_THROW(parse("word 5203 1 cee9637b 0000ffff 6 5 0\n")) << "more votes than nonzero pairs";
    ASSERT_ANY_THROW(parse("word 5203 1 cee9637b 0000ffff 3 5 -1\n")) << "negative count";
    ASSERT_ANY_THROW(parse("word 5203 1 cee9637b 0000ffff 3 5 0\nword 5203 1 cee9637b 0000ffff 3 5 0\n")) << "time standing still";
    ASSERT_ANY_THROW(parse("ward 5203 1 cee9637b 0000ffff 3 5 0\n")) << "unknown line";
    ASSERT_ANY_THROW(parse("word 52o3 1 cee9637b 0000ffff 3 5 0\n")) << "garbled time";
}

TEST(cosim, words_tally_rejects) {
    ASSERT_ANY_THROW(cosim::tally_words(parse("word 1 0 00000000 0000ffff 0 0 0\nword 2 0 00000000 0000ffff 0 0 0\n"))) << "no counted word";
    ASSERT_ANY_THROW(cosim::tally_words(parse("word 1 1 00000001 0000ffff 0 0 0\nword 2 0 00000001 0000ffff 0 0 0\nword 3 1 00000001 0000ffff 0 0 0\n"))) << "a gap in the counted words";
    ASSERT_ANY_THROW(cosim::tally_words(parse("word 1 1 00000001 0000ffff 0 0 4\nword 2 1 00000001 0000ffff 0 0 3\n"))) << "a falling count";
    ASSERT_ANY_THROW(cosim::tally_words(parse("word 1 0 00000001 0000ffff 0 0 2\nword 2 1 00000001 0000ffff 0 0 2\n"))) << "errors before the first counted word";
}

TEST(cosim, words_part_known_answer) {
    cosim::Tally tally = cosim::tally_words(parse(
        "word 5203 0 00000000 00000000 0 0 0\n"
        "word 7203 1 5b2470be 00000000 3 5 0\n"
        "word 9203 1 cee9637b 00000000 -2 4 2\n"
        "word 11203 1 18207f54 00000000 -1 3 2\n"
        "word 13203 1 2b9a278a 00000000 4 6 7\n"));
    ASSERT_TRUE(tally.running_counts == std::vector<long>({0, 2, 2, 7})) << "running count kept for each word";
    ASSERT_TRUE(tally.counted_times == std::vector<long>({7203, 9203, 11203, 13203})) << "record times kept";

    cosim::Tally middle = cosim::part(tally, 1, 2);
    ASSERT_TRUE(middle.words == 2 && middle.bits == 64) << "two words";
    ASSERT_TRUE(middle.errors == 2) << "errors of words 1 and 2 alone, not those ahead";
    ASSERT_TRUE(middle.vote_sum == -3 && middle.nonzero == 7) << "votes of the two words";
    ASSERT_TRUE(middle.counted_words.front() == 0xcee9637bu && middle.counted_words.back() == 0x18207f54u) << "their words";
    cosim::Tally last = cosim::part(tally, 3, 1);
    ASSERT_TRUE(last.errors == 5 && last.vote_sum == 4) << "the last word's own errors and votes";
    ASSERT_TRUE(cosim::part(tally, 0, 4).errors == 7) << "the whole tally";

    ASSERT_ANY_THROW(cosim::part(tally, 3, 2)) << "past the last word";
    ASSERT_ANY_THROW(cosim::part(tally, -1, 1)) << "before the first word";
    ASSERT_ANY_THROW(cosim::part(tally, 1, 0)) << "no word";
}

TEST(cosim, words_sampled_in_known_answer) {
    // Bit i is sampled at 1000 + 10 i ps, so word k (first sent bit 3 + 32 k) spans
    // 1030 + 320 k to 1340 + 320 k ps, with its bit ahead at 1020 + 320 k ps.
    cosim::BitClock clock{1000e-12, 10e-12, -5e-12, 2e-12};
    cosim::WordRange all = cosim::words_sampled_in(3, 6, clock, 0, 1e-6);
    ASSERT_TRUE(all.first == 0 && all.count == 6) << "every word inside a long window";
    cosim::WordRange ahead = cosim::words_sampled_in(3, 6, clock, 0, 1981e-12);
    ASSERT_TRUE(ahead.first == 0 && ahead.count == 2) << "word 2 ends at 1980 ps and misses by its guard";
    cosim::WordRange after = cosim::words_sampled_in(3, 6, clock, 1659e-12, 1e-6);
    ASSERT_TRUE(after.first == 3 && after.count == 3) << "word 2's bit ahead at 1660 ps misses by its guard";
    cosim::WordRange none = cosim::words_sampled_in(3, 6, clock, 1500e-12, 1800e-12);
    ASSERT_TRUE(none.count == 0) << "a window shorter than a word";
    cosim::BitClock loose = clock;
    loose.guard = 0;
    ASSERT_TRUE(cosim::words_sampled_in(3, 6, loose, 0, 1981e-12).count == 3) << "without the guard word 2 ends inside";
    cosim::WordRange loose_after = cosim::words_sampled_in(3, 6, loose, 1659e-12, 1e-6);
    ASSERT_TRUE(loose_after.first == 2 && loose_after.count == 4) << "and word 2 starts inside";

    ASSERT_ANY_THROW(cosim::words_sampled_in(3, 6, cosim::BitClock{0, 0, 0, 0}, 0, 1)) << "no bit period";
    ASSERT_ANY_THROW(cosim::words_sampled_in(3, -1, clock, 0, 1)) << "negative word count";
}

// VOTES
TEST(cosim, vote_signs) {
    ASSERT_TRUE(cosim::vote_sign(7) == 1 && cosim::vote_sign(-2) == -1 && cosim::vote_sign(0) == 0) << "signs";
    ASSERT_TRUE(!cosim::signs_differ(5, 1) && !cosim::signs_differ(-3, -12)) << "same signs agree";
    ASSERT_TRUE(cosim::signs_differ(5, -1) && cosim::signs_differ(-5, 1)) << "opposite signs, both orders";
    ASSERT_TRUE(cosim::signs_differ(0, 4) && cosim::signs_differ(4, 0) && cosim::signs_differ(0, 0)) << "a zero sum on either side is a mismatch";
}

TEST(cosim, mm_votes_known_answer) {
    //                        k: 0  1  2  3  4  5  6  7
    std::vector<int> data     = {1, 1, 1, 0, 1, 1, 1, 1};
    std::vector<int> err      = {0, 1, 1, 1, 1, 0, 0, 1};
    // Pairs with both data at 1: (0,1) +1, (1,2) 0, (4,5) -1, (5,6) 0, (6,7) +1.
    ASSERT_TRUE(cosim::mm_vote_sum(data, err, 1, 7) == 1) << "whole stream";
    ASSERT_TRUE(cosim::mm_vote_sum(data, err, 1, 1) == 1) << "first pair alone, an early vote";
    ASSERT_TRUE(cosim::mm_vote_sum(data, err, 4, 2) == -1) << "the pair with the falling error alone";
    ASSERT_TRUE(cosim::mm_vote_sum(data, err, 5, 1) == -1) << "the window's first pair reaches the bit before it";
    std::vector<int> flipped(err.rbegin(), err.rend()), data_flipped(data.rbegin(), data.rend());
    ASSERT_TRUE(cosim::mm_vote_sum(data_flipped, flipped, 1, 7) == -1) << "time reversal flips the sign";

    std::vector<int> ones(64, 1), rising(64, 0);
    for (int k = 0; k < 64; ++k) rising[k] = k % 2;
    ASSERT_TRUE(cosim::mm_vote_sum(ones, rising, 1, 62) == 0) << "alternating errors cancel";
    ASSERT_TRUE(cosim::mm_vote_sum(ones, rising, 1, 1) == 1 && cosim::mm_vote_sum(ones, rising, 2, 1) == -1) << "unit votes of each sign";
}

TEST(cosim, mm_votes_rejects) {
    std::vector<int> data = {1, 1, 1}, err = {0, 1, 1};
    ASSERT_ANY_THROW(cosim::mm_vote_sum(data, err, 0, 2)) << "no bit before the window";
    ASSERT_ANY_THROW(cosim::mm_vote_sum(data, err, 1, 3)) << "window past the end";
    ASSERT_ANY_THROW(cosim::mm_vote_sum(data, {0, 1}, 1, 1)) << "streams of different lengths";
    ASSERT_ANY_THROW(cosim::mm_vote_sum({1, -1, 1}, err, 1, 2)) << "an undecided bit";
}

// SUMMARY
TEST(cosim, summary_both_orders) {
    cosim::CodeFigures minus{0, 160, 14, 9, 20}, plus{2, 128, -11, -6, 17};
    for (const auto& order : {std::vector<cosim::CodeFigures>{minus, plus}, std::vector<cosim::CodeFigures>{plus, minus}}) {
        cosim::Summary summary = cosim::summarise(order);
        ASSERT_TRUE(summary.errors == 2) << "errors summed";
        ASSERT_TRUE(summary.bits == 128) << "the fewer bits";
        ASSERT_TRUE(summary.vote_sign_mismatches == 0) << "matching signs";
        ASSERT_TRUE(summary.vote_pairs_min == 17) << "the fewer nonzero pairs, not the first or the bits' code";
    }
    cosim::CodeFigures wrong{0, 160, 14, -9, 14}, zero{0, 192, 0, -9, 0};
    ASSERT_TRUE(cosim::summarise({wrong, plus}).vote_sign_mismatches == 1) << "one opposite sign";
    ASSERT_TRUE(cosim::summarise({plus, zero}).vote_sign_mismatches == 1) << "a zero logic sum";
    ASSERT_TRUE(cosim::summarise({wrong, zero}).vote_sign_mismatches == 2) << "both";
    ASSERT_TRUE(cosim::summarise({plus, zero}).vote_pairs_min == 0 && cosim::summarise({zero, plus}).vote_pairs_min == 0) << "no pair at one code, both orders";
    ASSERT_ANY_THROW(cosim::summarise({})) << "no code";
    ASSERT_ANY_THROW(cosim::summarise({minus, cosim::CodeFigures{0, 0, 1, 1, 1}})) << "a code without bits";
    ASSERT_ANY_THROW(cosim::summarise({minus, cosim::CodeFigures{0, 128, -5, 1, 4}})) << "more votes than nonzero pairs";
    ASSERT_ANY_THROW(cosim::summarise({minus, cosim::CodeFigures{0, 128, 0, 1, -1}})) << "negative pairs";
}

// VOTE PAIRS
TEST(cosim, nonzero_pairs_known_answer) {
    //                        k: 0  1  2  3  4  5  6  7
    std::vector<int> data     = {1, 1, 1, 0, 1, 1, 1, 1};
    std::vector<int> err      = {0, 1, 1, 1, 1, 0, 0, 1};
    // Nonzero pairs: (0,1) up, (4,5) down, (6,7) up; (3,4) has a data zero.
    ASSERT_TRUE(cosim::nonzero_pairs(data, err, 1, 7) == 3) << "whole stream, both signs counted alike";
    ASSERT_TRUE(cosim::mm_vote_sum(data, err, 1, 7) == 1) << "where the votes sum to one";
    ASSERT_TRUE(cosim::nonzero_pairs(data, err, 2, 3) == 0) << "a data zero and an equal error";
    ASSERT_TRUE(cosim::nonzero_pairs(data, err, 5, 1) == 1) << "the window's first pair reaches the bit before it";
    std::vector<int> ones(64, 1), rising(64, 0);
    for (int k = 0; k < 64; ++k) rising[k] = k % 2;
    ASSERT_TRUE(cosim::nonzero_pairs(ones, rising, 1, 62) == 62) << "alternating errors: every pair, though the sum is zero";

    ASSERT_ANY_THROW(cosim::nonzero_pairs(data, err, 0, 2)) << "no bit before the window";
    ASSERT_ANY_THROW(cosim::nonzero_pairs(data, err, 1, 8)) << "window past the end";
    ASSERT_ANY_THROW(cosim::nonzero_pairs(data, {0, 1}, 1, 1)) << "streams of different lengths";
    ASSERT_ANY_THROW(cosim::nonzero_pairs({1, 2, 1}, {0, 1, 1}, 1, 2)) << "an undecided bit";
}

TEST(cosim, least_word_pairs_both_orders) {
    // Ones throughout, err alternating over bits 0..63 and 0 after, so the nonzero pairs are
    // k = 1..64. Mirrored, they are k = 136..199.
    std::vector<int> data(200, 1), err(200, 0);
    for (int k = 0; k < 64; ++k) err[k] = k % 2;
    std::vector<int> mirrored(err.rbegin(), err.rend());
    ASSERT_TRUE(cosim::least_word_pairs(data, err, 0, 100, 1, true) == 0) << "last word: 28 pairs at its earliest boundary, none at its latest";
    ASSERT_TRUE(cosim::least_word_pairs(data, mirrored, 100, 200, 1, false) == 0) << "first word, mirrored: none at its earliest boundary";
    ASSERT_TRUE(cosim::least_word_pairs(data, err, 0, 66, 2, false) == 63) << "two words: 64 pairs from bit 1, 63 from bit 2";
    ASSERT_TRUE(cosim::least_word_pairs(data, mirrored, 134, 200, 2, true) == 63) << "the same mirrored";

    // A window of 41 bits fits one word at first bits 1..9; pairs at k = 1..10 leave 2 at the
    // last boundary, and the mirror leaves 2 at the first.
    std::vector<int> short_data(41, 1), early(41, 0);
    for (int k = 0; k < 10; ++k) early[k] = k % 2;
    std::vector<int> late(early.rbegin(), early.rend());
    ASSERT_TRUE(cosim::least_word_pairs(short_data, early, 0, 41, 1, false) == 2) << "first word from bit 9 keeps pairs 9 and 10";
    ASSERT_TRUE(cosim::least_word_pairs(short_data, late, 0, 41, 1, true) == 2) << "last word from bit 1 keeps pairs 31 and 32";

    ASSERT_ANY_THROW(cosim::least_word_pairs(data, err, 0, 32, 1, true)) << "window one bit short of a word and its bit ahead";
    ASSERT_ANY_THROW(cosim::least_word_pairs(data, err, 0, 300, 1, true)) << "window past the streams";
    ASSERT_ANY_THROW(cosim::least_word_pairs(data, err, 0, 100, 0, true)) << "no word";
    ASSERT_ANY_THROW(cosim::least_word_pairs(data, std::vector<int>(199, 0), 0, 100, 1, true)) << "streams of different lengths";
}

// THRESHOLD AT THE MEDIAN OF THE ONES
TEST(cosim, median_known_answer) {
    ASSERT_TRUE(cosim::median({3, 1, 2}) == 2) << "odd count";
    ASSERT_TRUE(cosim::median({4, 1, 3, 2}) == 2.5) << "even count, mean of the middle two";
    ASSERT_TRUE(cosim::median({-1, 7, 100, 5, 6}) == 6) << "an outlier does not pull it";
    ASSERT_ANY_THROW(cosim::median({})) << "no value";
    ASSERT_ANY_THROW(cosim::median({1, std::nan(""), 2})) << "a value not finite";
}

TEST(cosim, ones_over_threshold_known_answer) {
    // Bit i is sampled at 1000 + 10 i ps; even samples carry a 2 mV threshold, odd ones -1 mV.
    cosim::BitClock clock{1000e-12, 10e-12, -5e-12, 2e-12};
    std::vector<int> sent = {1, 0, 1, 1, 0, 1};
    std::vector<cosim::ErrorSample> samples;
    for (int i = 0; i < 6; ++i) samples.push_back({(1000 + 10 * i + (i == 3 ? 1 : 0)) * 1e-12, 10.0 + i, i % 2 == 0});
    std::vector<double> ones = cosim::ones_over_threshold(samples, sent, clock, 0, 1, 2, -1);
    ASSERT_TRUE(ones == std::vector<double>({8, 10, 14, 16})) << "ones only, each less its own latch's threshold";
    std::vector<double> window = cosim::ones_over_threshold(samples, sent, clock, 1015e-12, 1035e-12, 2, -1);
    ASSERT_TRUE(window == std::vector<double>({10, 14})) << "inside the window alone";
    ASSERT_TRUE(cosim::ones_over_threshold(samples, sent, clock, 0, 1, -1, 2) == std::vector<double>({11, 13, 11, 13})) << "thresholds swapped";

    std::vector<cosim::ErrorSample> between = {{1004e-12, 1, true}};
    ASSERT_ANY_THROW(cosim::ones_over_threshold(between, sent, clock, 0, 1, 0, 0)) << "a sample between bits";
    std::vector<cosim::ErrorSample> outside = {{1070e-12, 1, true}};
    ASSERT_ANY_THROW(cosim::ones_over_threshold(outside, sent, clock, 0, 1, 0, 0)) << "a sample past the stimulus";
    std::vector<cosim::ErrorSample> garbled = {{1000e-12, std::nan(""), true}};
    ASSERT_ANY_THROW(cosim::ones_over_threshold(garbled, sent, clock, 0, 1, 0, 0)) << "an input not finite";
}

TEST(cosim, dlev_codes_known_answer) {
    std::vector<double> table(64);
    for (int code = 0; code < 64; ++code) table[code] = 4.0 * code;
    // Sampled at code 40: a one at -3 mV lies above the thresholds of codes 39 and below.
    std::vector<double> levels = {-9, -7, -3, -1, 0.5, 2, 5};
    std::vector<long> above = cosim::ones_above_codes(levels, table, 40);
    ASSERT_TRUE(above.size() == 64) << "every code";
    ASSERT_TRUE(above[40] == 3 && above[39] == 5 && above[38] == 6 && above[41] == 1 && above[42] == 0) << "counts about the sampled code";
    ASSERT_TRUE(above[0] == 7 && above[63] == 0) << "all above the bottom code, none above the top";
    ASSERT_TRUE(cosim::ones_above_codes(levels, table, 42)[42] == 3) << "counts follow the sampled code";
    ASSERT_TRUE(cosim::even_split_code(above, std::vector<long>(64, 7), 0) == 40) << "3 of 7 above at 40 against 5 of 7 at 39";

    ASSERT_TRUE(cosim::even_split_code({20, 18, 11, 5}, {32, 32, 32, 32}, 40) == 41) << "18 of 32 nearer half than 11";
    ASSERT_TRUE(cosim::even_split_code({5, 11, 18, 20}, {32, 32, 32, 32}, 40) == 42) << "the same counts in the other order";
    ASSERT_TRUE(cosim::even_split_code({12, 20}, {32, 32}, 10) == 10) << "a tie takes the lower code";
    ASSERT_TRUE(cosim::even_split_code({31, 2}, {32, 32}, 10) == 11) << "far from half on both, the nearer wins";
    ASSERT_TRUE(cosim::even_split_code({9, 12}, {16, 32}, 10) == 10) << "shares compared, not counts";

    ASSERT_ANY_THROW(cosim::ones_above_codes({}, table, 40)) << "no sampled one";
    ASSERT_ANY_THROW(cosim::ones_above_codes({1, std::nan("")}, table, 40)) << "a level not finite";
    std::vector<double> falling(table.rbegin(), table.rend());
    ASSERT_ANY_THROW(cosim::ones_above_codes(levels, falling, 40)) << "a table that falls";
    ASSERT_ANY_THROW(cosim::ones_above_codes(levels, std::vector<double>(63, 1), 40)) << "a short table";
    ASSERT_ANY_THROW(cosim::ones_above_codes(levels, table, 64)) << "a code outside the table";
    ASSERT_ANY_THROW(cosim::even_split_code({20}, {32, 32}, 40)) << "unequal counts";
    ASSERT_ANY_THROW(cosim::even_split_code({}, {}, 40)) << "no count";
    ASSERT_ANY_THROW(cosim::even_split_code({0, 0}, {0, 0}, 40)) << "no ones";
    ASSERT_ANY_THROW(cosim::even_split_code({33}, {32}, 40)) << "more ones above than ones";
}

TEST(cosim, dlev_step_lines) {
    std::string lines = cosim::dlev_step_lines(43, 40, 12e-9, 0.7);
    // 43 = 101011, 40 = 101000: bits 0 and 1 fall, the others hold.
    ASSERT_TRUE(lines.find("Vc_dl0 dl0_s 0 PWL(0 7.000000e-01 1.199500e-08 7.000000e-01 1.200500e-08 0.000000e+00)\nRc_dl0 dl0_s dl0 1k\n") != std::string::npos) << "bit 0 falls across the step";
    ASSERT_TRUE(lines.find("Vc_dl2 dl2_s 0 PWL(0 0.000000e+00 1.199500e-08 0.000000e+00 1.200500e-08 0.000000e+00)") != std::string::npos) << "bit 2 stays low";
    ASSERT_TRUE(lines.find("Vc_dl5 dl5_s 0 PWL(0 7.000000e-01 1.199500e-08 7.000000e-01 1.200500e-08 7.000000e-01)") != std::string::npos) << "bit 5 stays high";
    ASSERT_TRUE(cosim::dlev_step_lines(40, 43, 12e-9, 0.7).find("Vc_dl1 dl1_s 0 PWL(0 0.000000e+00 1.199500e-08 0.000000e+00 1.200500e-08 7.000000e-01)") != std::string::npos) << "bit 1 rises the other way";
    ASSERT_ANY_THROW(cosim::dlev_step_lines(64, 40, 12e-9, 0.7)) << "code outside the DAC";
    ASSERT_ANY_THROW(cosim::dlev_step_lines(43, -1, 12e-9, 0.7)) << "negative code";
    ASSERT_ANY_THROW(cosim::dlev_step_lines(43, 40, 0, 0.7)) << "step at the start";
    ASSERT_ANY_THROW(cosim::dlev_step_lines(43, 40, 12e-9, 0)) << "no supply";
}

TEST(cosim, dlev_walk_lines) {
    std::string lines = cosim::dlev_walk_lines(41, {{10e-9, 42}, {20e-9, 40}}, 0.7);
    // 41 = 101001, 42 = 101010, 40 = 101000: bit 0 falls then stays, bit 1 rises then falls.
    ASSERT_TRUE(lines.find("Vc_dl0 dl0_s 0 PWL(0 7.000000e-01 9.995000e-09 7.000000e-01 1.000500e-08 0.000000e+00 1.999500e-08 0.000000e+00 2.000500e-08 0.000000e+00)\n") != std::string::npos) << "bit 0 falls at the first change";
    ASSERT_TRUE(lines.find("Vc_dl1 dl1_s 0 PWL(0 0.000000e+00 9.995000e-09 0.000000e+00 1.000500e-08 7.000000e-01 1.999500e-08 7.000000e-01 2.000500e-08 0.000000e+00)\n") != std::string::npos) << "bit 1 rises, then falls at the second";
    ASSERT_TRUE(cosim::dlev_walk_lines(43, {{12e-9, 40}}, 0.7) == cosim::dlev_step_lines(43, 40, 12e-9, 0.7)) << "one change as the step lines";
    ASSERT_ANY_THROW(cosim::dlev_walk_lines(41, {{20e-9, 42}, {10e-9, 40}}, 0.7)) << "times out of order";
    ASSERT_ANY_THROW(cosim::dlev_walk_lines(41, {{10e-9, 42}, {10.005e-9, 40}}, 0.7)) << "edges overlap";
    ASSERT_ANY_THROW(cosim::dlev_walk_lines(41, {{10e-9, 64}}, 0.7)) << "code outside the DAC";
    ASSERT_ANY_THROW(cosim::dlev_walk_lines(41, {}, 0.7)) << "no change";
}

TEST(cosim, ones_setting_err_known_answer) {
    std::vector<int> sent = {1, 0, 1, 1, 0, 1, 1, 1};
    // received index = sent index + 2
    std::vector<int> data = {0, 0, 1, 0, 1, 1, 0, 1, 1, 1};
    std::vector<int> err = {1, 1, 1, 0, 0, 1, 0, 0, 1, 0};
    cosim::OnesSetting all = cosim::ones_setting_err(sent, data, err, 2, 0, 8);
    ASSERT_TRUE(all.ones == 6 && all.set == 3 && all.data_errors == 0) << "3 of 6 ones set err";
    cosim::OnesSetting part = cosim::ones_setting_err(sent, data, err, 2, 3, 8);
    ASSERT_TRUE(part.ones == 4 && part.set == 2) << "the range alone";
    ASSERT_TRUE(cosim::ones_setting_err(sent, data, err, 1, 0, 8).set == 2) << "one bit off reads other decisions";
    std::vector<int> wrong = data;
    wrong[4] = 0;
    ASSERT_TRUE(cosim::ones_setting_err(sent, wrong, err, 2, 0, 8).data_errors == 1) << "a data error counted";
    std::vector<int> undecided = err;
    undecided[5] = -1;
    ASSERT_ANY_THROW(cosim::ones_setting_err(sent, data, undecided, 2, 0, 8)) << "an undecided err at a one";
    ASSERT_ANY_THROW(cosim::ones_setting_err(sent, data, err, 3, 0, 8)) << "past the received bits";
    ASSERT_ANY_THROW(cosim::ones_setting_err(sent, data, err, 2, 0, 9)) << "past the stimulus";
    ASSERT_ANY_THROW(cosim::ones_setting_err(sent, data, err, 2, 1, 2)) << "no one in the range";
    ASSERT_ANY_THROW(cosim::ones_setting_err(sent, data, std::vector<int>(9, 0), 2, 0, 8)) << "streams of unequal length";
}

TEST(cosim, error_probes) {
    std::string deck = "V1 a 0 1\n.control\ntran 1p 1n\nlet latch = v(a)\nwrdata lane.txt latch clk_2g\necho ANALYSIS DONE\n.endc\n";
    std::string probed = cosim::with_error_probes(deck);
    ASSERT_TRUE(probed.find("let error = v(xlane.einp) - v(xlane.einn)\nlet eclock = v(xlane.ckep) - v(xlane.cken)\nwrdata lane.txt latch clk_2g error eclock\n") != std::string::npos) << "both vectors defined ahead of the line and written at its end";
    ASSERT_TRUE(probed.find("tran 1p 1n\n") < probed.find("let error")) << "after the transient";
    ASSERT_ANY_THROW(cosim::with_error_probes("tran 1p 1n\n")) << "no wrdata line";
    ASSERT_ANY_THROW(cosim::with_error_probes(deck + "wrdata lane.txt latch\n")) << "two wrdata lines";
    ASSERT_ANY_THROW(cosim::with_error_probes("wrdata lane.txt latch")) << "a line without its end";
}

TEST(cosim, lane_deck_takes_dlev_lines) {
    lane::Corner corner;
    corner.name = "tt";
    corner.header = "header.spice";
    corner.netlist = "cells.spice";
    corner.merged = "cells_merged.spice";
    corner.root = ".";
    corner.vdd = 0.7;
    lane::LaneCodes codes;
    codes.dlev = 43;
    lane::LaneStimulus stimulus = lane::lane_stimulus();
    std::string held = lane::lane_deck(corner, codes, stimulus, false);
    ASSERT_TRUE(held.find("Vc_dl0 dl0_s 0 {vdd}\n") != std::string::npos && held.find("Vc_dl2 dl2_s 0 0\n") != std::string::npos) << "held code 43 without lines";
    std::string lines = cosim::dlev_step_lines(43, 40, 12e-9, 0.7);
    std::string stepped = lane::lane_deck(corner, codes, stimulus, false, "", "", "", lines);
    ASSERT_TRUE(stepped.find(lines) != std::string::npos) << "the lines placed";
    ASSERT_TRUE(stepped.find("Vc_dl0 dl0_s 0 {vdd}") == std::string::npos && stepped.find("Vc_dl0 ") == stepped.rfind("Vc_dl0 ")) << "in place of the held code's, each line once";
}

// STREAMS AND DECK
TEST(cosim, serial_bits_earliest_first) {
    std::vector<int> bits = cosim::serial_bits({0x01, 0x80, 0x06});
    std::vector<int> want = {1, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 1, 0, 1, 1, 0, 0, 0, 0, 0};
    ASSERT_TRUE(bits == want) << "bit 0 of each byte first, bytes in order";
}

TEST(cosim, deck_bus_order) {
    ASSERT_TRUE(cosim::bus_from_top("d", 8) == "d7 d6 d5 d4 d3 d2 d1 d0") << "top bit first";
    ASSERT_TRUE(cosim::bus_from_top("e", 1) == "e0") << "one bit";
    ASSERT_ANY_THROW(cosim::bus_from_top("d", 0)) << "no bit";

    cosim::LogicDeck settings;
    settings.vvp = "cosim_top.vvp";
    settings.vdd = 0.7;
    settings.reset_release = 0.5e-9;
    settings.check_start = 2.5e-9;
    std::string deck = cosim::logic_deck(settings);
    ASSERT_TRUE(deck.find("[clk_2g rst_n check d7 d6 d5 d4 d3 d2 d1 d0 e7 e6 e5 e4 e3 e2 e1 e0]") != std::string::npos) << "bridge inputs in the wrapper's port order, each bus from its top bit";
    ASSERT_TRUE(deck.find("[logic_clk logic_rst_n logic_check logic_d7 logic_d6") != std::string::npos) << "d_cosim inputs in the same order";
    ASSERT_TRUE(deck.find("rise_delay=1e-12 fall_delay=1e-12") != std::string::npos) << "bridge delays set";
    ASSERT_TRUE(deck.find("delay=1e-12\n") != std::string::npos) << "d_cosim delay set";
    ASSERT_TRUE(deck.find("in_low=3.500000e-01 in_high=3.500000e-01") != std::string::npos) << "threshold at half the supply";
    ASSERT_TRUE(deck.find("simulation=\"ivlng\" sim_args=[\"cosim_top.vvp\"]") != std::string::npos) << "Icarus wrapper by its bare name";
    ASSERT_TRUE(deck.find("Vrst_n rst_n 0 PWL(0 0 5.000000e-10 0 5.100000e-10 7.000000e-01)") != std::string::npos) << "reset released at its time";

    cosim::LogicDeck bad = settings;
    bad.vvp.clear();
    ASSERT_ANY_THROW(cosim::logic_deck(bad)) << "no wrapper";
    bad.vvp = "/x/cosim_top.vvp";
    ASSERT_ANY_THROW(cosim::logic_deck(bad)) << "a path, which ngspice would lowercase";
    bad.vvp = "Cosim_top.vvp";
    ASSERT_ANY_THROW(cosim::logic_deck(bad)) << "a capital, which ngspice would lowercase";
    bad = settings;
    bad.vdd = 0;
    ASSERT_ANY_THROW(cosim::logic_deck(bad)) << "no supply";
    bad = settings;
    bad.reset_release = 0;
    ASSERT_ANY_THROW(cosim::logic_deck(bad)) << "reset at the start";
}

// WRAPPER UNDER D_COSIM
// The compiled wrapper runs under ngspice on PRBS7 bytes from ideal sources, listed as the
// bench lists the lane's outputs. Every byte changes on a clk_2g fall, data[0] earliest. Each
// run gets a folder under build/tests, and the wrapper is copied there as the bench does.
struct SourceRun {
    cosim::Tally tally;
    long mismatches = 0;  // counted bits against the PRBS7 stream at the best delay
};

static std::string project_root() { return std::getenv("PWD") ? std::getenv("PWD") : "."; }

static std::string fresh_folder(const std::string& name) {
    std::string dir = project_root() + "/build/tests/" + name;
    if (std::system(("rm -rf '" + dir + "' && mkdir -p '" + dir + "'").c_str()) != 0)
        throw std::runtime_error("no scratch folder " + dir);
    return dir;
}

static SourceRun run_sources(const std::string& dir, bool reversed, bool place = true) {
    std::string vvp = project_root() + "/build/cosim/cosim_top.vvp";
    if (!std::ifstream(vvp).good()) throw std::runtime_error("no compiled wrapper " + vvp);

    const double period = 500e-12, vdd = 0.7;
    meas::Prbs generator = meas::prbs7();
    std::vector<int> sent = generator.bits(8 * 64);
    std::ostringstream deck;
    deck << "* wrapper on ideal sources\n"
         << "Vclk clk_2g 0 PULSE(0 0.7 0.2n 10p 10p 240p 500p)\n";
    for (int bit = 0; bit < 8; ++bit) {
        for (const char* bus : {"d", "e"}) {
            deck << "V" << bus << bit << " " << bus << bit << " 0 PWL(0 0";
            int level = 0;
            for (int cycle = 0; cycle < 64; ++cycle) {
                double change = 0.2e-9 + cycle * period + period / 2;
                int next = sent[8 * cycle + bit];
                deck << " " << change << " " << level * vdd << " " << change + 10e-12 << " " << next * vdd;
                level = next;
            }
            deck << ")\n";
        }
    }
    cosim::LogicDeck logic;
    logic.vvp = place ? cosim::place_wrapper(vvp, dir) : "cosim_top.vvp";
    logic.vdd = vdd;
    logic.reset_release = 0.5e-9;
    logic.check_start = 2.5e-9;
    std::string lines = cosim::logic_deck(logic);
    if (reversed) {
        for (const char* bus : {"d", "e"}) {
            std::string top = cosim::bus_from_top(bus, 8), bottom;
            for (int bit = 0; bit < 8; ++bit) bottom += (bit ? " " : "") + std::string(bus) + std::to_string(bit);
            size_t at = lines.find("[clk_2g rst_n check ");
            at = lines.find(top, at);
            lines.replace(at, top.size(), bottom);
        }
    }
    deck << lines << ".control\ntran 10p 28n 0 10p\necho ANALYSIS DONE\n.endc\n.end\n";
    {
        std::ofstream out(dir + "/wrapper.sp");
        out << deck.str();
    }
    // Without its wrapper, ngspice hung after the Icarus message in about one run of four here, so
    // that run is cut off after 20 s. Its log holds the message either way.
    std::string limit = place ? "" : "timeout 20 ";
    int status = std::system(("cd '" + dir + "' && " + limit + "ngspice -b wrapper.sp > wrapper.log 2>&1").c_str());
    bool cut_off = !place && WIFEXITED(status) && WEXITSTATUS(status) == 124;
    if (status != 0 && !cut_off) throw std::runtime_error("ngspice failed in " + dir);
    cosim::check_logic_log(dir + "/wrapper.log");

    SourceRun run;
    run.tally = cosim::tally_words(cosim::read_words(dir + "/cosim_words.txt"));
    std::vector<int> received = meas::bits_from_words(run.tally.counted_words, 32);
    meas::Alignment alignment =
        meas::align_by_delay(sent, received, -(int)(sent.size() - received.size()), 0, (long)received.size());
    run.mismatches = alignment.errors;
    return run;
}

TEST(cosim, wrapper_bit_order) {
    SourceRun straight = run_sources(fresh_folder("cosim_straight"), false);
    ASSERT_TRUE(straight.tally.bits >= 128) << "at least four counted words";
    ASSERT_TRUE(straight.tally.errors == 0) << "no checker error with the buses from their top bit";
    ASSERT_TRUE(straight.mismatches == 0) << "the counted words are the sent bits, earliest in bit 0";
    ASSERT_TRUE(straight.tally.vote_sum == 0) << "no vote where err repeats data";

    SourceRun reversed = run_sources(fresh_folder("cosim_reversed"), true);
    ASSERT_TRUE(reversed.tally.errors > 32) << "a bus listed from its bottom bit floods the checker";
    ASSERT_TRUE(reversed.mismatches > 0) << "and the words no longer match the sent bits";
}

TEST(cosim, wrapper_in_folder_with_capitals) {
    std::string dir = fresh_folder("CosimCaps");
    ASSERT_TRUE(dir.find("CosimCaps") != std::string::npos) << "the folder keeps its capitals";
    SourceRun run = run_sources(dir, false);
    ASSERT_TRUE(run.tally.bits >= 128 && run.tally.errors == 0 && run.mismatches == 0)
        << "the wrapper runs by its bare name from a folder that ngspice would lowercase";
}

TEST(cosim, wrapper_missing_fails_the_run) {
    // Without the copy, Icarus cannot open the name and ngspice still exits 0.
    std::string dir = fresh_folder("CosimMissing");
    try {
        run_sources(dir, false, false);
        FAIL() << "a run whose wrapper could not be opened passed";
    } catch (const std::runtime_error& error) {
        ASSERT_TRUE(std::string(error.what()).find("Unable to open input file") != std::string::npos)
            << "failed by the log check, not later: " << error.what();
    }
}

TEST(cosim, logic_log_check) {
    std::string dir = fresh_folder("cosim_logs");
    {
        std::ofstream(dir + "/clean.log") << "Circuit: * lane\nANALYSIS DONE\n";
        std::ofstream(dir + "/missing.log") << "cosim_top.vvp: Unable to open input file.\nANALYSIS DONE\n";
    }
    ASSERT_NO_THROW(cosim::check_logic_log(dir + "/clean.log")) << "a clean log passes";
    ASSERT_ANY_THROW(cosim::check_logic_log(dir + "/missing.log")) << "Icarus without its wrapper fails";
    ASSERT_ANY_THROW(cosim::check_logic_log(dir + "/absent.log")) << "no log fails";
}

TEST(cosim, place_wrapper_copies) {
    std::string dir = fresh_folder("cosim_place");
    {
        std::ofstream(dir + "/design.vvp") << "#! compiled\n";
    }
    std::string run = dir + "/Run";
    ASSERT_TRUE(std::system(("mkdir -p '" + run + "'").c_str()) == 0);
    ASSERT_TRUE(cosim::place_wrapper(dir + "/design.vvp", run) == "design.vvp") << "the bare name";
    std::ifstream copy(run + "/design.vvp");
    std::string text;
    std::getline(copy, text);
    ASSERT_TRUE(text == "#! compiled") << "the same contents in the run folder";
    ASSERT_ANY_THROW(cosim::place_wrapper(dir + "/absent.vvp", run)) << "no wrapper to copy";
}
