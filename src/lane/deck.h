#pragma once
#include <string>

#include "lane/spice.h"

namespace lane {

// BENCH SETTINGS
constexpr double ui = 62.5e-12;
constexpr double edge = 15e-12;
constexpr double driver_swing = 0.15;    // a leg, 600 mVppd open circuit
constexpr double driver_common = 0.35;
constexpr double clock_amplitude = 0.1;  // a leg, 400 mVppd open circuit

// Largest time step of a whole-lane transient. A data converter drives one kit cell pin,
// and at ff_cold its output edge takes about 4 ps, which a 4 ps step jumped across until
// the time step collapsed. 3 ps passes it, and gave the same words as 2 ps with the
// flip-flop shift register.
constexpr double lane_max_step_fast = 3e-12;
constexpr double lane_max_step = 4e-12;

std::string fmt(const char* format, double value);

// DECK PIECES
// Title, corner header and cells, the parents, the channel and the solver options. The cells
// are the merged ones unless served is set, which a deck that alters draws or probes single
// unit devices needs.
std::string deck_head(const Corner& corner, const std::string& title, bool flip_flops = false, bool served = false);

// The whole lane's operating point solved with every demux latch holding a zero, for the
// lane instance named (e.g. "Xlane").
std::string reset_state(const std::string& lane, double vdd);

// ck8 low and the clock divider instance named (e.g. "Xdivider"), with ck4 and clk_2g, held in
// one state of its cycle while the operating point is solved: ck4 high, clk_2g low and clk_2g
// rising on the second ck8 rise, as the locked corners solve it unheld. ngspice releases the
// holds at the first time step. A blank name or a supply that is not positive throws.
std::string divider_reset_state(const std::string& divider, double vdd);

// Corner supply through the package, the bench step load and the bias reference.
std::string supply(bool step_load);

// Quadrature 8 GHz bench clocks behind 50 ohm, Q delayed by a quarter period.
std::string clocks();

// A CMOS control line at vdd or 0 behind 1 kohm, and a bus of them.
std::string control(const std::string& net, int level);
std::string bus(const std::string& prefix, int value, int width);
std::string bus_nets(const std::string& prefix, int width);

// One flip-flop input of the logic and a net of wire on every data and err output. The D pin
// of DFFHQNx1 is 0.52 to 0.69 fF over the kit's libraries, and 0.6 fF stands for it.
std::string logic_load();

// Unit and polarity lines of an interpolator code.
std::string pi_controls(int code);

}
