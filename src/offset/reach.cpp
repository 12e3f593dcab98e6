#include "offset/reach.h"

#include <sys/stat.h>

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <map>
#include <sstream>
#include <stdexcept>

#include "lane/deck.h"

namespace offset {

namespace {

constexpr double trial_shift_v = 0.02;
constexpr int case_runs = 10;
constexpr double gain_step_mv = 20;   // at the pad, as the nominal session's gain step

const char* const printed[] = {"data_mv", "error_mv", "fe_bit0", "fe_bit1", "fe_bit2", "fe_bit3", "fe_bit4",
                               "fe_bit5", "dl_bit0", "dl_bit1", "dl_bit2", "dl_bit3", "dl_bit4", "dl_bit5"};

std::string read_text(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error("cannot read " + path);
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

std::string lowered(const std::string& text) {
    std::string low;
    for (char letter : text) low += (char)std::tolower((unsigned char)letter);
    return low;
}

std::string draw_name(int seed) { return "draw" + std::to_string(seed); }

}  // namespace

// DECK
std::string front_end_deck(const lane::Corner& corner, const std::string& header, int seed, double mmsig,
                           int ctle_code, const std::vector<Alter>& alters, bool cal, double pad_mv) {
    std::ostringstream deck;
    deck << "* front end of draw " << seed << "\n"
         << lane::reseeded_header(header, seed)
         << ".include " << corner.netlist << "\n"
         << ".include " << corner.root << "/circuits/ctle.sp\n"
         << ".include " << corner.root << "/circuits/frontend.sp\n"
         << ".param mmsig=" << lane::fmt("%.6g", mmsig) << "\n"
         // Direct Newton from zero never reached this point, so gmin stepping starts at once.
         << ".option klu noopiter rshunt=1e12\n"
         << "* SUPPLY\n"
         << "Vsup vdd_die 0 {vdd}\n"
         << "Iib vdd_die ibias 50u\nRib vdd_die ibias 1Meg\n"
         << "* FRONT END\n"
         << "Xbias ibias vcm_rx vcm_cml vbn_cs vbn_dac vck_cm vdd_die 0 bias\n"
         << "Xfront rxp rxn cal" << lane::bus_nets("c", 3) << lane::bus_nets("fe", 6) << lane::bus_nets("dl", 6)
         << " dinp dinn einp einn vcm_rx vbn_cs vbn_dac vdd_die 0 frontend\n"
         << "* PAD DRIVER\n"
         << "Vpad_p pad_p 0 " << lane::fmt("%.6f", 0.8 * corner.vdd + 0.5e-3 * pad_mv) << "\n"
         << "Vpad_n pad_n 0 " << lane::fmt("%.6f", 0.8 * corner.vdd - 0.5e-3 * pad_mv) << "\n"
         << "Rpad_p pad_p rxp 50\nRpad_n pad_n rxn 50\n"
         << "* CONTROLS\n"
         << lane::control("cal", cal ? 1 : 0) << lane::bus("c", ctle_code, 3) << lane::bus("fe", 32, 6) << lane::bus("dl", 32, 6)
         << ".control\n";
    for (const Alter& alter : alters) {
        if (alter.first.empty() || !std::isfinite(alter.second))
            throw std::runtime_error("front-end deck: bad alter of '" + alter.first + "'");
        deck << "alter @" << alter.first << "[delvtrand]=" << lane::fmt("%.6e", alter.second) << "\n";
    }
    deck << "op\n"
         << "let data_mv = 1e3*(v(dinp)-v(dinn))\n"
         << "let error_mv = 1e3*(v(einp)-v(einn))\n";
    for (int bit = 0; bit < 6; ++bit) {
        deck << "let fe_bit" << bit << " = " << lane::bit_current_vector("xfront.xtrim_fe", bit) << "\n"
             << "let dl_bit" << bit << " = " << lane::bit_current_vector("xfront.xdlev", bit) << "\n";
    }
    for (const char* name : printed) deck << "print " << name << "\n";
    deck << "echo ANALYSIS DONE\n.endc\n.end\n";
    return deck.str();
}

FrontEndDraw read_front_end_log(const std::string& log, int seed) {
    std::map<std::string, double> values;
    std::istringstream lines(log);
    std::string line;
    while (std::getline(lines, line)) {
        std::istringstream words(line);
        std::string name, equals, value, extra;
        if (!(words >> name >> equals >> value) || equals != "=" || (words >> extra)) continue;
        bool wanted = std::find_if(std::begin(printed), std::end(printed),
                                   [&](const char* key) { return name == key; }) != std::end(printed);
        if (!wanted) continue;
        char* end = nullptr;
        double number = std::strtod(value.c_str(), &end);
        if (end == value.c_str() || *end != '\0' || !std::isfinite(number))
            throw std::runtime_error("draw " + std::to_string(seed) + ": " + name + " is not a number: " + value);
        if (!values.emplace(name, number).second)
            throw std::runtime_error("draw " + std::to_string(seed) + ": " + name + " printed twice");
    }
    auto take = [&](const std::string& name) {
        auto found = values.find(name);
        if (found == values.end()) throw std::runtime_error("draw " + std::to_string(seed) + ": no " + name);
        return found->second;
    };
    FrontEndDraw draw;
    draw.seed = seed;
    draw.data_mv = take("data_mv");
    draw.error_mv = take("error_mv");
    for (int bit = 0; bit < 6; ++bit) {
        draw.fe_bits[bit] = take("fe_bit" + std::to_string(bit));
        draw.dlev_bits[bit] = take("dl_bit" + std::to_string(bit));
    }
    return draw;
}

std::vector<FrontEndDraw> scan_front_end(const lane::Corner& corner, int ctle_code, const std::vector<int>& seeds,
                                         int jobs, const std::string& folder, double mmsig,
                                         const std::vector<Alter>& alters) {
    if (seeds.empty()) throw std::runtime_error("front-end scan: no seeds");
    ::mkdir(folder.c_str(), 0755);
    std::string header = read_text(corner.header);
    std::vector<std::string> names, decks;
    for (int seed : seeds) {
        names.push_back(draw_name(seed));
        decks.push_back(front_end_deck(corner, header, seed, mmsig, ctle_code, alters));
    }
    lane::run_ngspice_batch(folder, names, decks, jobs);
    std::vector<FrontEndDraw> draws;
    for (size_t i = 0; i < seeds.size(); ++i)
        draws.push_back(read_front_end_log(read_text(folder + "/" + names[i] + ".log"), seeds[i]));
    return draws;
}

PadGains front_end_pad_gains(const lane::Corner& corner, int ctle_code, const std::vector<Alter>& alters,
                             const std::string& folder) {
    const int seed = 1;  // no draws
    ::mkdir(folder.c_str(), 0755);
    std::string header = read_text(corner.header);
    std::vector<std::string> names = {"pad_low", "pad_high"};
    std::vector<std::string> decks = {front_end_deck(corner, header, seed, 0, ctle_code, alters, false, -gain_step_mv / 2),
                                      front_end_deck(corner, header, seed, 0, ctle_code, alters, false, gain_step_mv / 2)};
    lane::run_ngspice_batch(folder, names, decks, 1);
    FrontEndDraw low = read_front_end_log(read_text(folder + "/pad_low.log"), seed);
    FrontEndDraw high = read_front_end_log(read_text(folder + "/pad_high.log"), seed);
    PadGains gains{(high.data_mv - low.data_mv) / gain_step_mv, (high.error_mv - low.error_mv) / gain_step_mv};
    if (!(gains.data > 0) || !(gains.error > 0))
        throw std::runtime_error("pad gain not positive: data " + lane::fmt("%.4f", gains.data) + ", error " +
                                 lane::fmt("%.4f", gains.error));
    return gains;
}

// REACH
Reach fe_reach(const FrontEndDraw& draw, double slope) {
    if (!std::isfinite(slope) || slope == 0) throw std::runtime_error("fe reach: slope zero or not finite");
    lane::CodeTable steered = lane::steered_current(draw.fe_bits);
    Reach reach;
    reach.at_low_mv = draw.data_mv + slope * (steered[0] - steered[32]);
    reach.at_high_mv = draw.data_mv + slope * (steered[63] - steered[32]);
    double top = std::max(reach.at_low_mv, reach.at_high_mv);
    double bottom = std::min(reach.at_low_mv, reach.at_high_mv);
    reach.margin_mv = std::min(top, -bottom);
    reach.inside = reach.margin_mv >= 0;
    return reach;
}

ReachSummary summarise_reach(const std::vector<FrontEndDraw>& draws, double slope) {
    if (draws.size() < 2) throw std::runtime_error("reach summary: fewer than two draws");
    ReachSummary summary;
    summary.draws = (int)draws.size();
    double sum = 0;
    for (const auto& draw : draws) sum += draw.data_mv;
    summary.mean_mv = sum / draws.size();
    double squares = 0;
    for (const auto& draw : draws) squares += (draw.data_mv - summary.mean_mv) * (draw.data_mv - summary.mean_mv);
    summary.sigma_mv = std::sqrt(squares / (draws.size() - 1));
    bool first = true;
    for (const auto& draw : draws) {
        Reach reach = fe_reach(draw, slope);
        if (!reach.inside) {
            ++summary.beyond;
            summary.beyond_seeds.push_back(draw.seed);
        }
        if (first || reach.margin_mv < summary.least_margin_mv) {
            summary.least_margin_mv = reach.margin_mv;
            summary.least_seed = draw.seed;
            first = false;
        }
    }
    return summary;
}

double error_zero_code(const FrontEndDraw& draw, double error_slope) {
    if (!std::isfinite(error_slope) || error_slope == 0) throw std::runtime_error("error zero: slope zero or not finite");
    lane::CodeTable steered = lane::steered_current(draw.dlev_bits);

    // The error-latch input at each dlev code, moved from its value at code 32 as the offset
    // tables move it.
    auto input = [&](int code) { return draw.error_mv + error_slope * (steered[code] - steered[32]); };
    if (input(0) < 0) return -1;
    for (int code = 0; code < lane::dac_codes - 1; ++code) {
        double low = input(code), high = input(code + 1);
        if (low >= 0 && high < 0) return code + low / (low - high);
    }
    return lane::dac_codes;
}

// CASE
std::vector<std::string> negative_input_devices(const std::string& netlist) {
    // Instances of each stage under the front end
    const std::map<std::string, std::vector<std::string>> instances = {
        {"ctle_stage", {"n.xfront.xctle.x1.", "n.xfront.xctle.x2."}}, {"cml_buffer", {"n.xfront.xbuf_data."}}};
    std::map<std::string, std::vector<std::string>> names;
    std::istringstream lines(netlist);
    std::string line, cell;
    while (std::getline(lines, line)) {
        std::istringstream words(line);
        std::vector<std::string> tokens;
        for (std::string word; words >> word;) tokens.push_back(lowered(word));
        if (tokens.empty()) continue;
        if (tokens[0] == ".subckt") {
            cell = tokens.size() > 1 && instances.count(tokens[1]) ? tokens[1] : "";
            if (!cell.empty()) names[cell];
            continue;
        }
        if (tokens[0] == ".ends") {
            cell.clear();
            continue;
        }
        if (!cell.empty() && tokens[0][0] == 'n' && tokens.size() > 5 && tokens[2] == "inn") names[cell].push_back(tokens[0]);
    }
    std::vector<std::string> devices;
    for (const auto& stage : instances) {
        auto found = names.find(stage.first);
        if (found == names.end()) throw std::runtime_error("case: the cells hold no " + stage.first);
        if (found->second.empty()) throw std::runtime_error("case: no " + stage.first + " device has its gate on inn");
        for (const auto& prefix : stage.second)
            for (const auto& name : found->second) devices.push_back(prefix + name);
    }
    return devices;
}

FrontEndCase front_end_case(const lane::Corner& corner, int ctle_code, double target_mv, double tolerance_mv,
                            const std::string& folder) {
    const int seed = 1;  // no draws
    std::vector<std::string> devices = negative_input_devices(read_text(corner.netlist));
    auto shifted = [&](double shift) {
        std::vector<Alter> alters;
        for (const auto& device : devices) alters.push_back({device, shift});
        return alters;
    };
    ::mkdir(folder.c_str(), 0755);
    int runs = 0;
    auto input_at = [&](double shift) {
        std::string place = folder + "/run" + std::to_string(runs++);
        return scan_front_end(corner, ctle_code, {seed}, 1, place, 0, shifted(shift)).front().data_mv;
    };

    // SECANT SEARCH
    // The last stage compresses as the input nears its full switch, so a line through two
    // shifts misses the target, and the search steps on until it lands.
    double last_shift = 0, last_mv = input_at(0);
    double shift = trial_shift_v * (target_mv < last_mv ? 1 : -1);
    double input = input_at(shift);
    while (std::fabs(input - target_mv) > tolerance_mv) {
        if (runs >= case_runs) throw std::runtime_error("case: no shift put " + lane::fmt("%.2f", target_mv) +
                                                        " mV on the data-latch input, last " + lane::fmt("%.2f", input));
        if (input == last_mv) throw std::runtime_error("case: the shift does not move the data-latch input");
        double next = shift + (target_mv - input) * (shift - last_shift) / (input - last_mv);
        last_shift = shift;
        last_mv = input;
        shift = next;
        input = input_at(shift);
    }
    FrontEndCase result;
    result.alters = shifted(shift);
    result.shift_v = shift;
    result.data_mv = input;
    return result;
}

}
