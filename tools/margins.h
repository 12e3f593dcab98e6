#pragma once
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <istream>
#include <map>
#include <regex>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

namespace margins {

// NUMBERS
inline bool parse_number(const std::string& text, double& value) {
    if (text.empty()) return false;
    char* end = nullptr;
    value = std::strtod(text.c_str(), &end);
    return end && *end == '\0' && std::isfinite(value);
}

inline double number(const std::string& text, const std::string& where) {
    double value = 0;
    if (!parse_number(text, value)) throw std::runtime_error(where + ": '" + text + "' is not a number");
    return value;
}

// Digits after the point of a printed figure, so a change keeps the precision of its inputs.
inline int decimals(const std::string& text) {
    size_t point = text.find('.');
    if (point == std::string::npos || text.find_first_of("eE") != std::string::npos) return 0;
    return (int)(text.size() - point - 1);
}

inline std::string fixed(double value, int places) {
    char text[64];
    std::snprintf(text, sizeof text, "%.*f", places, value);
    std::string result = text;
    if (result.find_first_not_of("-0.") == std::string::npos && result[0] == '-') result.erase(0, 1);
    return result;
}

// NAME = VALUE LINES
// The benches print their figures as "name = value" on lines of their own, and run.txt uses the
// same form. A name printed twice keeps its last value.
inline std::map<std::string, std::string> read_pairs(std::istream& in) {
    static const std::regex line_form(R"(^([a-z][a-z0-9_]*) = (\S+)\s*$)");
    std::map<std::string, std::string> pairs;
    std::string line;
    std::smatch match;
    while (std::getline(in, line))
        if (std::regex_match(line, match, line_form)) pairs[match[1]] = match[2];
    return pairs;
}

inline std::string text_of(const std::map<std::string, std::string>& pairs, const std::string& name,
                           const std::string& where) {
    auto found = pairs.find(name);
    if (found == pairs.end()) throw std::runtime_error(where + ": no " + name);
    return found->second;
}

// LIMITS
struct Limit {
    std::string name, about, figure, unit, reason;
    bool has_min = false, has_max = false, stretch = false;
    double min = 0, max = 0;
    std::vector<std::string> corners;  // empty: every corner
    std::map<std::string, double> at;  // parameters the row is judged at

    std::string bench() const { return figure.substr(0, figure.find('.')); }
    std::string name_in_bench() const { return figure.substr(figure.find('.') + 1); }
    bool judges(const std::string& corner) const {
        return corners.empty() || std::find(corners.begin(), corners.end(), corner) != corners.end();
    }
    bool met(double value) const { return (!has_min || value >= min) && (!has_max || value <= max); }
};

inline std::string unquote(const std::string& text, const std::string& where) {
    if (text.size() < 2 || text.front() != '"' || text.back() != '"') throw std::runtime_error(where + ": not a string");
    return text.substr(1, text.size() - 2);
}

inline std::string trim(const std::string& text) {
    size_t first = text.find_first_not_of(" \t");
    if (first == std::string::npos) return "";
    return text.substr(first, text.find_last_not_of(" \t") - first + 1);
}

// A comment starts at a '#' outside quotes.
inline std::string strip_comment(const std::string& line) {
    bool quoted = false;
    for (size_t i = 0; i < line.size(); ++i) {
        if (line[i] == '"') quoted = !quoted;
        if (line[i] == '#' && !quoted) return line.substr(0, i);
    }
    return line;
}

// Only the [[spec]] tables are read, and of their keys only those the document uses.
inline std::vector<Limit> read_limits(std::istream& in) {
    std::vector<Limit> limits;
    bool in_spec = false;
    std::string line;
    int number_of_line = 0;
    while (std::getline(in, line)) {
        ++number_of_line;
        std::string where = "limits line " + std::to_string(number_of_line);
        line = trim(strip_comment(line));
        if (line.empty()) continue;
        if (line[0] == '[') {
            in_spec = line == "[[spec]]";
            if (in_spec) limits.emplace_back();
            continue;
        }
        if (!in_spec) continue;
        size_t equals = line.find('=');
        if (equals == std::string::npos) throw std::runtime_error(where + ": no '='");
        std::string key = trim(line.substr(0, equals)), value = trim(line.substr(equals + 1));
        Limit& limit = limits.back();
        if (key == "name") limit.name = unquote(value, where);
        else if (key == "about") limit.about = unquote(value, where);
        else if (key == "figure") limit.figure = unquote(value, where);
        else if (key == "unit") limit.unit = unquote(value, where);
        else if (key == "reason") limit.reason = unquote(value, where);
        else if (key == "stretch") limit.stretch = value == "true";
        else if (key == "min") limit.has_min = true, limit.min = number(value, where);
        else if (key == "max") limit.has_max = true, limit.max = number(value, where);
        else if (key == "corners") {
            if (value.size() < 2 || value.front() != '[' || value.back() != ']') throw std::runtime_error(where + ": corners");
            std::stringstream items(value.substr(1, value.size() - 2));
            std::string item;
            while (std::getline(items, item, ','))
                if (!trim(item).empty()) limit.corners.push_back(unquote(trim(item), where));
        } else if (key == "at") {
            if (value.size() < 2 || value.front() != '{' || value.back() != '}') throw std::runtime_error(where + ": at");
            std::stringstream items(value.substr(1, value.size() - 2));
            std::string item;
            while (std::getline(items, item, ',')) {
                size_t inner = item.find('=');
                if (inner == std::string::npos) throw std::runtime_error(where + ": at");
                limit.at[trim(item.substr(0, inner))] = number(trim(item.substr(inner + 1)), where);
            }
        }
    }
    for (const auto& limit : limits)
        if (limit.name.empty() || limit.figure.find('.') == std::string::npos)
            throw std::runtime_error("limits: a spec row without a name or a bench figure");
    return limits;
}

inline const Limit& find_limit(const std::vector<Limit>& limits, const std::string& name) {
    for (const auto& limit : limits)
        if (limit.name == name) return limit;
    throw std::runtime_error("limits: no row " + name);
}

// RUNS
// One signoff run of one bench at one corner and one wire load, kept in LOAD/BENCH.CORNER.
struct Run {
    std::string load, bench, corner, cwire, commit, started, finished, folder;
    int status = 0, inputs_modified = 0;
    std::map<std::string, std::string> figures;

    double cwire_farad() const { return number(cwire, folder + " cwire"); }
    std::string short_commit() const { return commit.substr(0, 7); }
    std::string source() const {
        if (bench == "model") return "model";
        return "schematic";
    }
    std::string figure_text(const std::string& name) const {
        auto found = figures.find(name);
        if (found == figures.end()) throw std::runtime_error(folder + ": the bench printed no " + name);
        number(found->second, folder + " " + name);
        return found->second;
    }
    double figure(const std::string& name) const { return number(figure_text(name), folder + " " + name); }
};

inline std::map<std::string, std::string> read_pairs_file(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error("cannot read " + path);
    return read_pairs(in);
}

inline bool readable(const std::string& path) { return (bool)std::ifstream(path); }

// Command benches log to command.log, deck benches to run.log, in SPEC/BENCH/CORNER_cwire_VALUE.
inline Run read_run(const std::string& root, const std::string& load, const std::string& bench,
                    const std::string& corner) {
    Run run;
    run.load = load;
    run.bench = bench;
    run.corner = corner;
    run.folder = root + "/" + load + "/" + bench + "." + corner;
    std::string record = run.folder + "/run.txt";
    if (!readable(record)) throw std::runtime_error("missing run " + run.folder + " (no run.txt)");
    auto fields = read_pairs_file(record);
    if (text_of(fields, "bench", record) != bench || text_of(fields, "corner", record) != corner)
        throw std::runtime_error(record + ": names another bench or corner");
    run.cwire = text_of(fields, "cwire", record);
    run.cwire_farad();
    run.commit = text_of(fields, "commit", record);
    if (run.commit.size() != 40) throw std::runtime_error(record + ": commit '" + run.commit + "'");
    run.started = text_of(fields, "started", record);
    run.finished = text_of(fields, "finished", record);
    run.status = (int)number(text_of(fields, "status", record), record + " status");
    run.inputs_modified = (int)number(text_of(fields, "bench_inputs_modified", record), record);

    std::string logs = run.folder + "/spec/" + bench + "/" + corner + "_cwire_" + run.cwire;
    std::string log = logs + "/command.log";
    if (!readable(log)) log = logs + "/run.log";
    if (!readable(log)) throw std::runtime_error("missing log of " + run.folder + " in " + logs);
    run.figures = read_pairs_file(log);
    return run;
}

// MARGINS
// Each margin is a row of the limits, or a figure without a row. Run-size rows (bits, seeds,
// codes, phases) are listed with their margin and left out of the plot.
struct Margin {
    std::string group;
    std::string row;      // limits row, empty for a figure without a row
    std::string figure;   // bench.name, used when row is empty
    std::string about;    // used when row is empty
    bool plotted;
};

inline std::vector<Margin> lane_margins() {
    return {
        {"Data path", "eye_height", "", "", true},
        {"Data path", "eye_width", "", "", true},
        {"Data path", "eye_height_wire2x", "", "", false},
        {"Data path", "prbs7_load", "", "", false},
        {"Data path", "prbs7_load_bits", "", "", false},
        {"Data path", "prbs7_tt", "", "", false},
        {"Data path", "prbs7_tt_bits", "", "", false},
        {"Front end", "ctle_peaking_low", "", "", true},
        {"Front end", "ctle_peaking_high", "", "", true},
        {"Front end", "", "ctle.gain_8g_top", "gain from the pad to the data-latch input at 8 GHz, code with the most peaking (transistors)", false},
        {"Offset and threshold", "offset_residual", "", "", true},
        {"Offset and threshold", "offset_seeds", "", "", false},
        {"Offset and threshold", "trim_range", "", "", true},
        {"Offset and threshold", "threshold_range", "", "", true},
        {"Offset and threshold", "offset_raw", "", "", false},
        {"Clock path", "pi_inl", "", "", true},
        {"Clock path", "pi_slips", "", "", false},
        {"Clock path", "pi_monotonic", "", "", false},
        {"Clock path", "pi_codes", "", "", false},
        {"Latch pairs", "pair_density_low", "", "", true},
        {"Latch pairs", "pair_density_high", "", "", true},
        {"Energy", "energy", "", "", true},
        {"Model", "cdr_lock", "", "", true},
        {"Model", "cdr_start_phases", "", "", false},
        {"Model", "prbs31_errors", "", "", false},
        {"Model", "prbs31_bits", "", "", false},
        {"Model", "margin_1e12", "", "", true},
        {"Model", "model_agreement", "", "", true},
    };
}

// A margin with its row, or a row made up for a figure that has none.
inline Limit limit_of(const Margin& margin, const std::vector<Limit>& limits) {
    if (!margin.row.empty()) return find_limit(limits, margin.row);
    Limit bare;
    bare.name = margin.figure.substr(margin.figure.find('.') + 1);
    bare.figure = margin.figure;
    bare.about = margin.about;
    return bare;
}

inline bool has_limit(const Limit& limit) { return limit.has_min || limit.has_max; }

// A row with `at` is judged only in runs at those parameters. cwire is the one this study sets.
inline bool judged(const Limit& limit, const Run& run) {
    if (!has_limit(limit) || !limit.judges(run.corner)) return false;
    for (const auto& parameter : limit.at) {
        if (parameter.first != "cwire") return false;
        if (std::fabs(run.cwire_farad() - parameter.second) > 1e-3 * std::fabs(parameter.second)) return false;
    }
    return true;
}

inline std::string source_of(const Limit& limit, const Run& run) {
    for (const char* figure : {".eye_height_error_pct", ".model_eye_height_mv"}) {
        std::string suffix = figure;
        if (limit.figure.size() > suffix.size() &&
            limit.figure.compare(limit.figure.size() - suffix.size(), suffix.size(), suffix) == 0)
            return "model against schematic";
    }
    return run.source();
}

// Signed distance to the limit as a share of it, positive when met. Rows at zero have no scale.
inline double headroom(const Limit& limit, double value) {
    if (limit.has_min && limit.min != 0) return (value - limit.min) / std::fabs(limit.min);
    if (limit.has_max && limit.max != 0) return (limit.max - value) / std::fabs(limit.max);
    throw std::runtime_error(limit.name + ": no nonzero limit to scale a headroom by");
}

inline std::string limit_text(const Limit& limit) {
    std::string unit = limit.unit.empty() ? "" : " " + limit.unit;
    auto plain = [](double value) {
        char text[32];
        std::snprintf(text, sizeof text, "%g", value);
        return std::string(text);
    };
    std::string text;
    if (limit.has_min && limit.has_max) text = plain(limit.min) + " to " + plain(limit.max) + unit;
    else if (limit.has_min) text = "at least " + plain(limit.min) + unit;
    else if (limit.has_max) text = "at most " + plain(limit.max) + unit;
    else text = limit.stretch ? "stretch, no limit set" : "no limit row";
    if (has_limit(limit) && limit.stretch) text += " (stretch)";
    return text;
}

// 2x against 1x, with the precision the benches printed.
inline std::string change_text(const std::string& before, const std::string& after) {
    double from = number(before, "change"), to = number(after, "change");
    int places = std::max(decimals(before), decimals(after));
    std::string text = fixed(to - from, places);
    if (text[0] != '-') text = "+" + text;
    if (from != 0 && to * from > 0)
        text += std::string(" (") + (to >= from ? "+" : "-") + fixed(100.0 * std::fabs(to - from) / std::fabs(from), 1) + "%)";
    return text;
}

// STUDY
struct Study {
    std::vector<std::string> loads = {"1x", "2x"};
    std::vector<std::string> corners = {"tt", "ss_hot", "ss_cold", "ff_cold"};
    std::map<std::string, Run> runs;  // by LOAD/BENCH.CORNER

    const Run& run(const std::string& load, const std::string& bench, const std::string& corner) const {
        auto found = runs.find(load + "/" + bench + "." + corner);
        if (found == runs.end()) throw std::runtime_error("missing run " + load + "/" + bench + "." + corner);
        return found->second;
    }
};

inline std::vector<std::string> study_benches(const std::vector<Limit>& limits) {
    std::vector<std::string> benches;
    for (const auto& margin : lane_margins()) {
        std::string bench = limit_of(margin, limits).bench();
        if (std::find(benches.begin(), benches.end(), bench) == benches.end()) benches.push_back(bench);
    }
    return benches;
}

// Every run must exist, and each load must hold one wire load, the second twice the first.
inline Study read_study(const std::string& root, const std::vector<Limit>& limits) {
    Study study;
    for (const auto& load : study.loads)
        for (const auto& bench : study_benches(limits))
            for (const auto& corner : study.corners)
                study.runs[load + "/" + bench + "." + corner] = read_run(root, load, bench, corner);
    std::map<std::string, double> cwire;
    for (const auto& entry : study.runs) {
        const Run& run = entry.second;
        auto found = cwire.find(run.load);
        if (found == cwire.end()) cwire[run.load] = run.cwire_farad();
        else if (std::fabs(found->second - run.cwire_farad()) > 1e-3 * found->second)
            throw std::runtime_error(run.folder + ": cwire " + run.cwire + " differs from the other " + run.load + " runs");
    }
    if (std::fabs(cwire["2x"] - 2 * cwire["1x"]) > 1e-3 * cwire["1x"])
        throw std::runtime_error("the 2x runs do not carry twice the wire load of the 1x runs");
    return study;
}

inline std::string femtofarad(const Run& run) { return fixed(run.cwire_farad() * 1e15, 2) + " fF"; }

// DOCUMENT
inline std::string join_corners(const std::vector<std::string>& corners) {
    std::string text;
    for (size_t i = 0; i < corners.size(); ++i)
        text += (i == 0 ? "" : i + 1 == corners.size() ? " and " : ", ") + corners[i];
    return text;
}

inline std::string status_text(const Limit& limit, const Run& run, double value) {
    if (!judged(limit, run)) return "not judged";
    return limit.met(value) ? "met" : "**not met**";
}

struct Miss {
    std::string row, corner, load, value, limit;
    bool stretch;
};

inline std::vector<Miss> misses(const Study& study, const std::vector<Limit>& limits) {
    std::vector<Miss> list;
    for (const auto& margin : lane_margins()) {
        Limit limit = limit_of(margin, limits);
        for (const auto& load : study.loads)
            for (const auto& corner : study.corners) {
                const Run& run = study.run(load, limit.bench(), corner);
                double value = run.figure(limit.name_in_bench());
                if (judged(limit, run) && !limit.met(value))
                    list.push_back({limit.name, corner, load, run.figure_text(limit.name_in_bench()), limit_text(limit),
                                    limit.stretch});
            }
    }
    return list;
}

inline std::string header_line() {
    return "<!-- Generated by tools/margins.cpp (make margins) from the runs under build/margins and the notes "
           "in tools/margins.notes.md; edit those, not this file. -->";
}

inline std::string document(const Study& study, const std::vector<Limit>& limits, const std::string& notes) {
    const Run& first_1x = study.run("1x", "op", "tt");
    const Run& first_2x = study.run("2x", "op", "tt");
    std::ostringstream out;
    out << header_line() << "\n";
    out << "# Wire-load margins\n\n";
    out << notes;
    if (!notes.empty() && notes.back() != '\n') out << "\n";
    out << "\n## Figures\n\n";
    out << "Every figure is the one its bench printed at the corner named, with cwire at " << femtofarad(first_1x)
        << " (1x, the corners' own) and at " << femtofarad(first_2x)
        << " (2x) on every local net. The run column gives the bench, the commit the runs were made on and whether "
           "the figure comes from the schematic or from the model. Rows judged at some corners only say so in the "
           "limit column, and a row judged only with the wire load doubled says so as well.\n";
    std::string group;
    for (const auto& margin : lane_margins()) {
        Limit limit = limit_of(margin, limits);
        if (margin.group != group) {
            group = margin.group;
            out << "\n### " << group << "\n\n";
            out << "| Row | Corner | 1x | 2x | Change | Limit | Status 1x, 2x | Run |\n";
            out << "|---|---|---|---|---|---|---|---|\n";
        }
        for (const auto& corner : study.corners) {
            const Run& before = study.run("1x", limit.bench(), corner);
            const Run& after = study.run("2x", limit.bench(), corner);
            std::string name = limit.name_in_bench();
            std::string limit_cell = limit_text(limit);
            if (has_limit(limit) && !limit.judges(corner)) limit_cell = "not judged at " + corner;
            else if (has_limit(limit) && !limit.at.empty()) limit_cell += ", 2x only";
            std::string commit = before.short_commit() == after.short_commit()
                                     ? before.short_commit()
                                     : before.short_commit() + " and " + after.short_commit();
            out << "| " << (corner == study.corners.front() ? "`" + limit.name + "`" : "") << " | " << corner << " | "
                << before.figure_text(name) << " | " << after.figure_text(name) << " | "
                << change_text(before.figure_text(name), after.figure_text(name)) << " | " << limit_cell << " | "
                << (has_limit(limit) ? status_text(limit, before, before.figure(name)) + ", " +
                                           status_text(limit, after, after.figure(name))
                                     : "no limit")
                << " | " << limit.bench() << " at " << corner << ", " << fixed(before.cwire_farad() * 1e15, 2) << " and "
                << femtofarad(after) << ", " << commit << ", " << source_of(limit, before)
                << " |\n";
        }
    }

    out << "\n## Rows\n\n";
    out << "| Row | Figure | Measures | Unit |\n|---|---|---|---|\n";
    for (const auto& margin : lane_margins()) {
        Limit limit = limit_of(margin, limits);
        out << "| `" << limit.name << "` | `" << limit.figure << "` | " << limit.about << " | "
            << (limit.unit.empty() ? "ratio or count" : limit.unit) << " |\n";
    }
    out << "\nThese rows judge some corners only:\n\n";
    for (const auto& margin : lane_margins()) {
        Limit limit = limit_of(margin, limits);
        if (has_limit(limit) && !limit.corners.empty())
            out << "- `" << limit.name << "` at " << join_corners(limit.corners)
                << (limit.reason.empty() ? "" : ", because " + limit.reason) << ".\n";
    }

    out << "\n## Limits not met\n\n";
    auto list = misses(study, limits);
    if (list.empty()) out << "Every judged figure meets its limit at 1x and at 2x.\n";
    else {
        out << "| Row | Corner | Load | Figure | Limit |\n|---|---|---|---|---|\n";
        for (const auto& miss : list)
            out << "| `" << miss.row << "` | " << miss.corner << " | " << miss.load << " | " << miss.value << " | "
                << miss.limit << (miss.stretch ? "" : ", binding") << " |\n";
    }

    out << "\n## Runs\n\n";
    out << "Each run is one `signoff sim signoff/lane.toml BENCH --corner CORNER --at cwire=VALUE` kept in "
           "build/margins/LOAD/BENCH.CORNER. CPU seconds are those the bench printed, and the deck bench (ctle) "
           "prints none.\n\n";
    out << "| Load | Bench | Corner | cwire | Commit | Bench inputs | Signoff exit | Bench CPU s | Finished (UTC) |\n";
    out << "|---|---|---|---|---|---|---|---|---|\n";
    double cpu = 0;
    for (const auto& load : study.loads)
        for (const auto& bench : study_benches(limits))
            for (const auto& corner : study.corners) {
                const Run& run = study.run(load, bench, corner);
                auto seconds = run.figures.find("bench_cpu_s");
                std::string cpu_text = "none printed";
                if (seconds != run.figures.end()) {
                    cpu_text = seconds->second;
                    cpu += number(seconds->second, run.folder + " bench_cpu_s");
                }
                out << "| " << load << " | " << bench << " | " << corner << " | " << femtofarad(run) << " | "
                    << run.short_commit() << " | "
                    << (run.inputs_modified ? std::to_string(run.inputs_modified) + " files modified" : "as committed")
                    << " | " << run.status << " | " << cpu_text << " | " << run.finished << " |\n";
            }
    out << "\nThe runs took " << fixed(cpu / 3600.0, 2) << " CPU hours of bench time in all.\n";
    out << "\n![Margin to limit at 1x and 2x](plots/margins_wire2x.png)\n";
    return out.str();
}

// PLOT DATA
// One line a plotted margin: its row, then the least headroom over the judged corners at 1x and 2x.
inline std::string scan_data(const Study& study, const std::vector<Limit>& limits) {
    std::ostringstream out;
    out << "# row headroom_1x headroom_2x\n";
    for (const auto& margin : lane_margins()) {
        if (!margin.plotted) continue;
        Limit limit = limit_of(margin, limits);
        out << "\"" << limit.name << "\"";
        for (const auto& load : study.loads) {
            double least = INFINITY;
            for (const auto& corner : study.corners) {
                const Run& run = study.run(load, limit.bench(), corner);
                if (judged(limit, run)) least = std::min(least, headroom(limit, run.figure(limit.name_in_bench())));
            }
            if (!std::isfinite(least)) throw std::runtime_error(limit.name + ": no corner judged at " + load);
            out << " " << fixed(least, 4);
        }
        out << "\n";
    }
    return out.str();
}

}  // namespace margins
