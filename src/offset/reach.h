#pragma once
#include <string>
#include <utility>
#include <vector>

#include "lane/spice.h"
#include "lane/thresholds.h"

namespace offset {

// A device parameter set by alter after the draw, e.g. {"n.xfront.xbuf_data.nin0", 0.1} for a
// threshold shift of 100 mV on that device.
using Alter = std::pair<std::string, double>;

// FRONT END OF ONE DRAW
// Bias block and front end alone at the operating point, cal on, fe_trim and dlev at 32.
struct FrontEndDraw {
    int seed = 0;
    double data_mv = 0;        // data-latch input
    double error_mv = 0;       // error-latch input
    lane::BitCurrents fe_bits{};
    lane::BitCurrents dlev_bits{};
};

// The deck of one draw: the corner header with its seed replaced, the served cells at mmsig volts
// of threshold sigma a device, and an operating point at the CTLE code, with cal on or with cal off
// and pad_mv differential at the pad. Alters go in ahead of the analysis.
std::string front_end_deck(const lane::Corner& corner, const std::string& header, int seed, double mmsig,
                           int ctle_code, const std::vector<Alter>& alters, bool cal = true, double pad_mv = 0);

// Values the deck prints. Throws on a value missing, given twice or not a number.
FrontEndDraw read_front_end_log(const std::string& log, int seed);

// One deck a draw, jobs at once, in folder (made if missing). Throws when a deck fails.
std::vector<FrontEndDraw> scan_front_end(const lane::Corner& corner, int ctle_code, const std::vector<int>& seeds,
                                         int jobs, const std::string& folder, double mmsig,
                                         const std::vector<Alter>& alters = {});

// DC gain from the pad differential to the data-latch and the error-latch input with cal off and no
// draws, from two operating points 20 mV apart at the pad. A front end far off balance compresses.
// Throws on a gain that is not positive.
struct PadGains {
    double data = 0;
    double error = 0;
};
PadGains front_end_pad_gains(const lane::Corner& corner, int ctle_code, const std::vector<Alter>& alters,
                             const std::string& folder);

// FE_TRIM REACH
// The data-latch input at fe_trim 0 and 63, from the draw's own bit currents and the corner's
// slope in mV per ampere of steered current, as the offset tables build fe_trim_mv. margin_mv
// is how far inside the reach the input's zero lies, negative beyond it.
struct Reach {
    double at_low_mv = 0;      // fe_trim 0
    double at_high_mv = 0;     // fe_trim 63
    double margin_mv = 0;
    bool inside = false;
};

// Throws on a slope that is zero or not finite.
Reach fe_reach(const FrontEndDraw& draw, double slope);

struct ReachSummary {
    int draws = 0;
    int beyond = 0;
    double mean_mv = 0;        // data-latch input at fe_trim 32
    double sigma_mv = 0;
    double least_margin_mv = 0;
    int least_seed = 0;
    std::vector<int> beyond_seeds;
};

// Throws on fewer than two draws.
ReachSummary summarise_reach(const std::vector<FrontEndDraw>& draws, double slope);

// Zero of the error path in dlev codes, fractional, from the draw's own dlev bit currents and the
// corner's error slope, or -1 below code 0 and 64 beyond code 63.
double error_zero_code(const FrontEndDraw& draw, double error_slope);

// CASE BEYOND THE FE_TRIM REACH
// Every device whose gate is its stage's negative input in the two CTLE stages and the data
// buffer, as named after expansion under the front end (e.g. n.xfront.xctle.x1.nin0), read from
// the served cells. Throws when the netlist lacks either cell or one has no device on that input.
std::vector<std::string> negative_input_devices(const std::string& netlist);

// The threshold shift of those devices that puts target_mv on the data-latch input at fe_trim
// 32 with cal on and no draws, found by a secant search on the operating point. Throws when ten
// runs do not land within tolerance_mv.
struct FrontEndCase {
    std::vector<Alter> alters;
    double shift_v = 0;
    double data_mv = 0;        // as found
};
FrontEndCase front_end_case(const lane::Corner& corner, int ctle_code, double target_mv, double tolerance_mv,
                            const std::string& folder);

}
