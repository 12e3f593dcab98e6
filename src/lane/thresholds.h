#pragma once
#include <array>
#include <functional>
#include <optional>
#include <utility>
#include <string>
#include <vector>

#include "lane/spice.h"

namespace lane {

constexpr int dac_codes = 64;
using CodeTable = std::array<double, dac_codes>;
using BitCurrents = std::array<double, 6>;  // bit 0 first, amperes

// SAMPLING LATCHES
enum SamplingLatch { even_data = 0, odd_data = 1, even_error = 2, odd_error = 3 };
constexpr int sampling_latches = 4;
extern const char* const sampling_latch_names[sampling_latches];  // de, do, ee, eo

// DACS OF THE FRONT END AND THE DEMULTIPLEXERS
enum Dac { fe_dac = 0, dlev_dac = 1, de_dac = 2, do_dac = 3, ee_dac = 4, eo_dac = 5 };
constexpr int dacs = 6;
extern const char* const dac_names[dacs];  // fe, dlev, de, do, ee, eo

// Current steered into the positive output less that into the negative output, at every code.
CodeTable steered_current(const BitCurrents& bits);

// The bit's units share one source resistor, so its current is the sum of the units under it.
// Throws on a bit outside 0..5 or an empty instance name.
std::string bit_current_vector(const std::string& instance, int bit);

// A flip seen in the circuit: the latch input lies between the thresholds of two neighbouring
// codes, here taken at the mean of their steered currents.
struct Anchor {
    double current;   // amperes
    double input_mv;
};

// Threshold at a current, piecewise linear through the anchors and straight on past the outer
// ones. Anchors at one current count as their mean. Throws with fewer than two distinct currents.
double interpolate(std::vector<Anchor> anchors, double current);

// The same at every code of a DAC.
CodeTable threshold_table(const std::vector<Anchor>& anchors, const CodeTable& current);

struct Line {
    double intercept;
    double slope;
};

// Least squares; throws with fewer than two distinct x.
Line fit_line(const std::vector<double>& x, const std::vector<double>& y);

// TRIM SEARCH
// Successive approximation over codes low .. low + 2^bits - 1 that keeps a bit when the latch
// decides 1 with it, because the threshold is then still below the input. The result is the
// highest code deciding 1. The default is all 64 codes. Throws on a window outside 0..63.
class TrimSearch {
public:
    explicit TrimSearch(int low = 0, int bits = 6);
    int trial() const { return done() ? low_ + value_ : low_ + (value_ | (1 << bit_)); }
    void decide(int decision);
    bool done() const { return bit_ < 0; }
    int bits() const { return bits_; }
    int result() const;            // throws before the search is done
    bool saturated() const;        // result at either end of the window, where no flip was seen

private:
    int low_;
    int bits_;
    int value_ = 0;
    int bit_;
};

// Lowest code of a window of 2^bits codes with code near its middle, kept inside 0..63.
int search_window(int code, int bits);

// FLIPS ON A SLOW RAMP
struct Sample {
    double input_mv;
    int decision;  // 0 or 1
};

struct Flips {
    bool rising = false;    // a 0 to 1 change was seen
    bool falling = false;   // a 1 to 0 change was seen
    double rising_mv = 0;   // input midway between the two samples around the first of each
    double falling_mv = 0;
};

// Throws on a decision other than 0 or 1, or on fewer than two samples.
Flips find_flips(const std::vector<Sample>& samples);

// TABLES OF ONE DRAW
struct Tables {
    CodeTable fe_trim_mv{};                       // data-latch input shift against code 32
    CodeTable dlev_mv{};                          // error threshold against code 0
    std::array<CodeTable, sampling_latches> threshold_mv{};
    double cal_data_mv = 0;                       // fe_trim 32
    double cal_error_mv = 0;                      // dlev 0

    // What they were built from
    std::array<BitCurrents, dacs> bits{};
    std::array<std::vector<Anchor>, sampling_latches> anchors;
    Line data_input{};                            // data-latch input mV against fe steered current
    Line error_input{};                           // error-latch input mV against dlev steered current
    double pad_gain_data = 0;                     // DC, latch input over pad differential
    double pad_gain_error = 0;
};

// Trim range of a latch inside the working codes: the smaller of the two moves from code 32.
double trim_range_mv(const CodeTable& threshold, int low_code, int high_code);

// CALIBRATION RESULT
struct Codes {
    int fe_trim = 32;
    int dlev = 0;
    std::array<int, sampling_latches> trim{{32, 32, 32, 32}};
    bool cal_fail = false;
};

// RESIDUAL AFTER CALIBRATION
// Flips are latch-input changes from the input with the pad at zero.
struct Residual {
    bool measured = false;       // both flips seen on the ramp
    double residual_mv = 0;      // input with the pad at zero less the mean threshold
    double rising_mv = 0;
    double falling_mv = 0;
    double zero_input_mv = 0;    // as sampled, for the log
};

// Flips found on pad levels in mV, taken to the latch input by the pad gain. Throws on a gain
// that is not positive.
Residual residual_from_pad(const Flips& pad_flips, double gain);

// Half periods a ramp leg may take: enough to cross from one reach to the other at step a
// half period, with a few to turn, and never fewer than least. Throws on a step or reach that
// is not positive.
int ramp_leg_stops(double step, double reach, int least);

// Pad level where the ramp starts: margin below the lowest predicted flip, never above zero and
// never beyond -reach. Levels in volts. Throws on a level that is not finite.
double ramp_start(const std::vector<double>& predicted, double margin, double reach);

// HYSTERESIS BAND
// Width between the rising and the falling flip of one latch, in mV at its input. Throws when a
// flip is missing or a value is not finite.
double band_width_mv(const Residual& flips);

// A latch's band with the trim code it ran at.
struct CodedBand {
    int code = 32;
    double width_mv = 0;
};

// Widest band over all latches, and the widest among the latches at the least and at the
// greatest code. Throws on an empty list, a code outside 0..63 or a width that is not finite.
struct BandSummary {
    double widest_mv = 0;
    int least_code = 0;
    double least_code_mv = 0;
    int greatest_code = 0;
    double greatest_code_mv = 0;
};
BandSummary summarise_bands(const std::vector<CodedBand>& bands);

struct SessionSettings {
    double mmsig = 0;
    int seed = 1;
    int ctle_code = 6;
    // Trim searches run at data-latch and error-latch inputs set by fe_trim and dlev, at these
    // offsets in codes from the codes that null each input at the operating point.
    std::vector<int> fe_offsets{0, -12, 12, -31, 31};
    std::vector<int> dlev_offsets{0, -8, 8, -20, 20};
    // Tables at mmsig 0 from this corner. A draw then runs two levels of its own and takes its
    // slopes, its threshold shapes and its pad gain from them.
    std::optional<Tables> nominal;
    std::string nodeset;                          // .nodeset file from the nominal session, or empty
    int step_periods = 1;                         // clock periods a search trial holds its code
    double ramp_mv = 20;                          // reach of the residual ramp at the latch input
    double ramp_step_mv = 1.5;                    // ramp step each half period at the latch input
    int ramp_periods = 16;                        // least limit of a ramp leg in clock periods
    double max_step_ps = 4;
    double shunt_ohms = 1e12;                     // from every node to ground
    bool merged = false;                          // merged cells, for tables that no draw starts from
    std::vector<std::pair<std::string, double>> alters;  // device and threshold shift in volts, set over its draw
    bool ramp = true;                             // after calibrating, release cal and ramp the pad
};

struct SeedRun {
    Tables tables;
    std::string nodeset;                          // written by a session without nominal tables
    std::vector<int> fe_levels;                   // as run
    std::vector<int> dlev_levels;
    bool calibrated = false;
    int start = 0;                                // 0 nominal start, 1 from scratch, 2 nominal start with 1 nS shunts
    Codes codes;
    std::array<Residual, sampling_latches> residuals;
    double cpu_s = 0;
};

using Calibration = std::function<Codes(const Tables&)>;

// One ngspice session on the front end and both demultiplexers at the corner, with the draw of
// the seed when mmsig is not zero. The session reads the bit currents at the operating point,
// steps the trims with cal on to build the tables, and, when calibrate is given, applies its
// codes, releases cal and measures each sampling latch's residual on a slow pad ramp. The work
// runs in a child process because ngspice keeps global state. Throws when ngspice fails.
SeedRun measure_session(const Corner& corner, const SessionSettings& settings, const Calibration& calibrate,
                        const std::string& name);

// Tables alone, as the model's parameter file takes them.
Tables measure_tables(const Corner& corner, const SessionSettings& settings);

// The corner header with its seed option set to seed, which fixes the draw of every agauss in
// the deck. Throws when the header has no '.option seed=' line or has two.
std::string reseeded_header(const std::string& header, int seed);

// .nodeset lines for the node voltages of the first transient solution in an ngspice log, the
// internal device nodes left out. Throws when the log holds no such table.
std::string nodeset_text(const std::string& log);

// BANDS WITHOUT MISMATCH
// One session with cal off: both data-latch trims are set to each code in turn, with fe_trim at
// the code that brings the data-latch input nearest their flips, and the pad moves one step a
// clock period, down until both data samplers decide 0, up until both decide 1 and down again
// until both decide 0. The flips of each leg are read at the pad and taken to the latch input
// with the nominal pad gain. Needs nominal tables, which place fe_trim and the first level.
// Throws when ngspice fails.
struct BandRun {
    std::vector<int> codes;
    std::vector<std::array<Residual, 2>> data;  // even and odd data sampler at each code
    double step_mv = 0;                         // ramp step at the latch input
    double cpu_s = 0;
};
BandRun measure_bands(const Corner& corner, const SessionSettings& settings, const std::vector<int>& codes,
                      const std::string& name);

std::string band_run_text(const BandRun& run);
BandRun parse_band_run(const std::string& text);

// TEXT FORM
// One item a line, as the child hands its run to the parent. The reader throws on an unknown
// key, a wrong count or a value that is not a number.
std::string seed_run_text(const SeedRun& run);
SeedRun parse_seed_run(const std::string& text);

}
