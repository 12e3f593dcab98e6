#include "lane/deck.h"

#include <cctype>
#include <cstdio>
#include <sstream>
#include <stdexcept>

#include "lane/stimulus.h"

namespace lane {

std::string fmt(const char* format, double value) {
    char text[64];
    std::snprintf(text, sizeof text, format, value);
    return text;
}

std::string deck_head(const Corner& corner, const std::string& title, bool flip_flops, bool served) {
    if (!served && corner.merged.empty()) throw std::runtime_error("deck head: no merged cells");
    std::ostringstream deck;
    deck << "* " << title << "\n"
         << ".include " << corner.header << "\n"
         << ".include " << (served ? corner.netlist : corner.merged) << "\n"
         << ".include " << corner.root << "/circuits/ctle.sp\n"
         << ".include " << corner.root << "/circuits/demux.sp\n"
         << ".include " << corner.root << "/circuits/frontend.sp\n"
         << ".include " << corner.root << "/circuits/clock_path.sp\n"
         << ".include " << corner.root << "/circuits/lane.sp\n"
         << ".include " << corner.root << "/benches/channel.inc\n"
         << ".param mmsig=0\n"
         << "* KLU cuts the operating point of the whole lane from minutes to seconds, and the\n"
         << "* node shunts carry the solver past the kit flip-flops' floating internal nodes.\n"
         << ".option klu rshunt=" << (flip_flops ? "1e10" : "1e12") << " itl4=100\n";
    // Some internal nodes of the kit flip-flops carry no capacitance, and on some of their
    // edges Newton's method chattered until the time step collapsed. 0.01 fF on every node
    // removes that. The searches have no flip-flops and run without it, because with it one
    // CTLE code's pulse run stalled for over ten minutes.
    // At -5 C the node between two off PMOS devices in the flip-flops' clocked inverters
    // leaks far less than 1 pA, so with 1 pS shunts the operating point never settled there.
    // 100 pS on every node draws about 1 uA over the whole lane.
    if (flip_flops) deck << ".option cshunt=1e-17\n";
    return deck.str();
}

std::string reset_state(const std::string& lane, double vdd) {
    std::string prefix;
    for (char letter : lane) prefix += (char)std::tolower((unsigned char)letter);
    prefix += ".";
    std::ostringstream deck;
    std::string high = fmt("%.4f", vdd), low = fmt("%.4f", vdd - 0.3);
    auto hold = [&](const std::string& node, const std::string& level) {
        deck << ".ic v(" << prefix << node << ")=" << level << "\n";
    };

    // With both clock legs at vck_cm every latch is bistable, and the converters and
    // flip-flops behind the retiming latches make Newton's method wander between states.
    // Holding each latch output at a zero gives the solve one state. The holds are released
    // at the first time step.
    deck << "* RESET STATE\n";
    const char* demuxes[][2] = {{"xdemux_data", "d"}, {"xdemux_error", "e"}};
    for (const auto& demux : demuxes) {
        for (const char* latch : {"o1", "e1", "e2"}) {
            hold(std::string(demux[0]) + "." + latch + "p", low);
            hold(std::string(demux[0]) + "." + latch + "n", high);
        }
        for (const char* output : {"ev", "od"}) {
            hold(std::string(demux[1]) + output + "p", low);
            hold(std::string(demux[1]) + output + "n", high);
        }
    }

    // Converter outputs, ck8 low as its converter's offset leaves it
    for (const char* converter : {"de", "do", "ee", "eo", "ck8"}) hold(converter, "0");
    return deck.str();
}

std::string divider_reset_state(const std::string& divider, double vdd) {
    if (divider.empty() || divider.find_first_of(" \t\n().=") != std::string::npos)
        throw std::runtime_error("divider reset state: bad instance name '" + divider + "'");
    if (!(vdd > 0)) throw std::runtime_error("divider reset state: supply not positive");
    std::string prefix;
    for (char letter : divider) prefix += (char)std::tolower((unsigned char)letter);
    prefix += ".";
    std::string high = fmt("%.4f", vdd);
    std::ostringstream deck;
    auto hold = [&](const std::string& node, const std::string& level) {
        deck << ".ic v(" << node << ")=" << level << "\n";
    };

    // With ck8 low the masters pass their inputs and the slaves hold, so ck4 and the ring's two
    // slaves (r2, r4) set every other node.
    deck << "* RESET STATE\n";
    hold("ck8", "0");
    hold("ck4", high);
    hold(prefix + "t4b", "0");
    hold(prefix + "t4a", "0");
    hold(prefix + "r1", "0");
    hold(prefix + "r2", high);
    hold(prefix + "r3", high);
    hold(prefix + "r4", high);
    hold(prefix + "r4b", "0");
    hold(prefix + "ck2b", "0");
    hold("clk_2g", "0");
    return deck.str();
}

std::string supply(bool step_load) {
    std::ostringstream deck;
    deck << "* SUPPLY\n"
         << "Vsup vsup 0 {vdd}\n"
         << "Rpkg vsup vpkg1 50m\n"
         << "Lpkg vpkg1 vpkg 0.25n\n"
         << "Rpkg_damp vpkg1 vpkg 10\n"
         << "Vmeas vpkg vdd_die 0\n";
    if (step_load)
        deck << "Iload vpkg 0 PULSE(0 20m 0.2n 20p 20p 230p 500p)\n";
    deck << "Iib vsup ibias 50u\n"
         << "Rib vsup ibias 1Meg\n";
    return deck.str();
}

std::string clocks() {
    std::ostringstream deck;
    std::string amplitude = fmt("%.4f", clock_amplitude);
    deck << "* CLOCKS\n"
         << "Vcip cip_s 0 SIN({vdd-0.15} " << amplitude << " 8G 0 0 0)\n"
         << "Vcin cin_s 0 SIN({vdd-0.15} -" << amplitude << " 8G 0 0 0)\n"
         << "Vcqp cqp_s 0 SIN({vdd-0.15} " << amplitude << " 8G 31.25p 0 0)\n"
         << "Vcqn cqn_s 0 SIN({vdd-0.15} -" << amplitude << " 8G 31.25p 0 0)\n"
         << "Rcip cip_s cki_p 50\nRcin cin_s cki_n 50\nRcqp cqp_s ckq_p 50\nRcqn cqn_s ckq_n 50\n";
    return deck.str();
}

std::string control(const std::string& net, int level) {
    return "Vc_" + net + " " + net + "_s 0 " + (level ? "{vdd}" : "0") + "\nRc_" + net + " " + net +
           "_s " + net + " 1k\n";
}

std::string bus(const std::string& prefix, int value, int width) {
    std::string text;
    for (int bit = 0; bit < width; ++bit) text += control(prefix + std::to_string(bit), (value >> bit) & 1);
    return text;
}

std::string bus_nets(const std::string& prefix, int width) {
    std::string text;
    for (int bit = 0; bit < width; ++bit) text += " " + prefix + std::to_string(bit);
    return text;
}

std::string logic_load() {
    std::string text;
    for (const char* bus : {"d", "e"})
        for (int bit = 0; bit < 8; ++bit) {
            std::string net = bus + std::to_string(bit);
            text += "Cl_" + net + " " + net + " 0 0.6f\nCw_" + net + " " + net + " 0 {cwire}\n";
        }
    return text + "Cl_clk clk_2g 0 20f\n";
}

std::string pi_controls(int code) {
    PiLines lines = pi_decode(code);
    std::string text;
    for (int j = 0; j < 16; ++j) text += control("u" + std::to_string(j), lines.units[j]);
    text += control("si", lines.sign_i);
    text += control("sq", lines.sign_q);
    return text;
}

}
