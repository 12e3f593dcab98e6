#pragma once
#include <string>
#include <vector>

#include "lane/spice.h"

namespace lane {

constexpr int pi_code_count = 64;
constexpr double clock_period = 125e-12;

// CONTROL LINES
// Lines are bench PWL sources behind 1 kohm with control_edge edges. A step moves every line
// that differs between the two codes, the unit lines unit_skew and the polarity lines
// polarity_skew after its time.
constexpr double control_edge = 10e-12;

struct CodeStep {
    double time;
    int code;
    double unit_skew;
    double polarity_skew;
};

std::string pi_walk_controls(int first_code, const std::vector<CodeStep>& steps, double vdd);

// Bias, decap, clock path, both demultiplexers and the clock converter with the lane's wire
// loads. data_inputs names the data demultiplexer's input nets. The data converters are left
// out because they load no clock, and with them a walk costs about a third more. ck8 carries
// the clock pins of the divider and deserialisers as capacitance. With the bare net, or
// without the decap, the time step collapsed at ff_cold.
constexpr double pin_capacitance = 0.49e-15;  // kit cell clock pin, 20 ps rising edge at tt
constexpr int ck8_pins = 38;                  // six divider latches, eight latches a deserialiser
std::string clock_path_loads(const std::string& data_inputs);

// CODE WALK
// Every code is held for walk_hold from walk_start + code * walk_hold, and code 0 comes back
// once more at the end to show that the walk closed on itself. Crossings are taken from
// settle_time after a step to 10 ps before the next one, which holds two of each direction.
constexpr double walk_start = 1.0e-9;
constexpr double walk_hold = 3 * clock_period;
constexpr double settle_time = 100e-12;
constexpr double settle_tolerance = 0.2e-12;   // between the last two periods of a hold
constexpr double closure_tolerance = 0.5e-12;
// A 6 ps step moved no sampling instant by more than 0.19 ps against 4 ps at tt and costs about
// a quarter less. At ff_cold with the wire load doubled it collapsed 0.27 ns in, so the fast
// corners keep 4 ps.
constexpr double walk_max_step_fast = 4e-12;
constexpr double walk_max_step = 6e-12;

// The data demultiplexer samples a 16 Gb/s 1010 pattern through the data buffer during the
// walk. Its zero crossings stay on whole UIs while the clock moves 1.95 ps a code, so the
// 64 codes sweep the data edge twice over a data latch, once in each direction. After the
// channel that pattern is close to an 8 GHz sine, and a sine source adds no breakpoints.
constexpr double data_swing = 0.04;       // a leg, 93 mV and 5 mV/ps at the latch input at tt, near the lane's eye
constexpr double data_common_drop = 0.11; // CTLE output common mode below vdd
constexpr double data_source = 110;       // CTLE load resistor

std::string walk_deck(const Corner& corner);

// Latch clock crossings a code, seconds in [0, clock_period) from t=0 of the bench clocks.
struct ClockWalk {
    std::vector<double> data_rise;   // ckdp - ckdn rising, the even data latch holds
    std::vector<double> data_fall;   // the odd data latch holds
    std::vector<double> error_rise;
    std::vector<double> error_fall;
    double worst_settle = 0;         // largest change between the last two periods of a hold
    double closure = 0;              // code 0 at the end less code 0 at the start
};

// The last crossing in the direction asked for in every hold. Throws on a missing crossing,
// a code that has not settled or a walk that does not close.
std::vector<double> walk_crossings(const std::vector<double>& time, const std::vector<double>& clock,
                                   bool rising, double& worst_settle, double& closure);

// DECISION LEAD
// One trial: the data at the latch input crossed zero lead seconds before the clock crossing
// that starts the hold, and the latch held the new bit or the old one.
struct LeadTrial {
    double lead;
    bool new_bit;
};

// Midpoint between the greatest lead that kept the old bit and the least that took the new
// one. Throws when either kind is missing or they overlap by more than overlap_tolerance.
constexpr double overlap_tolerance = 0.5e-12;
double decision_lead(const std::vector<LeadTrial>& trials);

// Trials of one latch, split by the direction of the data edge. A trial pairs each clock
// crossing used by walk_crossings with the last data edge up to lead_late after it, which
// must lie within lead_window, and reads the latch output decision_delay after the crossing.
// The window is a little over 1 UI because kickback moves the data crossings by about 1 ps.
constexpr double lead_late = 20e-12;
constexpr double lead_window = 70e-12;
constexpr double decision_delay = 45e-12;

struct LeadTrials {
    std::vector<LeadTrial> rising, falling;
};

LeadTrials walk_lead_trials(const std::vector<double>& time, const std::vector<double>& latch_in,
                            const std::vector<double>& clock, const std::vector<double>& latch_out,
                            bool even);

// Each latch's lead is the mean of its rising and falling boundaries, which takes its
// threshold offset out, and the lead used is the mean of the two latches.
struct LatchLead {
    double even_rising, even_falling;  // L3, held from the rising clock crossing
    double odd_rising, odd_falling;    // L1, held from the falling one
    double even, odd;
    double used;
};

LatchLead latch_lead(const LeadTrials& even, const LeadTrials& odd);

// SAMPLING INSTANTS
struct Instants {
    std::vector<double> data_even, data_odd, error_even, error_odd;  // ps in [0, 125)
    double lead_ps;
    LatchLead lead;
    ClockWalk walk;
};

// Clock crossing less the lead, wrapped into one clock period, in ps.
std::vector<double> instants_ps(const std::vector<double>& crossings, double lead);

// One ngspice run at the corner, written as walk.sp, walk.log and walk.txt in its folder.
Instants sampling_instants(const Corner& corner);

// The same from a walk already run in the folder.
Instants measure_instants(const std::string& dir);

}
