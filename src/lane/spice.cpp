#include "lane/spice.h"

#include <cstdlib>
#include <fstream>
#include <sstream>
#include <stdexcept>
#include <unistd.h>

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
    return corner;
}

static void write_deck(const std::string& dir, const std::string& name, const std::string& deck) {
    std::string deck_path = dir + "/" + name + ".sp";
    std::ofstream out(deck_path);
    if (!out) throw std::runtime_error("cannot write " + deck_path);
    out << deck;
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
        bool bad = line.rfind("Error", 0) == 0 || line.find("aborted") != std::string::npos ||
                   line.find("Timestep too small") != std::string::npos ||
                   line.find("is not a valid") != std::string::npos ||
                   line.find("Unable to find definition") != std::string::npos;
        if (bad)
            throw std::runtime_error("ngspice: '" + line + "' in " + log_path);
    }
    if (!done) throw std::runtime_error("ngspice did not finish " + deck_path);
}

void run_ngspice(const std::string& dir, const std::string& name, const std::string& deck) {
    write_deck(dir, name, deck);
    std::string command = "cd '" + dir + "' && ngspice -b '" + name + ".sp' > '" + name + ".log' 2>&1";
    if (std::system(command.c_str()) != 0)
        throw std::runtime_error("ngspice failed on " + dir + "/" + name + ".sp");
    check_log(dir, name);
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
    if (std::system(command.c_str()) != 0) throw std::runtime_error("ngspice failed in a batch in " + dir);
    for (const auto& name : names) check_log(dir, name);
}

int search_jobs() {
    int jobs = 4;
    if (const char* text = std::getenv("LANE_JOBS")) jobs = std::atoi(text);
    long cores = sysconf(_SC_NPROCESSORS_ONLN);
    if (cores > 0 && jobs > cores) jobs = (int)cores;
    return jobs < 1 ? 1 : jobs;
}

}
