#pragma once
#include <istream>
#include <string>
#include <vector>

#include "meas/eye.h"
#include "model/logic.h"
#include "model/params.h"

namespace model {

// The lane deck's driver: the driven bits from start_ps, the common mode before them, and the
// compared bits as indices into bits.
struct Stimulus {
    double ui_ps = 0;
    double start_ps = 0;
    int period_bits = 0;
    std::vector<int> bits;
    int compare_first = 0;
    int compare_count = 0;
};

Stimulus parse_stimulus(std::istream& in, const std::string& name);
Stimulus read_stimulus(const std::string& path);
void write_stimulus(std::ostream& out, const Stimulus& stimulus);

struct Replay {
    Codes codes;                  // handed to the transistor lane
    int pi_code = 0;
    bool locked = false;
    bool mission_mode = false;    // codes frozen when they were read
    long lock_words = 0;
    meas::Eye eye;                // at the data-latch input over the compared bits
    long eye_bits = 0;
};

// Trains at 0 ppm with no jitter or noise on the stimulus repeated with its period, then replays
// the stimulus alone with the trained codes.
Replay replay(const Params& params, Logic& logic, const Stimulus& stimulus, int ctle_code);

}
