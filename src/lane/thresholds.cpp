#include "lane/thresholds.h"

#include <ngspice/sharedspice.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <fstream>
#include <map>
#include <sstream>
#include <stdexcept>
#include <sys/resource.h>
#include <sys/wait.h>
#include <unistd.h>

#include "lane/deck.h"
#include "meas/clock.h"
#include "meas/wave.h"

namespace lane {

const char* const sampling_latch_names[sampling_latches] = {"de", "do", "ee", "eo"};
const char* const dac_names[dacs] = {"fe", "dlev", "de", "do", "ee", "eo"};

// DAC TRANSFER
CodeTable steered_current(const BitCurrents& bits) {
    CodeTable table{};
    for (int code = 0; code < dac_codes; ++code) {
        double sum = 0;
        for (int bit = 0; bit < 6; ++bit) {
            if (!std::isfinite(bits[bit]) || bits[bit] < 0) throw std::runtime_error("steered_current: bad bit current");
            sum += ((code >> bit) & 1) ? bits[bit] : -bits[bit];
        }
        table[code] = sum;
    }
    return table;
}

Line fit_line(const std::vector<double>& x, const std::vector<double>& y) {
    if (x.size() != y.size()) throw std::runtime_error("fit_line: unequal lengths");
    size_t n = x.size();
    if (n < 2) throw std::runtime_error("fit_line: fewer than two points");
    double mean_x = 0, mean_y = 0;
    for (size_t i = 0; i < n; ++i) {
        if (!std::isfinite(x[i]) || !std::isfinite(y[i])) throw std::runtime_error("fit_line: value not finite");
        mean_x += x[i] / n;
        mean_y += y[i] / n;
    }
    double sxx = 0, sxy = 0;
    for (size_t i = 0; i < n; ++i) {
        sxx += (x[i] - mean_x) * (x[i] - mean_x);
        sxy += (x[i] - mean_x) * (y[i] - mean_y);
    }
    double spread = 0;
    for (double value : x) spread = std::max(spread, std::fabs(value - mean_x));
    if (!(spread > 1e-12 * (std::fabs(mean_x) + 1e-30)) || sxx <= 0) throw std::runtime_error("fit_line: x all equal");
    double slope = sxy / sxx;
    return {mean_y - slope * mean_x, slope};
}

double interpolate(std::vector<Anchor> anchors, double current) {
    if (!std::isfinite(current)) throw std::runtime_error("interpolate: current not finite");
    for (const auto& anchor : anchors)
        if (!std::isfinite(anchor.current) || !std::isfinite(anchor.input_mv))
            throw std::runtime_error("interpolate: anchor not finite");
    std::sort(anchors.begin(), anchors.end(), [](const Anchor& a, const Anchor& b) { return a.current < b.current; });

    // Anchors at one current are merged into their mean.
    std::vector<Anchor> merged;
    for (size_t i = 0; i < anchors.size();) {
        size_t j = i;
        double sum = 0;
        while (j < anchors.size() && std::fabs(anchors[j].current - anchors[i].current) <= 1e-12) sum += anchors[j++].input_mv;
        merged.push_back({anchors[i].current, sum / (j - i)});
        i = j;
    }
    if (merged.size() < 2) throw std::runtime_error("interpolate: fewer than two distinct anchors");

    size_t segment = 0;
    while (segment + 2 < merged.size() && current > merged[segment + 1].current) ++segment;
    const Anchor& a = merged[segment];
    const Anchor& b = merged[segment + 1];
    return a.input_mv + (current - a.current) * (b.input_mv - a.input_mv) / (b.current - a.current);
}

CodeTable threshold_table(const std::vector<Anchor>& anchors, const CodeTable& current) {
    CodeTable table{};
    for (int code = 0; code < dac_codes; ++code) table[code] = interpolate(anchors, current[code]);
    return table;
}

std::string bit_current_vector(const std::string& instance, int bit) {
    if (instance.empty() || bit < 0 || bit > 5) throw std::runtime_error("bit_current_vector: bad DAC or bit");
    return "@r." + instance + ".rd" + std::to_string(bit) + "[i]";
}

Residual residual_from_pad(const Flips& pad_flips, double gain) {
    if (!(gain > 0) || !std::isfinite(gain)) throw std::runtime_error("residual_from_pad: gain not positive");
    Residual residual;
    residual.measured = pad_flips.rising && pad_flips.falling;
    if (pad_flips.rising) residual.rising_mv = gain * pad_flips.rising_mv;
    if (pad_flips.falling) residual.falling_mv = gain * pad_flips.falling_mv;
    if (residual.measured) residual.residual_mv = -0.5 * (residual.rising_mv + residual.falling_mv);
    return residual;
}

double ramp_start(const std::vector<double>& predicted, double margin, double reach) {
    if (!(margin >= 0) || !(reach > 0)) throw std::runtime_error("ramp_start: bad margin or reach");
    double start = 0;
    for (double level : predicted) {
        if (!std::isfinite(level)) throw std::runtime_error("ramp_start: level not finite");
        start = std::min(start, level - margin);
    }
    return std::max(start, -reach);
}

int ramp_leg_stops(double step, double reach, int least) {
    if (!(step > 0) || !(reach > 0) || !std::isfinite(step) || !std::isfinite(reach) || least < 1)
        throw std::runtime_error("ramp_leg_stops: bad step, reach or least");
    return std::max(least, (int)std::ceil(2 * reach / step) + 4);
}

double trim_range_mv(const CodeTable& threshold, int low_code, int high_code) {
    if (low_code < 0 || high_code >= dac_codes || low_code >= 32 || high_code <= 32)
        throw std::runtime_error("trim_range_mv: bad working range");
    return std::min(threshold[high_code] - threshold[32], threshold[32] - threshold[low_code]);
}

double band_width_mv(const Residual& flips) {
    if (!flips.measured) throw std::runtime_error("band: a flip is missing");
    if (!std::isfinite(flips.rising_mv) || !std::isfinite(flips.falling_mv)) throw std::runtime_error("band: flip not finite");
    return flips.rising_mv - flips.falling_mv;
}

BandSummary summarise_bands(const std::vector<CodedBand>& bands) {
    if (bands.empty()) throw std::runtime_error("summarise_bands: no bands");
    BandSummary summary;
    summary.least_code = dac_codes;
    summary.greatest_code = -1;
    summary.widest_mv = -1e300;
    for (const auto& band : bands) {
        if (band.code < 0 || band.code >= dac_codes) throw std::runtime_error("summarise_bands: code outside 0..63");
        if (!std::isfinite(band.width_mv)) throw std::runtime_error("summarise_bands: width not finite");
        summary.widest_mv = std::max(summary.widest_mv, band.width_mv);
        if (band.code < summary.least_code) summary.least_code = band.code, summary.least_code_mv = band.width_mv;
        else if (band.code == summary.least_code) summary.least_code_mv = std::max(summary.least_code_mv, band.width_mv);
        if (band.code > summary.greatest_code) summary.greatest_code = band.code, summary.greatest_code_mv = band.width_mv;
        else if (band.code == summary.greatest_code) summary.greatest_code_mv = std::max(summary.greatest_code_mv, band.width_mv);
    }
    return summary;
}

// TRIM SEARCH
TrimSearch::TrimSearch(int low, int bits) : low_(low), bits_(bits), bit_(bits - 1) {
    if (bits < 1 || bits > 6 || low < 0 || low + (1 << bits) > dac_codes)
        throw std::runtime_error("TrimSearch: window outside the codes");
}

void TrimSearch::decide(int decision) {
    if (done()) throw std::runtime_error("TrimSearch: search already done");
    if (decision != 0 && decision != 1) throw std::runtime_error("TrimSearch: decision not 0 or 1");
    if (decision) value_ |= 1 << bit_;
    --bit_;
}

int TrimSearch::result() const {
    if (!done()) throw std::runtime_error("TrimSearch: search not done");
    return low_ + value_;
}

bool TrimSearch::saturated() const {
    result();
    return value_ == 0 || value_ == (1 << bits_) - 1;
}

int search_window(int code, int bits) {
    if (bits < 1 || bits > 6) throw std::runtime_error("search_window: bits outside 1..6");
    int size = 1 << bits;
    return std::max(0, std::min(dac_codes - size, code - size / 2 + 1));
}

// FLIPS
Flips find_flips(const std::vector<Sample>& samples) {
    if (samples.size() < 2) throw std::runtime_error("find_flips: fewer than two samples");
    for (const auto& sample : samples) {
        if (sample.decision != 0 && sample.decision != 1) throw std::runtime_error("find_flips: decision not 0 or 1");
        if (!std::isfinite(sample.input_mv)) throw std::runtime_error("find_flips: input not finite");
    }
    Flips flips;
    for (size_t i = 1; i < samples.size(); ++i) {
        const Sample& before = samples[i - 1];
        const Sample& after = samples[i];
        double middle = 0.5 * (before.input_mv + after.input_mv);
        if (!flips.rising && before.decision == 0 && after.decision == 1) {
            flips.rising = true;
            flips.rising_mv = middle;
        }
        if (!flips.falling && before.decision == 1 && after.decision == 0) {
            flips.falling = true;
            flips.falling_mv = middle;
        }
    }
    return flips;
}

std::string reseeded_header(const std::string& header, int seed) {
    std::istringstream in(header);
    std::ostringstream out;
    std::string line;
    bool seeded = false;
    while (std::getline(in, line)) {
        // The sign-off header fixes one seed for the whole run, so each draw replaces it.
        if (line.rfind(".option seed=", 0) == 0) {
            if (seeded) throw std::runtime_error("header: two '.option seed=' lines");
            size_t end = line.find(' ', 8);
            line = ".option seed=" + std::to_string(seed) + (end == std::string::npos ? "" : line.substr(end));
            seeded = true;
        }
        out << line << "\n";
    }
    if (!seeded) throw std::runtime_error("header: no '.option seed=' line");
    return out.str();
}

std::string nodeset_text(const std::string& log) {
    std::istringstream in(log);
    std::ostringstream out;
    std::string line;
    bool block = false, heading = false, table = false;
    int nodes = 0;
    while (std::getline(in, line)) {
        if (!block) {
            block = line.find("Initial Transient Solution") != std::string::npos;
            continue;
        }
        if (!table) {
            heading = heading || line.rfind("Node", 0) == 0;
            table = heading && line.rfind("----", 0) == 0;
            continue;
        }
        std::istringstream words(line);
        std::string node, value, extra;
        if (!(words >> node >> value) || (words >> extra)) break;
        if (node.find('#') != std::string::npos) continue;
        char* end = nullptr;
        std::strtod(value.c_str(), &end);
        if (end == value.c_str() || *end != '\0') break;
        out << ".nodeset v(" << node << ")=" << value << "\n";
        ++nodes;
    }
    if (nodes == 0) throw std::runtime_error("no initial transient solution in the log");
    return out.str();
}

namespace {

// SESSION TIMING
constexpr double period = 125e-12;
// Inputs are read this far ahead of the crossing that starts a hold. The pi bench puts the
// decision 7.4 to 9.3 ps ahead, and near the crossing the input carries the latch's own
// kickback. The tables read their level inputs and their anchors at the same instant, so the
// offset of the reading cancels there, and the residual is read at the pad.
constexpr double latch_lead = 17.5e-12;
constexpr double stop_delay = 59.5e-12;    // after the crossing that starts a hold, 3 ps before it ends
constexpr double gain_step_v = 0.02;       // pad differential of the gain step
constexpr double gain_step_on = 250e-12;
constexpr double gain_step_off = 500e-12;
constexpr int window_bits = 4;             // second search of a draw, around its predicted flip
constexpr int ramp_legs = 4;               // down, up, down, and up once more when a flip is missing
constexpr int zero_periods = 1;

// One period after cal is released the latch inputs read within 0.13 mV on average of their level
// a period later (offset run at tt, 72 latches with unchanged codes), so the zero-pad window
// follows at once.
constexpr int release_periods = 1;

// A draw has no gain step, so the pad stays at zero as cal turns on and the latch inputs move
// only by the switch's charge, gone within 50 ps. The nominal session turns cal on as the gain
// step ends and waits for the front end's step response.
constexpr double cal_settle_nominal = 200e-12;
constexpr double cal_settle_draw = 100e-12;
constexpr double tail = 30e-12;            // after the last ramp stop, so that its hold lies in the waveform
constexpr int reserved_draws = 230;        // draws of the front end built of single devices

// Rough steps, used only to centre the levels: fe_trim and dlev at the buffer outputs.
constexpr double fe_step_mv = 2.45;
constexpr double dlev_step_mv = 4.9;

constexpr double least_anchor_codes = 4;   // anchors closer than this give no slope of their own
constexpr double aim_least_mv = 10;        // second level's move from the first, at least
constexpr double aim_most_mv = 40;
constexpr double wait_margin_mv = 4;       // table error allowed for before the ramp gives a latch up
constexpr double retry_shunt_ohms = 1e9;  // node shunts of the last start
constexpr double jump_margin_mv = 6;       // below the lowest predicted flip, for table error and hysteresis

// Each trial of a search holds its code for step_periods clock periods, and only the last
// decision counts.
int level_periods(const SessionSettings& settings, int bits = 6) { return bits * settings.step_periods + 1; }

// A draw with nominal tables runs two levels, the second aimed from the first.
size_t level_count(const SessionSettings& settings) {
    return settings.nominal ? 2 : settings.fe_offsets.size();
}

struct Timeline {
    double cal_on;     // cal switched on
    double levels;     // first trim search starts at the first even stop after this
    double release;    // final codes applied and cal released at the first even stop after this
    double end;        // latest end of the ramp
};

// Longest leg of a draw's ramp in half periods, from its pad gains.
int leg_limit(const SessionSettings& settings, double gain_data, double gain_error) {
    double step = settings.ramp_step_mv / std::max(gain_data, gain_error);
    double reach = settings.ramp_mv / std::min(gain_data, gain_error);
    return ramp_leg_stops(step, reach, 2 * settings.ramp_periods);
}

// A draw with nominal tables skips the gain step, which does not depend on the draw.
Timeline timeline(const SessionSettings& settings) {
    Timeline t;
    t.cal_on = settings.nominal ? 50e-12 : 500e-12;
    t.levels = t.cal_on + (settings.nominal ? cal_settle_draw : cal_settle_nominal);
    t.release = t.levels + (level_count(settings) * level_periods(settings) + 1) * period;
    int leg = settings.nominal ? leg_limit(settings, settings.nominal->pad_gain_data, settings.nominal->pad_gain_error)
                               : 2 * settings.ramp_periods;
    t.end = t.release + (release_periods + zero_periods + ramp_legs * (leg + 1) / 2 + 3) * period;
    return t;
}

// NGSPICE SESSION
// The shared library reports each output line through a callback, so the log is written here
// and scanned for the same failures as a batch run.
struct SessionState {
    FILE* log = nullptr;
    std::string failure;
};

SessionState* state_of(void* user) { return static_cast<SessionState*>(user); }

int on_output(char* text, int, void* user) {
    SessionState* state = state_of(user);
    std::string line = text ? text : "";
    for (const char* prefix : {"stdout ", "stderr "})
        if (line.rfind(prefix, 0) == 0) line = line.substr(std::strlen(prefix));
    if (state->log) std::fprintf(state->log, "%s\n", line.c_str());
    bool bad = line.rfind("Error", 0) == 0 || line.find("aborted") != std::string::npos ||
               line.find("Timestep too small") != std::string::npos ||
               line.find("is not a valid") != std::string::npos ||
               line.find("Unable to find definition") != std::string::npos ||
               line.find("no such vector") != std::string::npos;
    if (bad && state->failure.empty()) state->failure = line;
    return 0;
}

int on_status(char*, int, void*) { return 0; }

int on_exit(int status, NG_BOOL, NG_BOOL, int, void* user) {
    SessionState* state = state_of(user);
    if (state->failure.empty()) state->failure = "ngspice asked to exit with status " + std::to_string(status);
    return 0;
}

int on_thread(NG_BOOL, int, void*) { return 0; }

double cpu_seconds() {
    rusage usage{};
    getrusage(RUSAGE_SELF, &usage);
    return usage.ru_utime.tv_sec + usage.ru_stime.tv_sec + 1e-6 * (usage.ru_utime.tv_usec + usage.ru_stime.tv_usec);
}

class Session {
public:
    Session(const std::string& log_path) : log_path_(log_path) {
        state_.log = std::fopen(log_path.c_str(), "w");
        if (!state_.log) throw std::runtime_error("cannot write " + log_path);
        ngSpice_Init(on_output, on_status, on_exit, nullptr, nullptr, on_thread, &state_);
        check("ngspice start");

        // The shared library does not read the start-up file that batch runs find through
        // SPICE_USERINIT_DIR, so its lines are replayed here.
        const char* folder = std::getenv("SPICE_USERINIT_DIR");
        if (!folder || !*folder) throw std::runtime_error("SPICE_USERINIT_DIR is not set");
        std::string init_path = std::string(folder) + "/.spiceinit";
        std::ifstream init(init_path);
        if (!init) throw std::runtime_error("cannot read " + init_path);
        std::string line;
        while (std::getline(init, line))
            if (!line.empty() && line[0] != '*' && line[0] != '#') command(line);
    }

    ~Session() {
        if (state_.log) std::fclose(state_.log);
    }

    void command(const std::string& text) {
        std::vector<char> buffer(text.begin(), text.end());
        buffer.push_back('\0');
        if (ngSpice_Command(buffer.data()) != 0) throw std::runtime_error("ngspice refused '" + text + "'");
        check(text);
    }

    std::vector<double> vector(const std::string& name) {
        std::vector<char> buffer(name.begin(), name.end());
        buffer.push_back('\0');
        pvector_info info = ngGet_Vec_Info(buffer.data());
        if (!info || !info->v_realdata || info->v_length < 1) throw std::runtime_error("ngspice has no vector " + name);
        return std::vector<double>(info->v_realdata, info->v_realdata + info->v_length);
    }

    double last(const std::string& name) { return vector(name).back(); }

    void note(const std::string& text) {
        if (state_.log) std::fprintf(state_.log, "session: %s\n", text.c_str());
    }

    double now() { return last("time"); }

    std::string log_text() {
        if (!state_.log) return "";
        std::fflush(state_.log);
        std::ifstream in(log_path_);
        std::ostringstream text;
        text << in.rdbuf();
        return text.str();
    }

    // Runs the transient until time passes stop, starting it on the first call.
    void advance(double stop, const std::string& transient) {
        if (started_) command("delete all");
        command(fmt("stop when time > %.6e", stop));
        command(started_ ? "resume" : transient);
        started_ = true;
        if (state_.log) std::fprintf(state_.log, "session: stop at %.4e, cpu %.2f s\n", now(), cpu_seconds());
        if (now() < stop) throw std::runtime_error("ngspice stopped at " + fmt("%.4e", now()) + " before " + fmt("%.4e", stop));
    }

    void close() {
        if (state_.log) std::fprintf(state_.log, "ANALYSIS DONE\n");
    }

    void finish(double end) {
        command("delete all");
        command("resume");
        if (now() < end * (1 - 1e-9)) throw std::runtime_error("transient ended early at " + fmt("%.4e", now()));
        if (state_.log) std::fprintf(state_.log, "ANALYSIS DONE\n");
    }

private:
    void check(const std::string& what) {
        if (!state_.failure.empty()) throw std::runtime_error("ngspice: '" + state_.failure + "' after " + what);
    }

    std::string log_path_;
    SessionState state_;
    bool started_ = false;
};

std::string write_nodeset(const std::string& log, const std::string& path) {
    std::string text = nodeset_text(log);
    std::ofstream file(path);
    file << text;
    if (!file) throw std::runtime_error("cannot write " + path);
    return path;
}

// DECK
std::string seeded_header(const Corner& corner, const SessionSettings& settings) {
    std::ifstream in(corner.header);
    if (!in) throw std::runtime_error("cannot read the corner header " + corner.header);
    std::ostringstream text;
    text << in.rdbuf();
    return reseeded_header(text.str(), settings.seed);
}

std::string pwl(const std::vector<std::pair<double, double>>& corners) {
    std::string text = "PWL(";
    for (const auto& corner : corners) text += fmt(" %.6e", corner.first) + fmt(" %.6f", corner.second);
    return text + " )";
}

std::string session_deck(const Corner& corner, const SessionSettings& settings, const std::string& header_path) {
    if (settings.merged && (settings.mmsig != 0 || corner.merged.empty()))
        throw std::runtime_error("session: merged cells with draws or without the merged file");
    std::ostringstream deck;
    deck << "* offset session\n"
         << ".include " << header_path << "\n"
         << ".include " << (settings.merged ? corner.merged : corner.netlist) << "\n"
         << ".include " << corner.root << "/circuits/ctle.sp\n"
         << ".include " << corner.root << "/circuits/demux.sp\n"
         << ".include " << corner.root << "/circuits/frontend.sp\n"
         << ".param mmsig=" << fmt("%.6g", settings.mmsig) << "\n"
         << ".option klu rshunt=" << fmt("%.3g", settings.shunt_ohms) << " itl4=100\n";
    // Some draws do not reach an operating point from scratch, so the nominal one is given as a
    // start for every node.
    if (!settings.nodeset.empty()) deck << ".include " << settings.nodeset << "\n";

    // With both clock legs at vck_cm every latch is bistable, and with some draws Newton's method
    // found no state for all ten at once. Each latch output is held while the operating point is
    // solved, and the holds are released at the first time step. The sampling latches are held
    // balanced at their common mode, where they decide, because the bit currents are read
    // there and a held low output takes a trim unit out of saturation. The others hold a zero.
    deck << "* HELD STATE\n";
    std::string high = fmt("%.4f", corner.vdd), low = fmt("%.4f", corner.vdd - 0.3), middle = fmt("%.4f", corner.vdd - 0.15);
    for (const char* demux : {"xdemux_data.", "xdemux_error."}) {
        for (const char* latch : {"o1", "e1"})
            deck << ".ic v(" << demux << latch << "p)=" << middle << " v(" << demux << latch << "n)=" << middle << "\n";
        deck << ".ic v(" << demux << "e2p)=" << low << " v(" << demux << "e2n)=" << high << "\n";
    }
    for (const char* output : {"dev", "dod", "eev", "eod"})
        deck << ".ic v(" << output << "p)=" << low << " v(" << output << "n)=" << high << "\n";
    deck
         << "* SUPPLY\n"
         << "Vsup vdd_die 0 {vdd}\n"
         << "Iib vdd_die ibias 50u\nRib vdd_die ibias 1Meg\n"
         << "* FRONT END AND SAMPLERS\n"
         << "Xbias ibias vcm_rx vcm_cml vbn_cs vbn_dac vck_cm vdd_die 0 bias\n";
    // The draws are taken in deck order. The front end's units come last, and the draws its
    // single devices once took are spent here, so each seed keeps the latch and clock draws
    // that the offset figures were first measured on.
    for (int draw = 0; draw < reserved_draws; ++draw)
        deck << "Rreserve" << draw << " reserve 0 {1e6*(1+0*agauss(0,1,1))}\n";
    deck << "Xdemux_data dinp dinn ckdp ckdn devp devn dodp dodn" << bus_nets("tde", 6) << bus_nets("tdo", 6)
         << " vbn_dac vdd_die 0 demux\n"
         << "Xdemux_error einp einn ckep cken eevp eevn eodp eodn" << bus_nets("tee", 6) << bus_nets("teo", 6)
         << " vbn_dac vdd_die 0 demux\n"
         << "* LATCH CLOCKS\n"
         << "Xclock_data ck_p ck_n ckdp ckdn vck_cm vbn_cs vdd_die 0 clock_buffer\n"
         << "Xclock_error ck_p ck_n ckep cken vck_cm vbn_cs vdd_die 0 clock_buffer\n"
         << "Xfront rxp rxn cal" << bus_nets("c", 3) << bus_nets("fe", 6) << bus_nets("dl", 6)
         << " dinp dinn einp einn vcm_rx vbn_cs vbn_dac vdd_die 0 frontend\n"
         << "* WIRE LOAD\n";
    // The CML-to-CMOS converters are left out. They load only the retiming latches, and with a
    // mismatch draw a balanced retiming output can hold one at mid-rail, where the operating
    // point fails for about one seed in five.
    for (const char* net : {"vcm_rx", "vcm_cml", "vbn_cs", "vbn_dac", "vck_cm", "dinp", "dinn", "einp", "einn", "ckdp",
                            "ckdn", "ckep", "cken", "devp", "devn", "dodp", "dodn", "eevp", "eevn", "eodp", "eodn",
                            "ck_p", "ck_n"})
        deck << "Cw_" << net << " " << net << " 0 {cwire}\n";
    deck << "* BENCH CLOCK\n"
         << "Vck_p ck_p_s 0 SIN({vdd-0.15} " << fmt("%.4f", clock_amplitude) << " 8G 0 0 0)\n"
         << "Vck_n ck_n_s 0 SIN({vdd-0.15} -" << fmt("%.4f", clock_amplitude) << " 8G 0 0 0)\n"
         << "Rck_p ck_p_s ck_p 50\nRck_n ck_n_s ck_n 50\n"
         << "* PAD DRIVER\n"
         << "Vstep step 0 "
         << pwl({{0, 0}, {gain_step_on, 0}, {gain_step_on + edge, gain_step_v}, {gain_step_off, gain_step_v},
                 {gain_step_off + edge, 0}})
         << "\n"
         << "Vramp ramp 0 0\n"
         << "Bpad_p pad_p_s 0 V = " << fmt("%.6f", 0.8 * corner.vdd) << " + 0.5*(v(step) + v(ramp))\n"
         << "Bpad_n pad_n_s 0 V = " << fmt("%.6f", 0.8 * corner.vdd) << " - 0.5*(v(step) + v(ramp))\n"
         << "Rpad_p pad_p_s rxp 50\nRpad_n pad_n_s rxn 50\n"
         << "* CONTROLS\n"
         << control("cal", 0) << bus("c", settings.ctle_code, 3) << bus("fe", 32, 6)
         << bus("dl", 32, 6) << bus("tde", 32, 6) << bus("tdo", 32, 6) << bus("tee", 32, 6)
         << bus("teo", 32, 6) << ".end\n";
    return deck.str();
}

// CONTROL LINES
std::string set_line(const std::string& net, int level, double vdd) {
    return "alter vc_" + net + " dc = " + fmt("%.4f", level ? vdd : 0.0);
}

// Only the lines that change are altered, and the bus remembers what it drives.
class Bus {
public:
    Bus(const std::string& prefix, int value) : prefix_(prefix), value_(value) {}

    void set(Session& session, int value, double vdd) {
        for (int bit = 0; bit < 6; ++bit)
            if (((value ^ value_) >> bit) & 1) session.command(set_line(prefix_ + std::to_string(bit), (value >> bit) & 1, vdd));
        value_ = value;
    }

private:
    std::string prefix_;
    int value_;
};

const char* const trim_prefix[sampling_latches] = {"tde", "tdo", "tee", "teo"};
const char* const latch_node[sampling_latches] = {"xdemux_data.e1", "xdemux_data.o1", "xdemux_error.e1", "xdemux_error.o1"};
const char* const dac_instance[dacs] = {"xfront.xtrim_fe", "xfront.xdlev", "xdemux_data.xte", "xdemux_data.xto",
                                        "xdemux_error.xte", "xdemux_error.xto"};

bool is_even(int latch) { return latch == even_data || latch == even_error; }
bool is_data(int latch) { return latch == even_data || latch == odd_data; }

// WAVEFORM READING
struct Waves {
    std::vector<double> time;
    std::map<std::string, std::vector<double>> columns;
};

const char* const saved_nodes[] = {"ramp", "ckdp", "ckdn", "ckep", "cken", "dinp", "dinn", "einp", "einn",
                                   "xdemux_data.e1p", "xdemux_data.e1n", "xdemux_data.o1p", "xdemux_data.o1n",
                                   "xdemux_error.e1p", "xdemux_error.e1n", "xdemux_error.o1p", "xdemux_error.o1n"};

Waves read_waves(Session& session) {
    Waves waves;
    waves.time = session.vector("time");
    for (const char* node : saved_nodes) {
        auto values = session.vector(node);
        if (values.size() != waves.time.size()) throw std::runtime_error(std::string("vector length differs: ") + node);
        waves.columns[node] = values;
    }
    return waves;
}

std::vector<double> difference(const Waves& waves, const std::string& plus, const std::string& minus) {
    const auto& a = waves.columns.at(plus);
    const auto& b = waves.columns.at(minus);
    std::vector<double> out(a.size());
    for (size_t i = 0; i < a.size(); ++i) out[i] = a[i] - b[i];
    return out;
}

double window_mean(const std::vector<double>& time, const std::vector<double>& values, double start, double stop) {
    double sum = 0;
    int count = 0;
    for (size_t i = 0; i < time.size(); ++i)
        if (time[i] >= start && time[i] <= stop) {
            sum += values[i];
            ++count;
        }
    if (count < 3) throw std::runtime_error("too few points in a window at " + fmt("%.4e", start));
    return sum / count;
}

// Crossings that start the hold of the even sampler (rising) or of the odd one (falling).
std::vector<double> hold_starts(const Waves& waves, const std::string& p, const std::string& n, bool even,
                                double start, double stop) {
    std::vector<double> times;
    start = std::max(start, waves.time.front());
    stop = std::min(stop, waves.time.back());
    for (const auto& crossing : meas::crossings(waves.time, difference(waves, p, n), 0.0, start, stop))
        if (crossing.rising == even) times.push_back(crossing.time);
    return times;
}

// Input at each sampling instant of a latch and its decision at the end of that hold. With pad
// set, the ramp level at the pad is read in place of the latch input. The ramp steps 3 ps ahead
// of a clock crossing, after the decision of the latch that holds from it, so the level read
// is the one the latch decided on for any lead between 3 ps and half a period.
std::vector<Sample> latch_samples(const Waves& waves, int latch, double start, double stop, bool pad = false) {
    bool data = is_data(latch);
    std::string clock_p = data ? "ckdp" : "ckep", clock_n = data ? "ckdn" : "cken";
    std::vector<double> input = pad ? waves.columns.at("ramp")
                                    : data ? difference(waves, "dinp", "dinn") : difference(waves, "einp", "einn");
    std::string node = latch_node[latch];
    std::vector<double> output = difference(waves, node + "p", node + "n");
    std::vector<Sample> samples;
    for (double hold : hold_starts(waves, clock_p, clock_n, is_even(latch), start, stop)) {
        double end_of_hold = hold + period / 2 - 3e-12;
        if (hold - latch_lead < waves.time.front() || end_of_hold > waves.time.back()) continue;
        double level = meas::at(waves.time, output, end_of_hold);
        samples.push_back({1e3 * meas::at(waves.time, input, hold - latch_lead), level > 0 ? 1 : 0});
    }
    return samples;
}

double mean_input(const std::vector<Sample>& samples) {
    if (samples.empty()) throw std::runtime_error("no sampling instants in a window");
    double sum = 0;
    for (const auto& sample : samples) sum += sample.input_mv;
    return sum / samples.size();
}

// THE SESSION
SeedRun run_session(const Corner& corner, const SessionSettings& settings, const Calibration& calibrate,
                    const std::string& name) {
    const bool draw = settings.nominal.has_value();
    size_t levels = level_count(settings);
    if (!draw && (levels < 2 || settings.dlev_offsets.size() != levels))
        throw std::runtime_error("session: tables without nominal ones need two or more levels in equal lists");
    if (settings.ramp_periods < 8 || !(settings.ramp_mv > 0)) throw std::runtime_error("session: bad ramp");

    std::string header_path = corner.dir + "/" + name + ".header.spice";
    {
        std::ofstream header(header_path);
        if (!header) throw std::runtime_error("cannot write " + header_path);
        header << seeded_header(corner, settings);
    }
    std::string deck_path = corner.dir + "/" + name + ".sp";
    {
        std::ofstream deck(deck_path);
        if (!deck) throw std::runtime_error("cannot write " + deck_path);
        deck << session_deck(corner, settings, header_path);
    }

    Timeline plan = timeline(settings);
    double stop_time = calibrate && settings.ramp ? plan.end : plan.release;
    std::string transient = "tran 1p " + fmt("%.6e", stop_time) + " 0 " + fmt("%.3e", settings.max_step_ps * 1e-12);
    double vdd = corner.vdd;

    Session session(corner.dir + "/" + name + ".log");
    session.command("source " + deck_path);
    for (const auto& alter : settings.alters)
        session.command("alter @" + alter.first + "[delvtrand]=" + fmt("%.6e", alter.second));
    std::string saves = "save time";
    for (const char* node : saved_nodes) saves += std::string(" v(") + node + ")";
    session.command(saves);

    SeedRun run;
    Tables& tables = run.tables;
    Bus fe_bus("fe", 32), dlev_bus("dl", 32);
    std::vector<Bus> trim_bus;
    for (int latch = 0; latch < sampling_latches; ++latch) trim_bus.emplace_back(trim_prefix[latch], 32);

    // BIT CURRENTS AT THE OPERATING POINT
    session.advance(2e-12, transient);
    if (!draw) run.nodeset = write_nodeset(session.log_text(), corner.dir + "/" + name + ".nodeset");
    for (int dac = 0; dac < dacs; ++dac)
        for (int bit = 0; bit < 6; ++bit) {
            std::string vector = std::string("bit_") + dac_names[dac] + std::to_string(bit);
            session.command("let " + vector + " = " + bit_current_vector(dac_instance[dac], bit));
            tables.bits[dac][bit] = session.last(vector);
        }
    std::array<CodeTable, dacs> steered;
    for (int dac = 0; dac < dacs; ++dac) steered[dac] = steered_current(tables.bits[dac]);

    // LEVELS
    // The first level nulls both buffer outputs as the operating point shows them, and further
    // levels of the nominal tables sit at fixed offsets. A draw aims its second level from the
    // first. The logic searches the error path's zero before the error-latch trims, so a draw's
    // error latches are searched next to the dlev code the logic will hold. Tables taken at code
    // 32 and extrapolated to a zero 18 codes away left error-latch residuals of 12 to 13 mV.
    auto clamp_code = [](double code) { return (int)std::max(0.0, std::min(63.0, std::round(code))); };
    double data_op_mv = 1e3 * (session.last("dinp") - session.last("dinn"));
    double error_op_mv = 1e3 * (session.last("einp") - session.last("einn"));
    int fe_centre = clamp_code(32 + data_op_mv / fe_step_mv);
    int dlev_centre = clamp_code(32 + error_op_mv / dlev_step_mv);

    // Predicted input change from one code to another, with this draw's bit currents and the
    // nominal slope, and the code whose prediction lies nearest a target.
    auto nearest = [&](Dac dac, int from, double target_change_mv) {
        double slope = dac == fe_dac ? settings.nominal->data_input.slope : settings.nominal->error_input.slope;
        int best = from;
        for (int code = 0; code < dac_codes; ++code) {
            double change = slope * (steered[dac][code] - steered[dac][from]);
            if (std::fabs(change - target_change_mv) < std::fabs(slope * (steered[dac][best] - steered[dac][from]) - target_change_mv))
                best = code;
        }
        return best;
    };
    if (draw) {
        run.fe_levels.push_back(nearest(fe_dac, 32, -data_op_mv));
        run.dlev_levels.push_back(nearest(dlev_dac, 32, -error_op_mv));
    } else {
        for (size_t k = 0; k < levels; ++k) {
            run.fe_levels.push_back(clamp_code(fe_centre + settings.fe_offsets[k]));
            run.dlev_levels.push_back(clamp_code(dlev_centre + settings.dlev_offsets[k]));
        }
    }

    // PAD GAIN
    session.advance(plan.cal_on, transient);
    Waves opening = read_waves(session);
    if (draw) {
        tables.pad_gain_data = settings.nominal->pad_gain_data;
        tables.pad_gain_error = settings.nominal->pad_gain_error;
    } else {
        auto gain = [&](const std::string& p, const std::string& n) {
            auto input = difference(opening, p, n);
            double before = window_mean(opening.time, input, gain_step_on - period, gain_step_on);
            double after = window_mean(opening.time, input, gain_step_off - 100e-12, gain_step_off);
            return (after - before) / gain_step_v;
        };
        tables.pad_gain_data = gain("dinp", "dinn");
        tables.pad_gain_error = gain("einp", "einn");
    }
    if (!(tables.pad_gain_data > 0.05) || !(tables.pad_gain_error > 0.05))
        throw std::runtime_error("pad gain too low to ramp: data " + fmt("%.3f", tables.pad_gain_data) + ", error " +
                                 fmt("%.3f", tables.pad_gain_error));
    session.command(set_line("cal", 1, vdd));

    // CLOCK PHASE
    // Stops sit at the end of a hold, where the decision has fully regenerated. A code changed
    // there has the next track phase, about 45 ps, to settle before its latch samples again.
    // The bench clock starts at a rising crossing, which a draw's clock buffers can hide at
    // t=0, so the crossing is looked for over a whole period.
    double phase_read = std::max(plan.cal_on, period + 10e-12);
    if (phase_read > plan.cal_on) session.advance(phase_read, transient);
    auto rises = hold_starts(phase_read > plan.cal_on ? read_waves(session) : opening, "ckdp", "ckdn", true, 0, phase_read);
    if (rises.empty()) throw std::runtime_error("latch clock does not toggle");
    double first_rise = rises.front();
    auto even_stop = [&](double after) {
        double n = std::ceil((after - first_rise - stop_delay) / period);
        return first_rise + n * period + stop_delay;
    };

    // TRIM SEARCHES WITH CAL ON
    std::vector<std::array<TrimSearch, sampling_latches>> searches(levels);
    std::vector<std::pair<double, double>> level_windows;
    double t = even_stop(plan.levels);
    for (size_t k = 0; k < levels; ++k) {
        auto& search = searches[k];

        // The second level moves each input toward the latches' thresholds at code 32 as the
        // first searches and the nominal shapes put them, which is where the calibration brings
        // the data input, by 10 to 40 mV. Its searches then cover 16 codes around the flips the
        // nominal shapes predict there, or all 64 when a first search found no flip.
        if (k == run.fe_levels.size()) {
            double data_input = 1e3 * (session.last("dinp") - session.last("dinn"));
            double error_input = 1e3 * (session.last("einp") - session.last("einn"));
            auto first_flip = [&](int latch) {
                const CodeTable& current = steered[de_dac + latch];
                int code = searches[0][latch].result();
                return code == dac_codes - 1 ? current[code] : 0.5 * (current[code] + current[code + 1]);
            };
            auto threshold_at_32 = [&](int latch) {
                const std::vector<Anchor>& shape = settings.nominal->anchors[latch];
                double input = is_data(latch) ? data_input : error_input;
                return input + interpolate(shape, steered[de_dac + latch][32]) - interpolate(shape, first_flip(latch));
            };
            auto move = [](double wanted) {
                double size = std::min(aim_most_mv, std::max(aim_least_mv, std::fabs(wanted)));
                return wanted < 0 ? -size : size;
            };
            double data_move = move(0.5 * (threshold_at_32(even_data) + threshold_at_32(odd_data)) - data_input);
            double error_move = move(0.5 * (threshold_at_32(even_error) + threshold_at_32(odd_error)) - error_input);
            run.fe_levels.push_back(nearest(fe_dac, run.fe_levels[0], data_move));
            run.dlev_levels.push_back(nearest(dlev_dac, run.dlev_levels[0], error_move));

            bool flipped = std::none_of(searches[0].begin(), searches[0].end(), [](const TrimSearch& first) { return first.saturated(); });
            for (int latch = 0; latch < sampling_latches && flipped; ++latch) {
                bool data = is_data(latch);
                Dac dac = data ? fe_dac : dlev_dac;
                const std::vector<int>& used = data ? run.fe_levels : run.dlev_levels;
                double slope = data ? settings.nominal->data_input.slope : settings.nominal->error_input.slope;
                double change = slope * (steered[dac][used[k]] - steered[dac][used[0]]);
                const std::vector<Anchor>& shape = settings.nominal->anchors[latch];
                double from = interpolate(shape, first_flip(latch));
                int predicted = 0;
                for (int code = 0; code < dac_codes; ++code)
                    if (interpolate(shape, steered[de_dac + latch][code]) - from < change) predicted = code;
                search[latch] = TrimSearch(search_window(predicted, window_bits), window_bits);
            }
        }
        int periods = level_periods(settings, search[0].bits());
        level_windows.push_back({t + period, t + (periods - 1) * period});
        for (int step = 0; step < periods; ++step) {
            if (step % settings.step_periods) continue;
            for (int half = 0; half < 2; ++half) {
                session.advance(t + step * period + half * period / 2, transient);
                bool even = half == 0;
                if (even && step == 0) {
                    fe_bus.set(session, run.fe_levels[k], vdd);
                    dlev_bus.set(session, run.dlev_levels[k], vdd);
                    session.note("level " + std::to_string(k) + ": fe_trim " + std::to_string(run.fe_levels[k]) +
                                 ", dlev " + std::to_string(run.dlev_levels[k]));
                }
                for (int latch = 0; latch < sampling_latches; ++latch) {
                    if (is_even(latch) != even) continue;
                    std::string node = latch_node[latch];
                    if (step > 0) search[latch].decide(session.last(node + "p") > session.last(node + "n") ? 1 : 0);
                    if (!search[latch].done()) trim_bus[latch].set(session, search[latch].trial(), vdd);
                }
            }
        }
        t += periods * period;
    }

    // TABLES
    {
        Waves waves = read_waves(session);
        std::array<std::vector<double>, sampling_latches> level_input;
        std::vector<double> data_x, data_y, error_x, error_y;
        for (size_t k = 0; k < levels; ++k) {
            for (int latch = 0; latch < sampling_latches; ++latch)
                level_input[latch].push_back(
                    mean_input(latch_samples(waves, latch, level_windows[k].first, level_windows[k].second)));
            data_x.push_back(steered[fe_dac][run.fe_levels[k]]);
            data_y.push_back(0.5 * (level_input[even_data][k] + level_input[odd_data][k]));
            error_x.push_back(steered[dlev_dac][run.dlev_levels[k]]);
            error_y.push_back(0.5 * (level_input[even_error][k] + level_input[odd_error][k]));
        }

        // Buffer outputs against the DAC currents: a line through the levels, or the nominal
        // slope through this draw's own first level.
        if (draw) {
            tables.data_input.slope = settings.nominal->data_input.slope;
            tables.error_input.slope = settings.nominal->error_input.slope;
            tables.data_input.intercept = data_y[0] - tables.data_input.slope * data_x[0];
            tables.error_input.intercept = error_y[0] - tables.error_input.slope * error_x[0];
        } else {
            tables.data_input = fit_line(data_x, data_y);
            tables.error_input = fit_line(error_x, error_y);
        }
        for (int code = 0; code < dac_codes; ++code) {
            tables.fe_trim_mv[code] = tables.data_input.slope * (steered[fe_dac][code] - steered[fe_dac][32]);
            tables.dlev_mv[code] = -tables.error_input.slope * (steered[dlev_dac][code] - steered[dlev_dac][0]);
        }
        tables.cal_data_mv = tables.data_input.intercept + tables.data_input.slope * steered[fe_dac][32];
        tables.cal_error_mv = tables.error_input.intercept + tables.error_input.slope * steered[dlev_dac][0];

        // Each flip gives an anchor; a search that ran into an end code gives none.
        for (int latch = 0; latch < sampling_latches; ++latch) {
            const CodeTable& current = steered[de_dac + latch];
            for (size_t k = 0; k < levels; ++k) {
                const TrimSearch& search = searches[k][latch];
                if (search.saturated()) continue;
                int code = search.result();
                tables.anchors[latch].push_back({0.5 * (current[code] + current[code + 1]), level_input[latch][k]});
            }
        }

        // Thresholds: through this draw's anchors, or the nominal shape moved onto them. A latch
        // that never flipped is moved onto the end code its search reached, which is a bound.
        for (int latch = 0; latch < sampling_latches; ++latch) {
            const CodeTable& current = steered[de_dac + latch];
            if (!draw) {
                tables.threshold_mv[latch] = threshold_table(tables.anchors[latch], current);
                continue;
            }
            // The draw's own anchors correct the nominal shape, by a shift with one anchor and by a
            // line through the corrections with two that give a slope.
            const std::vector<Anchor>& shape = settings.nominal->anchors[latch];
            std::vector<Anchor> corrections;
            for (const auto& anchor : tables.anchors[latch])
                corrections.push_back({anchor.current, anchor.input_mv - interpolate(shape, anchor.current)});
            if (corrections.empty()) {
                double bound = current[searches[0][latch].result()];
                corrections.push_back({bound, level_input[latch][0] - interpolate(shape, bound)});
            }
            // Anchors closer than a few codes give no slope of their own, and a pair whose slope
            // is outside half to twice the nominal one is taken for a misread flip.
            double least_apart = least_anchor_codes * (current[63] - current[0]) / 63;
            bool apart = false;
            for (const auto& a : tables.anchors[latch])
                for (const auto& b : tables.anchors[latch]) {
                    double nominal_change = interpolate(shape, b.current) - interpolate(shape, a.current);
                    double ratio = (b.input_mv - a.input_mv) / nominal_change;
                    if (std::fabs(a.current - b.current) >= least_apart && ratio > 0.5 && ratio < 2.0) apart = true;
                }
            double mean = 0;
            for (const auto& correction : corrections) mean += correction.input_mv / corrections.size();
            for (int code = 0; code < dac_codes; ++code) {
                double correction = apart ? interpolate(corrections, current[code]) : mean;
                tables.threshold_mv[latch][code] = interpolate(shape, current[code]) + correction;
            }
        }
    }
    if (!calibrate) {
        session.finish(stop_time);
        return run;
    }

    // CALIBRATION
    run.codes = calibrate(tables);
    run.calibrated = true;
    if (!settings.ramp) {
        session.finish(stop_time);
        return run;
    }
    const Codes& codes = run.codes;

    // RELEASE
    // The final codes go in as cal is released, at the stop after the last trial, so the input
    // is measured with cal off from here.
    double release_at = t;
    session.advance(release_at, transient);
    fe_bus.set(session, codes.fe_trim, vdd);
    dlev_bus.set(session, codes.dlev, vdd);
    for (int latch = 0; latch < sampling_latches; ++latch) trim_bus[latch].set(session, codes.trim[latch], vdd);
    session.command(set_line("cal", 0, vdd));
    double zero_at = release_at + release_periods * period;
    double ramp_at = zero_at + zero_periods * period;

    // RAMP
    // The pad jumps below the lowest flip the tables predict and then moves one step every half
    // period: down until every latch decides 0, up until every latch decides 1, and down again
    // until each has flipped both ways after the jump. A leg also ends where the latch inputs of
    // a path would have moved by the reach, and a latch whose table puts it far beyond the reach
    // is not waited for.
    double gain_data = tables.pad_gain_data, gain_error = tables.pad_gain_error;
    auto gain_of = [&](int latch) { return is_data(latch) ? gain_data : gain_error; };
    double step = 1e-3 * settings.ramp_step_mv / std::max(gain_data, gain_error);
    double reach = 1e-3 * settings.ramp_mv / std::min(gain_data, gain_error);
    std::array<int, sampling_latches> last{};
    std::array<bool, sampling_latches> rose{}, fell{}, seen{}, waited{};
    std::vector<double> predicted;
    for (int latch = 0; latch < sampling_latches; ++latch) {
        double input = is_data(latch) ? tables.cal_data_mv + tables.fe_trim_mv[codes.fe_trim]
                                      : tables.cal_error_mv - tables.dlev_mv[codes.dlev];
        double residual = input - tables.threshold_mv[latch][codes.trim[latch]];
        waited[latch] = std::fabs(residual) < settings.ramp_mv + wait_margin_mv;
        if (waited[latch]) predicted.push_back(1e-3 * -residual / gain_of(latch));
    }
    double level = ramp_start(predicted, 1e-3 * jump_margin_mv / std::max(gain_data, gain_error), reach);
    session.advance(ramp_at, transient);
    session.command("alter vramp dc = " + fmt("%.6e", level));

    int direction = -1, legs = 0, leg_stops = 0;
    double time = ramp_at;
    double flips_from = ramp_at;
    while (true) {
        time += period / 2;
        session.advance(time, transient);
        bool even = std::fabs(std::remainder(time - first_rise - stop_delay, period)) < period / 4;
        for (int latch = 0; latch < sampling_latches; ++latch) {
            if (is_even(latch) != even) continue;
            std::string node = latch_node[latch];
            int decision = session.last(node + "p") > session.last(node + "n") ? 1 : 0;
            if (seen[latch] && legs > 0 && decision != last[latch]) (decision ? rose : fell)[latch] = true;
            last[latch] = decision;
            seen[latch] = true;
        }
        ++leg_stops;
        if (!std::all_of(seen.begin(), seen.end(), [](bool value) { return value; })) continue;

        bool done = true, turn = true;
        for (int latch = 0; latch < sampling_latches; ++latch) {
            if (!waited[latch]) continue;
            bool beyond = 1e3 * direction * level * gain_of(latch) >= settings.ramp_mv;
            turn = turn && (last[latch] == (direction > 0 ? 1 : 0) || beyond);
            done = done && rose[latch] && fell[latch];
        }
        if (done) break;
        if (turn || leg_stops >= leg_limit(settings, gain_data, gain_error)) {
            if (legs == ramp_legs - 1) break;
            direction = -direction;
            ++legs;
            leg_stops = 0;
            // Flips count from the first up leg, which starts with every latch at 0.
            if (legs == 1) flips_from = time;
        }
        level += direction * step;
        session.command("alter vramp dc = " + fmt("%.6e", level));
    }

    session.advance(time + tail, transient);
    double end = session.now();
    std::string written = "wrdata " + corner.dir + "/" + name + ".txt";
    for (const char* node : saved_nodes) written += std::string(" v(") + node + ")";
    session.command("set wr_singlescale");
    session.command("set wr_vecnames");
    session.command(written);
    session.close();

    // RESIDUALS
    Waves waves = read_waves(session);
    // The flips are read at the pad and taken to the latch input with the pad gain at DC, so
    // neither the latch's kickback on its input nor the step response at the sampling instant
    // enters them.
    for (int latch = 0; latch < sampling_latches; ++latch) {
        Flips flips = find_flips(latch_samples(waves, latch, flips_from, end, true));
        Residual& residual = run.residuals[latch];
        residual = residual_from_pad(flips, gain_of(latch));
        residual.zero_input_mv = mean_input(latch_samples(waves, latch, zero_at, ramp_at));
    }
    return run;
}

// BAND SESSION
constexpr double band_step_mv = 0.8;        // ramp step at the data-latch input, one a clock period
constexpr double band_margin_mv = 6;        // first level below the lower predicted flip
constexpr double band_reach_mv = 30;        // farthest a leg moves the data-latch input
constexpr double band_settle = 300e-12;     // after the operating point and after each code change

BandRun run_band_session(const Corner& corner, const SessionSettings& settings, const std::vector<int>& codes,
                         const std::string& name) {
    if (!settings.nominal) throw std::runtime_error("band session: needs nominal tables");
    if (codes.empty()) throw std::runtime_error("band session: no codes");
    for (int code : codes)
        if (code < 0 || code >= dac_codes) throw std::runtime_error("band session: code outside 0..63");
    const Tables& nominal = *settings.nominal;
    double gain = nominal.pad_gain_data;
    if (!(gain > 0.05)) throw std::runtime_error("band session: pad gain too low");

    std::string header_path = corner.dir + "/" + name + ".header.spice";
    {
        std::ofstream header(header_path);
        if (!header) throw std::runtime_error("cannot write " + header_path);
        header << seeded_header(corner, settings);
    }
    std::string deck_path = corner.dir + "/" + name + ".sp";
    {
        std::ofstream deck(deck_path);
        if (!deck) throw std::runtime_error("cannot write " + deck_path);
        deck << session_deck(corner, settings, header_path);
    }

    double step = 1e-3 * band_step_mv / gain;
    double reach = 1e-3 * band_reach_mv / gain;
    int leg_limit = ramp_leg_stops(step, reach, 8);
    double stop_time = 2 * period + codes.size() * (band_settle + (3 * leg_limit + 4) * period);
    std::string transient = "tran 1p " + fmt("%.6e", stop_time) + " 0 " + fmt("%.3e", settings.max_step_ps * 1e-12);
    double vdd = corner.vdd;

    Session session(corner.dir + "/" + name + ".log");
    session.command("source " + deck_path);
    std::string saves = "save time";
    for (const char* node : saved_nodes) saves += std::string(" v(") + node + ")";
    session.command(saves);
    Bus even_bus(trim_prefix[even_data], 32), odd_bus(trim_prefix[odd_data], 32), fe_bus("fe", 32);

    // CLOCK PHASE
    session.advance(period + 10e-12, transient);
    auto rises = hold_starts(read_waves(session), "ckdp", "ckdn", true, 0, period + 10e-12);
    if (rises.empty()) throw std::runtime_error("latch clock does not toggle");
    double first_rise = rises.front();
    auto even_stop = [&](double after) {
        double n = std::ceil((after - first_rise - stop_delay) / period);
        return first_rise + n * period + stop_delay;
    };

    // LEGS AT EACH CODE
    // The level changes at an even stop, after the odd sampler's decision, so the even sampler
    // decides on it half a period later and the odd one a period later.
    BandRun run;
    run.codes = codes;
    run.step_mv = band_step_mv;
    std::vector<std::pair<double, double>> up_legs, down_legs;
    double time = even_stop(session.now());
    const int latches[2] = {even_data, odd_data};
    for (int code : codes) {
        session.advance(time, transient);
        even_bus.set(session, code, vdd);
        odd_bus.set(session, code, vdd);

        // fe_trim brings the data-latch input near the two flips, so the pad moves only a few mV
        // about zero, where the front end's gain is the nominal session's.
        double middle = 0.5 * (nominal.threshold_mv[even_data][code] + nominal.threshold_mv[odd_data][code]);
        int fe_code = 0;
        for (int trial = 0; trial < dac_codes; ++trial)
            if (std::fabs(nominal.cal_data_mv + nominal.fe_trim_mv[trial] - middle) <
                std::fabs(nominal.cal_data_mv + nominal.fe_trim_mv[fe_code] - middle))
                fe_code = trial;
        fe_bus.set(session, fe_code, vdd);
        double input_mv = nominal.cal_data_mv + nominal.fe_trim_mv[fe_code];
        double lowest = 1e9;
        for (int latch : latches) lowest = std::min(lowest, (nominal.threshold_mv[latch][code] - input_mv) / gain);
        double level = 1e-3 * (lowest - band_margin_mv / gain);
        session.command("alter vramp dc = " + fmt("%.6e", level));
        session.note("bands at code " + std::to_string(code) + ", fe_trim " + std::to_string(fe_code));
        time = even_stop(time + band_settle);

        int direction = -1, leg = 0, stops = 0;
        std::array<int, 2> last{{-1, -1}};
        double leg_start = time;
        while (true) {
            for (int half = 1; half <= 2; ++half) {
                session.advance(time + half * period / 2, transient);
                int index = half == 2 ? 0 : 1;  // the even sampler holds at the even stop
                std::string node = latch_node[latches[index]];
                last[index] = session.last(node + "p") > session.last(node + "n") ? 1 : 0;
            }
            time += period;
            ++stops;
            int wanted = direction > 0 ? 1 : 0;
            bool turn = last[0] == wanted && last[1] == wanted;
            if (turn || stops >= leg_limit) {
                if (leg == 1) up_legs.push_back({leg_start, time});
                if (leg == 2) down_legs.push_back({leg_start, time});
                if (!turn) session.note("leg " + std::to_string(leg) + " ended at its limit");
                if (leg == 2) break;
                direction = -direction;
                ++leg;
                stops = 0;
                leg_start = time;
            }
            level += direction * step;
            session.command("alter vramp dc = " + fmt("%.6e", level));
        }
    }
    session.advance(time + tail, transient);
    std::string written = "wrdata " + corner.dir + "/" + name + ".txt";
    for (const char* node : saved_nodes) written += std::string(" v(") + node + ")";
    session.command("set wr_singlescale");
    session.command("set wr_vecnames");
    session.command(written);
    session.close();

    // FLIPS
    Waves waves = read_waves(session);
    for (size_t k = 0; k < codes.size(); ++k) {
        std::array<Residual, 2> pair;
        for (int index = 0; index < 2; ++index) {
            // A leg that ended at its limit can be a single step long, and then holds no flip.
            auto leg_flips = [&](const std::pair<double, double>& leg) {
                auto samples = latch_samples(waves, latches[index], leg.first, leg.second, true);
                return samples.size() < 2 ? Flips{} : find_flips(samples);
            };
            Flips rising = leg_flips(up_legs[k]);
            Flips falling = leg_flips(down_legs[k]);
            Flips flips;
            flips.rising = rising.rising;
            flips.rising_mv = rising.rising_mv;
            flips.falling = falling.falling;
            flips.falling_mv = falling.falling_mv;
            pair[index] = residual_from_pad(flips, gain);
        }
        run.data.push_back(pair);
    }
    return run;
}

std::string read_file(const std::string& path) {
    std::ifstream in(path);
    if (!in) return "";
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

}  // namespace

namespace {

SeedRun session_process(const Corner& corner, const SessionSettings& settings, const Calibration& calibrate,
                        const std::string& name) {
    std::string result_path = corner.dir + "/" + name + ".result";
    std::string error_path = corner.dir + "/" + name + ".error";
    std::remove(result_path.c_str());
    std::remove(error_path.c_str());
    std::fflush(nullptr);

    pid_t child = fork();
    if (child < 0) throw std::runtime_error("fork failed");
    if (child == 0) {
        int status = 0;
        try {
            double start = cpu_seconds();
            SeedRun run = run_session(corner, settings, calibrate, name);
            run.cpu_s = cpu_seconds() - start;
            std::ofstream out(result_path);
            out << seed_run_text(run);
            if (!out) throw std::runtime_error("cannot write " + result_path);
        } catch (const std::exception& error) {
            std::ofstream out(error_path);
            out << error.what() << "\n";
            status = 1;
        }
        std::fflush(nullptr);
        _exit(status);
    }

    int status = 0;
    if (waitpid(child, &status, 0) != child) throw std::runtime_error("lost the session process of " + name);
    if (!WIFEXITED(status) || WEXITSTATUS(status) != 0) {
        std::string message = read_file(error_path);
        while (!message.empty() && message.back() == '\n') message.pop_back();
        throw std::runtime_error(name + ": " + (message.empty() ? "session process failed" : message));
    }
    std::string text = read_file(result_path);
    if (text.empty()) throw std::runtime_error(name + ": no result");
    return parse_seed_run(text);
}

}  // namespace

SeedRun measure_session(const Corner& corner, const SessionSettings& settings, const Calibration& calibrate,
                        const std::string& name) {
    if (settings.nodeset.empty()) return session_process(corner, settings, calibrate, name);

    // The nominal start helps most draws to an operating point and misleads a few, so a draw
    // that fails with it runs once more from scratch. A draw that fails both ways runs with the
    // nominal start and 1 nS node shunts, which draw under 1 nA a node against the 12.5 uA of
    // a DAC unit.
    try {
        return session_process(corner, settings, calibrate, name);
    } catch (const std::exception& first) {
        SessionSettings plain = settings;
        plain.nodeset.clear();
        try {
            SeedRun run = session_process(corner, plain, calibrate, name);
            run.start = 1;
            return run;
        } catch (const std::exception& second) {
            SessionSettings shunted = settings;
            shunted.shunt_ohms = retry_shunt_ohms;
            SeedRun run = session_process(corner, shunted, calibrate, name);
            run.start = 2;
            return run;
        }
    }
}

BandRun measure_bands(const Corner& corner, const SessionSettings& settings, const std::vector<int>& codes,
                      const std::string& name) {
    std::string result_path = corner.dir + "/" + name + ".result";
    std::string error_path = corner.dir + "/" + name + ".error";
    std::remove(result_path.c_str());
    std::remove(error_path.c_str());
    std::fflush(nullptr);

    pid_t child = fork();
    if (child < 0) throw std::runtime_error("fork failed");
    if (child == 0) {
        int status = 0;
        try {
            double start = cpu_seconds();
            BandRun run = run_band_session(corner, settings, codes, name);
            run.cpu_s = cpu_seconds() - start;
            std::ofstream out(result_path);
            out << band_run_text(run);
            if (!out) throw std::runtime_error("cannot write " + result_path);
        } catch (const std::exception& error) {
            std::ofstream out(error_path);
            out << error.what() << "\n";
            status = 1;
        }
        std::fflush(nullptr);
        _exit(status);
    }
    int status = 0;
    if (waitpid(child, &status, 0) != child) throw std::runtime_error("lost the session process of " + name);
    if (!WIFEXITED(status) || WEXITSTATUS(status) != 0) {
        std::string message = read_file(error_path);
        while (!message.empty() && message.back() == '\n') message.pop_back();
        throw std::runtime_error(name + ": " + (message.empty() ? "session process failed" : message));
    }
    std::string text = read_file(result_path);
    if (text.empty()) throw std::runtime_error(name + ": no result");
    return parse_band_run(text);
}

Tables measure_tables(const Corner& corner, const SessionSettings& settings) {
    SessionSettings merged = settings;
    merged.merged = true;
    return measure_session(corner, merged, nullptr, "tables_" + corner.name).tables;
}

// TEXT FORM
namespace {

void put(std::ostringstream& out, const std::string& key, const std::vector<double>& values) {
    out << key;
    char text[40];
    for (double value : values) {
        std::snprintf(text, sizeof text, " %.10g", value);
        out << text;
    }
    out << "\n";
}

template <size_t N>
std::vector<double> as_vector(const std::array<double, N>& values) {
    return std::vector<double>(values.begin(), values.end());
}

double number(const std::string& token, const std::string& key) {
    char* end = nullptr;
    double value = std::strtod(token.c_str(), &end);
    if (token.empty() || *end != '\0' || !std::isfinite(value))
        throw std::runtime_error("seed run: '" + token + "' in " + key + " is not a number");
    return value;
}

int whole(double value, const std::string& key) {
    if (value != std::floor(value)) throw std::runtime_error("seed run: " + key + " needs whole numbers");
    return (int)value;
}

}  // namespace

std::string seed_run_text(const SeedRun& run) {
    const Tables& tables = run.tables;
    std::ostringstream out;
    put(out, "fe_trim_mv", as_vector(tables.fe_trim_mv));
    put(out, "dlev_mv", as_vector(tables.dlev_mv));
    for (int latch = 0; latch < sampling_latches; ++latch)
        put(out, std::string("threshold_") + sampling_latch_names[latch] + "_mv", as_vector(tables.threshold_mv[latch]));
    put(out, "cal_data_mv", {tables.cal_data_mv});
    put(out, "cal_error_mv", {tables.cal_error_mv});
    for (int dac = 0; dac < dacs; ++dac) put(out, std::string("bits_") + dac_names[dac], as_vector(tables.bits[dac]));
    for (int latch = 0; latch < sampling_latches; ++latch) {
        std::vector<double> values;
        for (const auto& anchor : tables.anchors[latch]) {
            values.push_back(anchor.current);
            values.push_back(anchor.input_mv);
        }
        put(out, std::string("anchors_") + sampling_latch_names[latch], values);
    }
    put(out, "data_input", {tables.data_input.intercept, tables.data_input.slope});
    put(out, "error_input", {tables.error_input.intercept, tables.error_input.slope});
    put(out, "pad_gain", {tables.pad_gain_data, tables.pad_gain_error});
    if (!run.nodeset.empty()) out << "nodeset " << run.nodeset << "\n";
    put(out, "levels_fe", std::vector<double>(run.fe_levels.begin(), run.fe_levels.end()));
    put(out, "levels_dlev", std::vector<double>(run.dlev_levels.begin(), run.dlev_levels.end()));
    put(out, "calibrated", {run.calibrated ? 1.0 : 0.0});
    put(out, "start", {(double)run.start});
    const Codes& codes = run.codes;
    put(out, "codes", {(double)codes.fe_trim, (double)codes.dlev, (double)codes.trim[0], (double)codes.trim[1],
                       (double)codes.trim[2], (double)codes.trim[3], codes.cal_fail ? 1.0 : 0.0});
    for (int latch = 0; latch < sampling_latches; ++latch) {
        const Residual& r = run.residuals[latch];
        put(out, std::string("residual_") + sampling_latch_names[latch],
            {r.measured ? 1.0 : 0.0, r.residual_mv, r.rising_mv, r.falling_mv, r.zero_input_mv});
    }
    put(out, "cpu_s", {run.cpu_s});
    return out.str();
}

SeedRun parse_seed_run(const std::string& text) {
    SeedRun run;
    Tables& tables = run.tables;
    std::map<std::string, std::vector<double>> items;
    std::istringstream in(text);
    std::string line;
    while (std::getline(in, line)) {
        if (line.empty()) continue;
        std::istringstream words(line);
        std::string key, token;
        words >> key;
        if (key == "nodeset") {
            if (!run.nodeset.empty() || !(words >> run.nodeset) || (words >> token))
                throw std::runtime_error("seed run: bad nodeset line");
            continue;
        }
        std::vector<double> values;
        while (words >> token) values.push_back(number(token, key));
        if (items.count(key)) throw std::runtime_error("seed run: repeated " + key);
        items[key] = values;
    }

    auto take = [&](const std::string& key, size_t count) -> std::vector<double> {
        auto found = items.find(key);
        if (found == items.end()) throw std::runtime_error("seed run: missing " + key);
        if (count != (size_t)-1 && found->second.size() != count)
            throw std::runtime_error("seed run: " + key + " has " + std::to_string(found->second.size()) + " values, not " +
                                     std::to_string(count));
        std::vector<double> values = found->second;
        items.erase(found);
        return values;
    };
    auto fill = [&](const std::string& key, CodeTable& table) {
        auto values = take(key, dac_codes);
        std::copy(values.begin(), values.end(), table.begin());
    };

    fill("fe_trim_mv", tables.fe_trim_mv);
    fill("dlev_mv", tables.dlev_mv);
    for (int latch = 0; latch < sampling_latches; ++latch)
        fill(std::string("threshold_") + sampling_latch_names[latch] + "_mv", tables.threshold_mv[latch]);
    tables.cal_data_mv = take("cal_data_mv", 1)[0];
    tables.cal_error_mv = take("cal_error_mv", 1)[0];
    for (int dac = 0; dac < dacs; ++dac) {
        auto values = take(std::string("bits_") + dac_names[dac], 6);
        std::copy(values.begin(), values.end(), tables.bits[dac].begin());
    }
    for (int latch = 0; latch < sampling_latches; ++latch) {
        std::string key = std::string("anchors_") + sampling_latch_names[latch];
        auto values = take(key, (size_t)-1);
        if (values.size() % 2) throw std::runtime_error("seed run: " + key + " needs pairs");
        for (size_t i = 0; i < values.size(); i += 2) tables.anchors[latch].push_back({values[i], values[i + 1]});
    }
    auto data = take("data_input", 2);
    tables.data_input = {data[0], data[1]};
    auto error = take("error_input", 2);
    tables.error_input = {error[0], error[1]};
    auto gain = take("pad_gain", 2);
    tables.pad_gain_data = gain[0];
    tables.pad_gain_error = gain[1];
    for (double code : take("levels_fe", (size_t)-1)) run.fe_levels.push_back(whole(code, "levels_fe"));
    for (double code : take("levels_dlev", (size_t)-1)) run.dlev_levels.push_back(whole(code, "levels_dlev"));
    if (run.fe_levels.size() != run.dlev_levels.size()) throw std::runtime_error("seed run: level lists differ in length");
    run.calibrated = take("calibrated", 1)[0] != 0;
    run.start = whole(take("start", 1)[0], "start");
    if (run.start < 0 || run.start > 2) throw std::runtime_error("seed run: start outside 0..2");
    auto codes = take("codes", 7);
    run.codes.fe_trim = whole(codes[0], "codes");
    run.codes.dlev = whole(codes[1], "codes");
    for (int latch = 0; latch < sampling_latches; ++latch) run.codes.trim[latch] = whole(codes[2 + latch], "codes");
    run.codes.cal_fail = codes[6] != 0;
    for (int latch = 0; latch < sampling_latches; ++latch) {
        auto values = take(std::string("residual_") + sampling_latch_names[latch], 5);
        Residual& r = run.residuals[latch];
        r.measured = values[0] != 0;
        r.residual_mv = values[1];
        r.rising_mv = values[2];
        r.falling_mv = values[3];
        r.zero_input_mv = values[4];
    }
    run.cpu_s = take("cpu_s", 1)[0];
    if (!items.empty()) throw std::runtime_error("seed run: unknown key " + items.begin()->first);
    return run;
}

// One line a code: the code, then measured, rising and falling for the even and the odd sampler.
std::string band_run_text(const BandRun& run) {
    if (run.codes.size() != run.data.size()) throw std::runtime_error("band run: codes and bands differ in count");
    std::ostringstream out;
    for (size_t k = 0; k < run.codes.size(); ++k) {
        std::vector<double> values{(double)run.codes[k]};
        for (const Residual& r : run.data[k]) {
            values.push_back(r.measured ? 1.0 : 0.0);
            values.push_back(r.rising_mv);
            values.push_back(r.falling_mv);
        }
        put(out, "band", values);
    }
    put(out, "step_mv", {run.step_mv});
    put(out, "cpu_s", {run.cpu_s});
    return out.str();
}

BandRun parse_band_run(const std::string& text) {
    BandRun run;
    bool step = false, cpu = false;
    std::istringstream in(text);
    std::string line;
    while (std::getline(in, line)) {
        if (line.empty()) continue;
        std::istringstream words(line);
        std::string key, token;
        words >> key;
        std::vector<double> values;
        while (words >> token) values.push_back(number(token, key));
        if (key == "band") {
            if (values.size() != 7) throw std::runtime_error("band run: a band line needs 7 values");
            int code = whole(values[0], key);
            if (code < 0 || code >= dac_codes) throw std::runtime_error("band run: code outside 0..63");
            std::array<Residual, 2> pair;
            for (int index = 0; index < 2; ++index) {
                double flag = values[1 + 3 * index];
                if (flag != 0 && flag != 1) throw std::runtime_error("band run: measured is not 0 or 1");
                pair[index].measured = flag == 1;
                pair[index].rising_mv = values[2 + 3 * index];
                pair[index].falling_mv = values[3 + 3 * index];
                if (pair[index].measured) pair[index].residual_mv = -0.5 * (pair[index].rising_mv + pair[index].falling_mv);
            }
            run.codes.push_back(code);
            run.data.push_back(pair);
        } else if (key == "step_mv" || key == "cpu_s") {
            bool& seen = key == "step_mv" ? step : cpu;
            if (seen || values.size() != 1) throw std::runtime_error("band run: bad " + key + " line");
            seen = true;
            (key == "step_mv" ? run.step_mv : run.cpu_s) = values[0];
        } else {
            throw std::runtime_error("band run: unknown key " + key);
        }
    }
    if (run.codes.empty() || !step || !cpu) throw std::runtime_error("band run: incomplete");
    return run;
}

}
