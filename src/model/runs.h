#pragma once
#include <array>
#include <functional>
#include <vector>

#include "model/eye.h"
#include "model/lane.h"
#include "model/logic.h"
#include "model/params.h"

namespace model {

// REGISTER MAP
namespace reg {
constexpr int control = 0x00;  // bit 0 start, bit 1 prbs31, bit 2 mission request
constexpr int ctle = 0x01;
constexpr int trim_range = 0x02;  // low bound in [5:0], high bound in [13:8]
constexpr int status = 0x05;
constexpr int cal_result = 0x06;  // latches that raised cal_fail, de, do, ee, eo from bit 0
constexpr int error_count = 0x07;
constexpr int pi_code = 0x0e;  // loads the interpolator code while training is stopped
constexpr int integral = 0x0f;
constexpr int lock_words = 0x10;  // words from the start to lock
constexpr int word_count = 0x11;  // words from the start
constexpr int fe_split = 0x12;  // fe_trim found on the even data latch in [5:0], the odd in [13:8]
constexpr int lock_nonzero = 0x13;  // last window's nonzero votes in [10:0], its window count in [13:11], starved in bit 14, passed in bit 15
constexpr int dlev_found = 0x18;  // error path's zero found by offset calibration
constexpr int zero_split = 0x19;  // the zero on the even error latch in [5:0], the odd in [13:8]
constexpr int lock_probe = 0x1a;  // ones outside the probe levels in the last lock probe in [8:0], passed in bit 15
constexpr int lock_loss = 0x1b;   // loss of lock since the start in bit 15, starvation in bit 0, clamp in bit 1, re-acquisitions in [11:4]
constexpr uint16_t start = 1u << 0;
constexpr uint16_t prbs31 = 1u << 1;
constexpr uint16_t mission = 1u << 2;
}

// TRAINING STEPS
namespace step {
constexpr int idle = 0, offset_cal = 1, threshold_phase = 2, lock = 3, prbs_check = 4, mission = 5, failed = 7;
}

// DATA PATTERNS
// Driver levels of PRBS31 and PRBS7 (meas::prbs31 and meas::prbs7), a 1 driven high.
std::function<int()> prbs31_levels();
std::function<int()> prbs7_levels();

struct TrainingSettings {
    LaneSettings lane;
    int ctle_code = 0;
    bool prbs31 = true;
    int start_code = -1;         // interpolator code loaded before the start, -1 keeps the reset code
    long start_words = 0;        // idle words between reset and the start write
    long timeout_words = 8000;   // counted from the start; the run stops here when lock never comes
    long check_bits = 0;         // model's own PRBS check after lock, 0 for none
    long settle_words = 64;      // after lock, before the model's checker starts
    long mission_words = 0;      // words run after mission mode is asserted, 0 for no request
    bool check_in_mission = false;  // the model's PRBS check runs in mission mode, after the freeze
    double mission_gain = 1.0;   // front-end gain reached in mission mode, against the trained gain
    long gain_ramp_words = 10000;  // words from the freeze over which the gain ramps, then held
    long outage_from_words = 0;  // words from the freeze to a loss of signal (front-end gain 0)
    long outage_words = 0;       // its length, 0 for none
    bool blind_in_mission = false;  // error decisions held at 0 from the freeze
    bool calibration_only = false;  // stop when offset calibration is over, codes in codes_at_end
};

struct TrainingResult {
    bool locked = false;
    long lock_words = 0;         // word clocks from reset release, the time-out when never locked
    bool cal_fail = false;
    bool train_fail = false;
    bool prbs_ok = false;
    bool mission_mode = false;   // at the end of the run
    bool mission_entered = false;
    int last_step = 0;
    long checked_bits = 0;
    long errors = 0;
    Codes codes_at_lock;
    Codes codes_at_end;
    int cal_dlev = -1;           // dlev while cal was last on, -1 when cal never came on
    int pi_code_at_end = 0;
    int pi_violations = 0;
    int monitor_mismatches = 0;
    int code_wraps_before_lock = 0;
    double mean_phase_ps = 0;    // data latches against the sampled bit's edge, after lock
    long phase_samples = 0;
    std::array<PhaseRecord, 2> phase_records;  // even and odd data latch, same samples as the mean
    bool codes_held = true;      // trims, fe_trim and ctle_code unchanged through mission mode
    int dlev_low = -1, dlev_high = -1;  // dlev range in mission mode
    bool lock_lost = false;      // loss-of-lock flag at the end of the run
    bool locked_at_end = false;
    long words = 0;
};

// Called after every clk_2g cycle.
using Observer = std::function<void(Lane&, const CycleRecord&)>;

// Reset, CTLE code, start, then cycles until lock or the time-out, then the model's PRBS check
// and the mission request as set. With check_in_mission the PRBS check waits for mission mode.
TrainingResult train(const Params& params, Logic& logic, const TrainingSettings& settings,
                     std::function<int()> pattern, const Observer& observer = nullptr);

// WORST OVER RUNS
struct Tally {
    long runs = 0;
    long worst_lock_words = 0;
    long total_errors = 0;
    long shortest_bits = -1;
    long unlocked = 0;
    double phase_sum_ps = 0;
    long phase_samples = 0;

    void add(const TrainingResult& result);
    double mean_phase_ps() const { return phase_samples ? phase_sum_ps / phase_samples : 0.0; }
};

// Gain-drift runs: errors summed, and the fewest bits counted in mission mode. A run that never
// reached mission mode counts no bits.
struct DriftTally {
    long errors = 0;
    long fewest_bits = -1;
    long lock_lost = 0;

    void add(const TrainingResult& result);
};

// VOTE WINDOWS AFTER LOCK
// Nonzero-vote counts of the lock windows that end while lock is reported, read from
// LOCK_NONZERO once a word. A window count that moves by more than one between two reads means
// a window was missed, and that throws.
class VoteWindows {
public:
    void word(Logic& logic, bool locked);
    long windows() const { return (long)counts_.size(); }
    long starved() const { return starved_; }  // windows that counted toward starvation
    int least() const;                         // throws when no window was seen
    int percentile(double percent) const;      // nearest rank, throws when no window was seen
    void merge(const VoteWindows& other);

private:
    std::vector<int> counts_;
    long starved_ = 0;
    int sequence_ = -1;
};

// Front-end gain after mission_cycles clk_2g cycles from the freeze, 0 in an outage.
double ramped_gain(const TrainingSettings& settings, long mission_cycles);

}
