#include "lane/spice.h"

#include <cctype>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>
#include <vector>
#include <unistd.h>

#include "meas/wave.h"

namespace lane {

static std::string required(const char* name) {
    const char* value = std::getenv(name);
    if (!value || !*value) throw std::runtime_error(std::string("missing environment ") + name);
    return value;
}

Corner corner_from_env() {
    Corner corner;
    corner.name = required("SIGNOFF_CORNER");
    corner.header = required("SIGNOFF_HEADER");
    corner.netlist = required("SIGNOFF_NETLIST");
    corner.dir = required("SIGNOFF_DIR");
    corner.vdd = std::stod(required("SIGNOFF_VDD"));
    char cwd[4096];
    if (!getcwd(cwd, sizeof cwd)) throw std::runtime_error("no working folder");
    corner.root = cwd;

    // MERGED CELLS
    // Each DAC bit is drawn as 2^b unit devices for their draws. Without draws they are one
    // device of 2^b, which cut the code walk at tt from 38.7 to 21.2 CPU s a 6 ns piece.
    std::ifstream served(corner.netlist);
    if (!served) throw std::runtime_error("cannot read " + corner.netlist);
    std::ostringstream text;
    text << served.rdbuf();
    corner.merged = corner.dir + "/cells_merged.spice";
    std::ofstream merged(corner.merged);
    merged << merge_parallel_devices(text.str());
    if (!merged) throw std::runtime_error("cannot write " + corner.merged);
    return corner;
}

// PARALLEL DEVICES
static std::string lowered(const std::string& text) {
    std::string low;
    for (char letter : text) low += (char)std::tolower((unsigned char)letter);
    return low;
}

static std::vector<std::string> words_of(const std::string& line) {
    std::istringstream in(line);
    std::vector<std::string> words;
    for (std::string word; in >> word;) words.push_back(word);
    return words;
}

// Nodes, model and parameters of a device line that may merge, or "" for any other line.
static std::string merge_key(const std::string& line, bool continued) {
    std::string body = line.substr(0, line.find(" $"));
    std::vector<std::string> words = words_of(body);
    if (continued || words.size() < 6 || (words[0][0] != 'N' && words[0][0] != 'n')) return "";
    std::string key;
    for (size_t index = 1; index < words.size(); ++index) {
        std::string word = lowered(words[index]);
        if (word.rfind("m=", 0) == 0) return "";
        key += " " + word;
    }
    return key;
}

std::string merge_parallel_devices(const std::string& netlist) {
    std::vector<std::string> lines;
    std::istringstream in(netlist);
    for (std::string line; std::getline(in, line);) lines.push_back(line);

    std::ostringstream out;
    size_t index = 0;
    while (index < lines.size()) {
        std::vector<std::string> words = words_of(lines[index]);
        std::string first = words.empty() ? "" : lowered(words[0]);
        if (first == ".ends") throw std::runtime_error("merge: .ends outside a subcircuit");
        if (first != ".subckt") {
            out << lines[index++] << "\n";
            continue;
        }

        // SUBCIRCUIT BODY
        size_t end = index + 1;
        for (; end < lines.size(); ++end) {
            std::vector<std::string> inner = words_of(lines[end]);
            std::string head = inner.empty() ? "" : lowered(inner[0]);
            if (head == ".subckt") throw std::runtime_error("merge: nested subcircuit in " + words[1]);
            if (head == ".ends") break;
        }
        if (end == lines.size()) throw std::runtime_error("merge: subcircuit " + words[1] + " left open");
        std::map<std::string, int> counts;
        std::vector<std::string> keys(end, "");
        for (size_t line = index + 1; line < end; ++line) {
            bool continued = line + 1 < end && !lines[line + 1].empty() && lines[line + 1][0] == '+';
            keys[line] = merge_key(lines[line], continued);
            if (!keys[line].empty()) ++counts[keys[line]];
        }
        out << lines[index] << "\n";
        std::set<std::string> written;
        for (size_t line = index + 1; line < end; ++line) {
            const std::string& key = keys[line];
            if (key.empty() || counts[key] == 1) {
                out << lines[line] << "\n";
            } else if (written.insert(key).second) {
                out << lines[line].substr(0, lines[line].find(" $")) << " m=" << counts[key] << "\n";
            }
        }
        out << lines[end] << "\n";
        index = end + 1;
    }
    return out.str();
}

std::string without_transient_op(const std::string& deck) {
    size_t control = deck.find("\n.control\n");
    if (control == std::string::npos) throw std::runtime_error("transient op: the deck has no control block");
    size_t after = control + std::string("\n.control\n").size();
    return deck.substr(0, after) + "optran 1 1 1 0 1e-6 0\n" + deck.substr(after);
}

// ngspice's last fallback for an operating point, a transient from zero, never reached this
// lane's point and cost a failing deck up to 45 CPU s before the temperature walk, which finds
// the point in seconds. Every batch deck runs without it.
static void write_deck(const std::string& dir, const std::string& name, const std::string& deck) {
    std::string deck_path = dir + "/" + name + ".sp";
    std::ofstream out(deck_path);
    if (!out) throw std::runtime_error("cannot write " + deck_path);
    out << without_transient_op(deck);
}

// A hold (.ic) on a node the circuit lacks is dropped with a warning only, and the deck then
// solves a different start without a sign. A dropped nodeset is let pass, because the
// nodesets of a temperature walk are only a first guess.
bool log_line_fails(const std::string& line) {
    return line.rfind("Error", 0) == 0 || line.find("aborted") != std::string::npos ||
           line.find("Timestep too small") != std::string::npos || line.find("is not a valid") != std::string::npos ||
           line.find("Unable to find definition") != std::string::npos ||
           line.find("IC on non-existent node") != std::string::npos;
}

static void check_log(const std::string& dir, const std::string& name) {
    std::string deck_path = dir + "/" + name + ".sp";
    std::string log_path = dir + "/" + name + ".log";
    std::ifstream log(log_path);
    if (!log) throw std::runtime_error("no log " + log_path);
    std::string line;
    bool done = false;
    while (std::getline(log, line)) {
        if (line.find("ANALYSIS DONE") != std::string::npos && line.find("echo") == std::string::npos)
            done = true;
        if (log_line_fails(line))
            throw std::runtime_error("ngspice: '" + line + "' in " + log_path);
    }
    if (!done) throw std::runtime_error("ngspice did not finish " + deck_path);
}

static void run_checked(const std::string& dir, const std::string& name, const std::string& deck) {
    write_deck(dir, name, deck);
    std::string command = "cd '" + dir + "' && ngspice -b '" + name + ".sp' > '" + name + ".log' 2>&1";
    if (std::system(command.c_str()) != 0)
        throw std::runtime_error("ngspice failed on " + dir + "/" + name + ".sp");
    check_log(dir, name);
}

static bool operating_point_failed(const std::string& dir, const std::string& name) {
    std::ifstream log(dir + "/" + name + ".log");
    std::string line;
    while (std::getline(log, line))
        if (line.find("operating point could not be simulated") != std::string::npos) return true;
    return false;
}

// OPERATING POINT BY A TEMPERATURE WALK
// With fast devices at 0.665 V and 65 C or more, and with slow devices at -5 C and 0.735 V,
// neither gmin nor source stepping reaches the lane's operating point from zero, and ngspice's
// transient fallback ends in a collapsed time step with every node NaN. The circuit has one
// smooth solution there, which a DC sweep of temperature follows from a temperature where
// source stepping finds it. Which temperature that is changes with the corner and the circuit,
// so 25 C, -5 C and 85 C are tried in turn.
static void retry_from_walk(const std::string& dir, const std::string& name, const std::string& deck,
                            const std::runtime_error& error) {
    if (!operating_point_failed(dir, name) || deck.find("\n.nodeset") != std::string::npos) throw error;
    double temperature = deck_temperature(deck);
    std::string walk = name + "_walk";
    for (double start : {25.0, -5.0, 85.0}) {
        if (std::fabs(start - temperature) < 1e-9) continue;
        try {
            run_checked(dir, walk, temperature_walk(deck, start, temperature, walk + ".txt"));
        } catch (const std::runtime_error&) {
            continue;
        }
        std::printf("ngspice: operating point of %s walked from %.0f C to %.0f C\n", name.c_str(), start, temperature);
        std::fflush(stdout);
        run_checked(dir, name, with_nodesets(deck, walk_end(dir + "/" + walk + ".txt", temperature)));
        return;
    }

    // With the back end's kit flip-flops the walk's own start can fail at every temperature (the
    // lane's latency deck at ff, -5 C and resistors 15% high). 10 nS on every node in place of
    // the deck's own shunts lets dynamic gmin stepping reach the corner's point, which then
    // seeds the deck with its own shunts. The sweep takes one more degree only because a
    // written sweep needs two rows.
    std::string shunted = name + "_shunted";
    try {
        std::string seed_deck = temperature_walk(with_shunts(deck, 1e8), temperature, temperature + 1, shunted + ".txt");
        run_checked(dir, shunted, seed_deck);
    } catch (const std::runtime_error&) {
        throw std::runtime_error(std::string(error.what()) + ", and no temperature walk reached it");
    }
    std::printf("ngspice: operating point of %s found with 10 nS node shunts\n", name.c_str());
    std::fflush(stdout);
    run_checked(dir, name, with_nodesets(deck, walk_end(dir + "/" + shunted + ".txt", temperature)));
}

void run_ngspice(const std::string& dir, const std::string& name, const std::string& deck) {
    try {
        run_checked(dir, name, deck);
    } catch (const std::runtime_error& error) {
        retry_from_walk(dir, name, deck, error);
    }
}

void run_ngspice_batch(const std::string& dir, const std::vector<std::string>& names,
                       const std::vector<std::string>& decks, int jobs) {
    if (names.size() != decks.size() || names.empty()) throw std::runtime_error("ngspice batch: bad list");
    std::string list;
    for (size_t i = 0; i < names.size(); ++i) {
        write_deck(dir, names[i], decks[i]);
        list += names[i] + "\n";
    }
    std::string command = "cd '" + dir + "' && printf '" + list + "' | xargs -P " + std::to_string(jobs) +
                          " -I{} sh -c 'ngspice -b {}.sp > {}.log 2>&1'";
    // The exit status is left aside, because each log is checked below and a deck whose
    // operating point failed gets its retry there.
    int status = std::system(command.c_str());
    (void)status;
    for (size_t i = 0; i < names.size(); ++i) {
        try {
            check_log(dir, names[i]);
        } catch (const std::runtime_error& error) {
            retry_from_walk(dir, names[i], decks[i], error);
        }
    }
}

// TEMPERATURE WALK
static bool read_temp_line(const std::string& line, double& value) {
    if (line.compare(0, 6, ".temp ") != 0) return false;
    std::string text = line.substr(6);
    while (!text.empty() && std::isspace((unsigned char)text.back())) text.pop_back();
    char* end = nullptr;
    value = std::strtod(text.c_str(), &end);
    if (text.empty() || *end != '\0' || !std::isfinite(value)) throw std::runtime_error("cannot read '" + line + "'");
    return true;
}

double deck_temperature(const std::string& deck) {
    std::istringstream lines(deck);
    std::string line;
    double value = 0;
    while (std::getline(lines, line)) {
        if (read_temp_line(line, value)) return value;
        if (line.compare(0, 9, ".include ") != 0) continue;
        std::string path = line.substr(9);
        std::ifstream included(path);
        if (!included) throw std::runtime_error("cannot open " + path);
        std::string inner;
        while (std::getline(included, inner))
            if (read_temp_line(inner, value)) return value;
    }
    throw std::runtime_error("no .temp line in the deck or its includes");
}

std::string temperature_walk(const std::string& deck, double start, double temperature, const std::string& out) {
    size_t control = deck.find("\n.control\n");
    if (control == std::string::npos) throw std::runtime_error("temperature walk: the deck has no control block");
    int steps = (int)std::ceil(std::fabs(temperature - start) / 5.0 - 1e-9);
    if (steps < 1) throw std::runtime_error("temperature walk: nowhere to walk");
    char sweep[160];
    std::snprintf(sweep, sizeof sweep, "dc temp %.6g %.6g %.9g\n", start, temperature, (temperature - start) / steps);
    return deck.substr(0, control + 1) + ".control\n" + sweep +
           "set wr_singlescale\nset wr_vecnames\noption numdgt=10\n"
           "wrdata " + out + " all\n"
           "echo ANALYSIS DONE\n"
           ".endc\n.end\n";
}

std::map<std::string, double> walk_end(const std::string& path, double temperature) {
    meas::Wave walk = meas::read_wrdata(path);
    size_t row = walk.scale.size();
    for (size_t i = 0; i < walk.scale.size(); ++i)
        if (std::fabs(walk.scale[i] - temperature) < 1e-6) row = i;
    if (row == walk.scale.size())
        throw std::runtime_error(path + ": the walk never reaches " + std::to_string(temperature) + " C");
    std::map<std::string, double> nodes;
    for (size_t i = 0; i < walk.names.size(); ++i) {
        const std::string& name = walk.names[i];
        if (name.find_first_of("#@()") != std::string::npos || name.find("-sweep") != std::string::npos) continue;
        double value = walk.cols[i][row];
        if (!std::isfinite(value)) throw std::runtime_error(path + ": " + name + " is not a number at the end");
        nodes[name] = value;
    }
    if (nodes.empty()) throw std::runtime_error(path + ": no node voltages");
    return nodes;
}

std::string with_shunts(const std::string& deck, double ohms) {
    char value[32];
    std::snprintf(value, sizeof value, "%.6g", ohms);
    std::istringstream lines(deck);
    std::ostringstream out;
    std::string line;
    bool found = false;
    while (std::getline(lines, line)) {
        size_t at = line.rfind(".option", 0) == 0 ? line.find("rshunt=") : std::string::npos;
        if (at != std::string::npos) {
            size_t end = line.find_first_of(" \t", at);
            line = line.substr(0, at) + "rshunt=" + value + (end == std::string::npos ? "" : line.substr(end));
            found = true;
        }
        out << line << "\n";
    }
    if (!found) throw std::runtime_error("shunts: the deck sets no rshunt");
    return out.str();
}

std::string with_nodesets(const std::string& deck, const std::map<std::string, double>& nodes) {
    size_t control = deck.find("\n.control\n");
    if (control == std::string::npos) throw std::runtime_error("nodesets: the deck has no control block");
    std::ostringstream lines;
    for (const auto& node : nodes) {
        char value[32];
        std::snprintf(value, sizeof value, "%.9e", node.second);
        lines << ".nodeset v(" << node.first << ")=" << value << "\n";
    }
    return deck.substr(0, control + 1) + lines.str() + deck.substr(control + 1);
}

int search_jobs() {
    int jobs = 4;
    if (const char* text = std::getenv("LANE_JOBS")) jobs = std::atoi(text);
    long cores = sysconf(_SC_NPROCESSORS_ONLN);
    if (cores > 0 && jobs > cores) jobs = (int)cores;
    return jobs < 1 ? 1 : jobs;
}

}
