#pragma once
#include <map>
#include <string>
#include <vector>

namespace lane {

struct Corner {
    std::string name;
    std::string header;   // models, temperature and .params of the corner
    std::string netlist;  // the leaf cells
    std::string dir;      // run folder
    std::string root;     // project root
    double vdd;
    std::string merged;   // the cells with identical parallel devices merged, written by corner_from_env
};

// From the SIGNOFF_* variables that the sign-off tool sets; throws when one is missing. It
// writes the merged cells into the run folder.
Corner corner_from_env();

// The netlist with every group of identical devices in parallel inside a subcircuit written as
// its first device with the group's count as multiplier, in the first device's place. Only N
// devices on one line and without a multiplier of their own are merged, and only when their
// nodes, model and parameters are all equal. The result is exact only where every draw is zero,
// so a deck that draws or alters mismatch takes the cells as served. Throws on an .ends outside a
// subcircuit, a nested subcircuit or a subcircuit left open.
std::string merge_parallel_devices(const std::string& netlist);

// Runs ngspice in batch on dir/name.sp, writing dir/name.log. The deck must echo
// "ANALYSIS DONE" after its last analysis; a run without it, with an error line, or with a
// non-zero exit throws, because an aborted ASAP7 run can exit 0.
void run_ngspice(const std::string& dir, const std::string& name, const std::string& deck);

// A log line that fails a run: an error, an abort, a collapsed time step, an ignored netlist
// line, a missing definition, or a hold (.ic) on a node the circuit lacks.
bool log_line_fails(const std::string& line);

// A deck whose operating point fails, and which sets no nodesets of its own, runs once more
// from the last point of a DC temperature walk (below) as nodesets. Both runners do this.

// Several decks at once, at most jobs ngspice processes together, each checked as above.
void run_ngspice_batch(const std::string& dir, const std::vector<std::string>& names,
                       const std::vector<std::string>& decks, int jobs);

// TEMPERATURE WALK
// Temperature of a deck, from a .temp line of its own or of a file it includes.
double deck_temperature(const std::string& deck);

// The deck's circuit with a DC sweep of temperature from start to the given one in steps of
// at most 5 C, its node voltages at every step written to out by "wrdata ... all".
std::string temperature_walk(const std::string& deck, double start, double temperature, const std::string& out);

// Node voltages of such a walk at the given temperature, its last row there if several.
// Branch currents, device-internal nodes and the repeated sweep columns are left out.
std::map<std::string, double> walk_end(const std::string& path, double temperature);

// The deck with every .option rshunt set to ohms; a deck without one throws.
std::string with_shunts(const std::string& deck, double ohms);

// The deck with a .nodeset for each node, placed ahead of its control block.
std::string with_nodesets(const std::string& deck, const std::map<std::string, double>& nodes);

// The deck with ngspice's transient operating point switched off at the head of its control
// block. Throws when the deck has no control block.
std::string without_transient_op(const std::string& deck);

// Parallel ngspice runs for the searches: LANE_JOBS if set, else 4, never above the cores.
int search_jobs();

}
