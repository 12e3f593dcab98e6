#pragma once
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
};

// From the SIGNOFF_* variables that the sign-off tool sets; throws when one is missing.
Corner corner_from_env();

// Runs ngspice in batch on dir/name.sp, writing dir/name.log. The deck must echo
// "ANALYSIS DONE" after its last analysis; a run without it, with an error line, or with a
// non-zero exit throws, because an aborted ASAP7 run can exit 0.
void run_ngspice(const std::string& dir, const std::string& name, const std::string& deck);

// Several decks at once, at most jobs ngspice processes together, each checked as above.
void run_ngspice_batch(const std::string& dir, const std::vector<std::string>& names,
                       const std::vector<std::string>& decks, int jobs);

// Parallel ngspice runs for the searches: LANE_JOBS if set, else 4, never above the cores.
int search_jobs();

}
