#include <cmath>
#include <cstdlib>
#include <cstdio>
#include <map>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "lane/deck.h"
#include "lane/spice.h"
#include "lane/stimulus.h"
#include "meas/cpu.h"
#include "meas/signal.h"
#include "meas/wave.h"
#include "op/measure.h"
#include "op/netlist.h"
#include "op/roles.h"

namespace {

using lane::bus;
using lane::bus_nets;
using lane::control;
using lane::fmt;

// BENCH SETTINGS
constexpr int hold_bits = 2;            // legs at the common mode for the operating point
constexpr double settle = 0.6e-9;       // clock coupling and bias settle
constexpr double max_step = 4e-12;
constexpr int latch_count = 10;
constexpr double table_agreement = 0.01;  // J_pfT of the summary against its corner table

// Code 7 has the most degeneration, which lets the low-side source of the first CTLE stage
// follow its gate furthest down at the bottom of a run. dlev is at full code for the swing check.
constexpr int ctle_code = 7;
constexpr int fe_trim = 32;
constexpr int latch_trim = 32;
constexpr int dlev = 63;
constexpr int pi_code = 8;  // half the units on each interpolating pair

// A seven-bit run of each sign between alternating bits. After the channel's flat delay of
// about 1.1 ns the run of ones ends at the front end near 1.9 ns, where the step load has the
// die supply at its lowest.
constexpr int lead_bits = 5;
constexpr int run_bits = 7;
constexpr double stop = 2.6e-9;

std::vector<int> pattern() {
    int total = (int)(stop / lane::ui) - hold_bits;
    std::vector<int> bits;
    for (int k = 0; k < lead_bits; ++k) bits.push_back((lead_bits - 1 - k) % 2);
    for (int k = 0; k < run_bits; ++k) bits.push_back(1);
    for (int k = 0; k < run_bits; ++k) bits.push_back(0);
    while ((int)bits.size() < total) bits.push_back(1 - bits.back());
    return bits;
}

// THE LANE WITHOUT ITS CMOS BACK END
// The dividers and deserialisers hold no device of these figures and cost most of the run, so
// the bench drops them and hangs the flip-flop and latch pins that they put on the converter
// outputs in their place (the kit Liberty's pin capacitance at its fast corner, the largest of
// the three).
// At tt the whole lane (on Gear steps, which it needed at these codes) gave the same figures
// within 0.2 mV and 0.001 of J_pfT, for ten times the CPU time.
const char* back_end[] = {"clock_divider", "deserialiser"};
const std::map<std::string, double> kit_pins = {
    {"dffhqnx1_asap7_75t_l:clk", 0.54e-15},
    {"dffhqnx1_asap7_75t_l:d", 0.66e-15},
    {"dfflqnx1_asap7_75t_l:clk", 0.54e-15},
    {"dfflqnx1_asap7_75t_l:d", 0.66e-15},
    {"dhlx1_asap7_75t_l:clk", 0.54e-15},
    {"dhlx1_asap7_75t_l:d", 0.65e-15},
    {"dllx1_asap7_75t_l:clk", 0.54e-15},
    {"dllx1_asap7_75t_l:d", 0.66e-15},
};

// The error demultiplexer's even (L3) and odd (L1) samplers.
const char* error_samplers[] = {"xlane.xdemux_error.xl1", "xlane.xdemux_error.xl3"};

const char* parents[] = {"ctle", "demux", "frontend", "clock_path", "lane"};

std::string lane_line() {
    return "Xlane rxp rxn vdd_die 0 cki_p cki_n ckq_p ckq_n ibias" + bus_nets("c", 3) + bus_nets("fe", 6) +
           bus_nets("tde", 6) + bus_nets("tdo", 6) + bus_nets("tee", 6) + bus_nets("teo", 6) + bus_nets("dl", 6) +
           bus_nets("u", 16) + " si sq cal" + bus_nets("d", 8) + bus_nets("e", 8) + " clk_2g lane_analog";
}

// PROBES
// Every saved quantity gets a short alias, so the wrdata columns have known names.
struct Probes {
    std::map<std::string, std::string> aliases;
    std::vector<std::pair<std::string, std::string>> order;  // alias, ngspice expression

    std::string add(const std::string& key, const std::string& expression, char kind) {
        auto found = aliases.find(key);
        if (found != aliases.end()) return found->second;
        std::string alias = std::string(1, kind) + std::to_string(order.size());
        aliases[key] = alias;
        order.push_back({alias, expression});
        return alias;
    }

    void net(const std::string& node) {
        if (node != "0") add("v:" + node, node, 'v');
    }
    void opvar(const std::string& device, const std::string& name) {
        add(name + ":" + device, "@" + device + "[" + name + "]", name == "ids" ? 'i' : 's');
    }
};

std::string circuit(const lane::Corner& corner, const std::string& analog_lane) {
    double start = hold_bits * lane::ui;
    std::vector<int> bits = pattern();
    std::ostringstream deck;
    // Solver settings for the operating point, as for the .op run below.
    deck << lane::deck_head(corner, "lane operating point, headroom and latch density", false, true)
         << ".option itl1=500 gminsteps=50\n"
         << lane::supply(true) << lane::clocks()
         << "* DRIVER\n"
         << "Vdp dp_s 0 "
         << lane::pwl_text(lane::nrz_leg(bits, start, lane::ui, lane::edge, lane::driver_common, lane::driver_swing, 1))
         << "\n"
         << "Vdn dn_s 0 "
         << lane::pwl_text(lane::nrz_leg(bits, start, lane::ui, lane::edge, lane::driver_common, lane::driver_swing, -1))
         << "\n"
         << "Rdp dp_s drv_p 50\nRdn dn_s drv_n 50\n"
         << "Xchannel drv_p drv_n rxp rxn channel\n"
         << "* LANE\n"
         << analog_lane << lane_line() << "\n"
         << control("cal", 0) << bus("c", ctle_code, 3) << bus("fe", fe_trim, 6) << bus("tde", latch_trim, 6)
         << bus("tdo", latch_trim, 6) << bus("tee", latch_trim, 6) << bus("teo", latch_trim, 6) << bus("dl", dlev, 6)
         << lane::pi_controls(pi_code);
    return deck.str();
}

// OPERATING POINT FIRST
// Without the flip-flops the operating point at ff_cold failed in gmin stepping inside the
// transient, while a plain .op of the same circuit, given more DC iterations and finer gmin
// steps, reached it by source stepping. The .op therefore runs alone first, and its node
// voltages seed the transient's own operating point as nodesets.
std::string op_deck(const std::string& body) {
    return body + ".control\nop\nprint all > op_point.txt\necho ANALYSIS DONE\n.endc\n.end\n";
}

std::string tran_deck(const std::string& body, const std::map<std::string, double>& nodes, const Probes& probes) {
    std::ostringstream deck;
    deck << body;
    for (const auto& node : nodes) deck << ".nodeset v(" << node.first << ")=" << fmt("%.9e", node.second) << "\n";
    deck << ".control\n";
    for (const auto& probe : probes.order) deck << "save " << probe.second << "\n";
    deck << "tran 1p " << fmt("%.4e", stop) << " 0 " << fmt("%.1e", max_step) << "\n";
    std::string columns;
    for (const auto& probe : probes.order) {
        bool node = probe.first[0] == 'v';
        deck << "let " << probe.first << " = " << (node ? "v(" + probe.second + ")" : probe.second) << "\n";
        columns += " " + probe.first;
    }
    deck << "set wr_singlescale\nset wr_vecnames\noption numdgt=8\n"
         << "wrdata op.txt" << columns << "\n"
         << "echo ANALYSIS DONE\n"
         << ".endc\n.end\n";
    return deck.str();
}

// WAVE ACCESS
struct Reader {
    const meas::Wave& wave;
    const Probes& probes;

    const std::vector<double>& column(const std::string& key) const {
        auto found = probes.aliases.find(key);
        if (found == probes.aliases.end()) throw std::runtime_error("no probe for " + key);
        return wave.col(found->second);
    }
    std::vector<double> volts(const std::string& node) const {
        if (node == "0") return std::vector<double>(wave.scale.size(), 0.0);
        return column("v:" + node);
    }
    const std::vector<double>& opvar(const std::string& device, const std::string& name) const {
        return column(name + ":" + device);
    }
};

bool is_pmos(const op::Device& device) { return device.model.find("pmos") != std::string::npos; }

}  // namespace

int main() {
    try {
        lane::Corner corner = lane::corner_from_env();

        // PEAK-FT DENSITY OF THE CORNER
        // A corner outside the tables (a crossed-corner study) names its nearest table corner.
        std::string table_corner = corner.name;
        if (const char* nearest = std::getenv("OP_TABLE_CORNER")) table_corner = nearest;
        double j_pft = op::summary_j_pft(corner.root + "/tables/summary.csv", table_corner, "nmos_lvt");
        // The corner table is swept at its own vdd/2, so it is checked only at its own corner.
        double j_table = table_corner == corner.name
                             ? op::table_j_pft(corner.root + "/tables/" + table_corner + "_nmos_lvt.csv", corner.vdd / 2)
                             : j_pft;
        if (std::fabs(j_table / j_pft - 1) > table_agreement)
            throw std::runtime_error("tables disagree on J_pfT: summary " + fmt("%.3f", j_pft * 1e6) +
                                     " uA/fin, corner table " + fmt("%.3f", j_table * 1e6) + " uA/fin");
        std::printf("op: J_pfT of nmos_lvt at %s is %.3f uA/fin (tables/summary.csv)\n", table_corner.c_str(), j_pft * 1e6);

        // DEVICES OF THE LANE
        op::Library library;
        op::read_subckt_file(corner.netlist, library);
        for (const char* parent : parents) op::read_subckt_file(corner.root + "/circuits/" + parent + ".sp", library);
        std::string analog_lane = op::without_cells(library, "lane", "lane_analog",
                                                    {std::begin(back_end), std::end(back_end)}, kit_pins);
        op::read_subckts(analog_lane, library);
        std::vector<op::Device> devices = op::flatten(library, {lane_line()});
        std::vector<op::Member> members = op::select(devices, op::lane_rules());
        std::vector<op::Latch> latch_list = op::latches(members);
        if ((int)latch_list.size() != latch_count)
            throw std::runtime_error("found " + std::to_string(latch_list.size()) + " latches, not " +
                                     std::to_string(latch_count));

        // PROBES
        Probes probes;
        for (const auto& member : members) {
            const op::Device& device = member.device;
            if (member.role == op::Role::reading || member.role == op::Role::holding) {
                probes.opvar(device.name, "ids");
                continue;
            }
            probes.opvar(device.name, "vdssat");
            probes.net(device.drain);
            probes.net(device.source);
            probes.net(device.gate);
        }
        probes.net("vdd_die");
        for (const auto& latch : latch_list) {
            probes.net(latch.reading[0].gate);
            probes.net(latch.reading[1].gate);
            probes.net(latch.track.gate);
            probes.net(latch.hold.gate);
            probes.net(latch.qp);
            probes.net(latch.qn);
        }

        // TRANSIENT
        std::string body = circuit(corner, analog_lane);
        lane::run_ngspice(corner.dir, "op_point", op_deck(body));
        auto nodes = op::read_operating_point(corner.dir + "/op_point.txt");

        // BIAS AT THE OPERATING POINT
        for (const char* bias : {"vbn_cs", "vbn_dac", "vck_cm", "vcm_rx"}) {
            auto found = nodes.find(std::string("xlane.") + bias);
            if (found == nodes.end()) throw std::runtime_error(std::string("no bias node ") + bias + " in the operating point");
            std::printf("bias_%s_v = %.4f\n", bias, found->second);
        }
        lane::run_ngspice(corner.dir, "op", tran_deck(body, nodes, probes));
        meas::Wave wave = meas::read_wrdata(corner.dir + "/op.txt");
        Reader reader{wave, probes};
        const auto& time = wave.scale;
        double end = time.back();
        if (end < stop * 0.999) throw std::runtime_error("transient ended early at " + fmt("%.4e", end));
        op::Least supply = op::least_in_window(time, reader.volts("vdd_die"), settle, end);
        std::printf("op: ctle_code %d, fe_trim %d, latch trims %d, dlev %d, pi_code %d, step load on\n", ctle_code,
                    fe_trim, latch_trim, dlev, pi_code);
        std::printf("op: die supply lowest %.1f mV at %.1f ps, window %.1f to %.1f ps\n", supply.value * 1e3,
                    supply.time * 1e12, settle * 1e12, end * 1e12);

        // PAIR DENSITY
        std::vector<op::Named> least_density, greatest_density;
        for (const auto& latch : latch_list) {
            auto track = reader.volts(latch.track.gate), hold = reader.volts(latch.hold.gate);
            struct PairSide {
                const char* label;
                const op::Device* devices;
                std::vector<double> drive;
            };
            PairSide sides[2] = {{"reading", latch.reading, meas::difference(track, hold)},
                                 {"holding", latch.holding, meas::difference(hold, track)}};
            for (const auto& side : sides) {
                if (side.devices[0].nfin != side.devices[1].nfin)
                    throw std::runtime_error(latch.instance + " " + side.label + " pair devices differ in fins");
                std::vector<double> current = reader.opvar(side.devices[0].name, "ids");
                const auto& other = reader.opvar(side.devices[1].name, "ids");
                for (size_t i = 0; i < current.size(); ++i) current[i] += other[i];
                op::Density density = op::pair_density(time, current, side.drive, side.devices[0].nfin, settle, end);
                std::string name = latch.instance + " " + side.label;
                std::printf("density: %-30s %.3f to %.3f J_pfT over %ld phases (%.2f to %.2f uA/fin), peak %.3f J_pfT\n",
                            name.c_str(), density.least / j_pft, density.greatest / j_pft, density.phases,
                            density.least * 1e6, density.greatest * 1e6, density.peak / j_pft);
                least_density.push_back({name, density.least / j_pft});
                greatest_density.push_back({name, density.greatest / j_pft});
            }
        }
        op::Named density_min = op::least_of(least_density), density_max = op::greatest_of(greatest_density);

        // HEADROOM
        std::map<std::string, const op::Latch*> latch_of;
        for (const auto& latch : latch_list) latch_of[latch.instance] = &latch;
        struct Group {
            op::Named least{"", INFINITY};
            double time = 0;
            int counted = 0;
            int open = 0;
            int below = 0;
            bool in_headroom = true;
        };
        std::map<std::string, Group> groups;
        std::vector<op::Named> headroom, sources;
        for (const auto& member : members) {
            const op::Device& device = member.device;
            if (member.role == op::Role::reading || member.role == op::Role::holding) continue;
            Group& group = groups[member.group];
            group.in_headroom = member.in_headroom;

            // An open switch carries no current, so only closed ones count.
            if (member.role == op::Role::dac_switch || member.role == op::Role::pi_switch) {
                double gate = meas::window_mean(time, reader.volts(device.gate), settle, end);
                if (gate < corner.vdd / 2) {
                    ++group.open;
                    continue;
                }
            }

            // A clock device sets the latch current only near the crossing, and is a closed
            // switch at the clock peak, so it is judged at the crossings.
            auto margin = op::saturation_margin(reader.volts(device.drain), reader.volts(device.source),
                                                reader.opvar(device.name, "vdssat"), is_pmos(device));
            op::Least least;
            if (member.role == op::Role::clock) {
                const op::Latch& latch = *latch_of.at(device.instance);
                auto clock = meas::difference(reader.volts(latch.track.gate), reader.volts(latch.hold.gate));
                least = op::least_at(time, margin, op::clock_crossings(time, clock, settle, end));
            } else {
                least = op::least_in_window(time, margin, settle, end);
            }

            ++group.counted;
            if (least.value < 0) {
                ++group.below;
                if (member.in_headroom)
                    std::printf("headroom: %s (%s) %.1f mV below saturation at %.1f ps\n", device.name.c_str(),
                                member.group.c_str(), -least.value * 1e3, least.time * 1e12);
            }
            if (least.value < group.least.value) {
                group.least = {device.name, least.value};
                group.time = least.time;
            }
            if (member.in_headroom) headroom.push_back({device.name, least.value});
            if (member.in_headroom && member.role != op::Role::dac_switch) sources.push_back({device.name, least.value});
        }
        for (const auto& entry : groups) {
            const Group& group = entry.second;
            std::printf("headroom: %-20s least %6.1f mV on %s at %.1f ps, %d devices, %d below saturation", entry.first.c_str(),
                        group.least.value * 1e3, group.least.name.c_str(), group.time * 1e12, group.counted, group.below);
            if (group.open) std::printf(", %d open switches left out", group.open);
            std::printf("%s\n", group.in_headroom ? "" : " (logged only)");
        }
        op::Named switches_min = op::least_of(headroom);

        // A closed DAC switch has its gate at vdd and sits in triode whenever its drain is low,
        // while the unit under it still sets the current. The headroom figure is therefore
        // judged on the tails, clock devices and DAC units, and the switches are printed apart.
        op::Named headroom_min = op::least_of(sources);

        // ERROR-LATCH SWING AT FULL DLEV
        // At full dlev the threshold lies beyond the error buffer's output range, so every
        // decision is 0 and the swing is judged on those decisions alone. The log gives the
        // input range that shows it.
        std::vector<op::Named> swings;
        for (const char* sampler : error_samplers) {
            auto found = latch_of.find(sampler);
            if (found == latch_of.end()) throw std::runtime_error(std::string("no error sampler ") + sampler);
            const op::Latch& latch = *found->second;
            auto input = meas::difference(reader.volts(latch.reading[0].gate), reader.volts(latch.reading[1].gate));
            op::Least lowest = op::least_in_window(time, input, settle, end);
            for (double& value : input) value = -value;
            op::Least highest = op::least_in_window(time, input, settle, end);
            std::printf("swing: %s input %.1f to %.1f mV", sampler, lowest.value * 1e3, -highest.value * 1e3);

            auto output = meas::difference(reader.volts(latch.qp), reader.volts(latch.qn));
            auto hold_drive = meas::difference(reader.volts(latch.hold.gate), reader.volts(latch.track.gate));
            op::Swing swing = op::held_swing(time, output, hold_drive, settle, end);
            if (swing.high_count) {
                std::printf(", %ld decisions of 1 held at least %.1f mV", swing.high_count, swing.least_high * 1e3);
                swings.push_back({std::string(sampler) + " e=1", swing.least_high});
            }
            if (swing.low_count) {
                std::printf(", %ld decisions of 0 held at least %.1f mV", swing.low_count, swing.least_low * 1e3);
                swings.push_back({std::string(sampler) + " e=0", swing.least_low});
            }
            std::printf("\n");
        }
        op::Named swing_min = op::least_of(swings);

        // FIGURES
        std::printf("op: least density on %s, greatest on %s\n", density_min.name.c_str(), density_max.name.c_str());
        std::printf("op: least headroom on %s, least with the DAC switches on %s\n", headroom_min.name.c_str(),
                    switches_min.name.c_str());
        std::printf("op: least error-latch swing on %s\n", swing_min.name.c_str());
        std::printf("density_ratio_min = %.4f\n", density_min.value);
        std::printf("density_ratio_max = %.4f\n", density_max.value);
        std::printf("headroom_min_mv = %.2f\n", headroom_min.value * 1e3);
        std::printf("headroom_with_switches_min_mv = %.2f\n", switches_min.value * 1e3);
        std::printf("error_swing_full_dlev_mv = %.1f\n", swing_min.value * 1e3);
        std::printf("bench_cpu_s = %.1f\n", meas::cpu_seconds());
        return 0;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "op: %s\n", error.what());
        return 1;
    }
}
