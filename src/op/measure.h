#pragma once
#include <map>
#include <string>
#include <vector>

namespace op {

// PEAK-FT DENSITY
// J_pfT in A per fin for a corner and device from the summary table.
double summary_j_pft(const std::string& summary_path, const std::string& corner, const std::string& device);

// J_pfT in A per fin found again from a per-corner device table at the given |Vds|.
double table_j_pft(const std::string& table_path, double vds);

// OPERATING POINT
// Node voltages from ngspice's "print all" after an .op, as name to volts. Branch currents,
// device quantities and device-internal nodes are left out. A line that does not read as
// "name = number" throws.
std::map<std::string, double> read_operating_point(const std::string& path);

// PHASES
// Intervals in which drive > 0, whole ones only, inside [start, stop].
struct Phase {
    double begin;
    double end;
};

std::vector<Phase> active_phases(const std::vector<double>& time, const std::vector<double>& drive, double start,
                                 double stop);

// PAIR DENSITY
// The pair's current is the sum of its two drain currents. Its density is the mean of that
// current over one phase in which its own clock device is the one driven high, divided by
// the fins of one device of the pair.
struct Density {
    double least;     // A per fin, over the phases
    double greatest;
    double peak;      // highest instantaneous current over one device's fins
    long phases;
};

Density pair_density(const std::vector<double>& time, const std::vector<double>& current,
                     const std::vector<double>& clock_drive, double fins, double start, double stop);

// HEADROOM
// Vds - Vdsat with both taken as magnitudes, so that a PMOS device reads as an NMOS one.
std::vector<double> saturation_margin(const std::vector<double>& drain, const std::vector<double>& source,
                                      const std::vector<double>& vdsat, bool pmos);

struct Least {
    double value;
    double time;
};

Least least_in_window(const std::vector<double>& time, const std::vector<double>& values, double start,
                      double stop);
Least least_at(const std::vector<double>& time, const std::vector<double>& values,
               const std::vector<double>& instants);

// Zero crossings of a differential clock in either direction.
std::vector<double> clock_crossings(const std::vector<double>& time, const std::vector<double>& clock, double start,
                                    double stop);

// LATCH OUTPUT SWING
// |qp - qn| in the middle of each hold phase, least for each decision.
struct Swing {
    double least_high;  // qp above qn
    double least_low;   // qn above qp
    long high_count;
    long low_count;
};

Swing held_swing(const std::vector<double>& time, const std::vector<double>& output, const std::vector<double>& hold_drive,
                 double start, double stop);

// WORST OF A SET
struct Named {
    std::string name;
    double value;
};

Named least_of(const std::vector<Named>& items);
Named greatest_of(const std::vector<Named>& items);

}
