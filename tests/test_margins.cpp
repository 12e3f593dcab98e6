#include <cstdlib>
#include <fstream>
#include <sstream>
#include <stdexcept>

#include <gtest/gtest.h>
#include "margins.h"

using namespace margins;

namespace {

const char* cases = "tests/cases/margins";

std::vector<Limit> limits_from(const std::string& text) {
    std::istringstream in(text);
    return read_limits(in);
}

std::vector<Limit> lane_limits() {
    std::ifstream in("signoff/lane.limits.toml");
    if (!in) throw std::runtime_error("signoff/lane.limits.toml is not readable");
    return read_limits(in);
}

bool contains(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }

// SYNTHETIC STUDY
// A whole study written to a temporary folder, every figure meeting its row unless overridden
// by "LOAD/BENCH.CORNER/NAME".
void make_folder(const std::string& path) {
    std::string command = "mkdir -p '" + path + "'";
    if (std::system(command.c_str()) != 0) throw std::runtime_error("cannot make " + path);
}

std::string temporary_folder() {
    const char* base = std::getenv("TMPDIR");
    std::string pattern = std::string(base ? base : "/tmp") + "/test_margins.XXXXXX";
    std::vector<char> name(pattern.begin(), pattern.end());
    name.push_back('\0');
    if (!mkdtemp(name.data())) throw std::runtime_error("no temporary folder");
    return name.data();
}

double passing_value(const Limit& limit) {
    if (limit.has_min) return limit.min == 0 ? 1 : limit.min * 1.5;
    if (limit.has_max) return limit.max * 0.5;
    return 1;
}

std::string write_study(const std::vector<Limit>& limits, const std::map<std::string, std::string>& overrides,
                        const std::string& cwire_2x = "3e-16") {
    std::string root = temporary_folder();
    Study layout;
    for (const auto& load : layout.loads)
        for (const auto& bench : study_benches(limits))
            for (const auto& corner : layout.corners) {
                std::string cwire = load == "1x" ? "1.5e-16" : cwire_2x;
                std::string folder = root + "/" + load + "/" + bench + "." + corner;
                std::string logs = folder + "/spec/" + bench + "/" + corner + "_cwire_" + cwire;
                make_folder(logs);
                std::ofstream record(folder + "/run.txt");
                record << "bench = " << bench << "\ncorner = " << corner << "\ncwire = " << cwire
                       << "\ncommit = 1234567890abcdef1234567890abcdef12345678\nbench_inputs_modified = 0\n"
                       << "started = 2026-01-01T00:00:00Z\nfinished = 2026-01-01T00:10:00Z\nstatus = 0\n";
                std::ofstream log(logs + (bench == "ctle" ? "/run.log" : "/command.log"));
                std::vector<std::string> written;
                for (const auto& margin : lane_margins()) {
                    Limit limit = limit_of(margin, limits);
                    if (limit.bench() != bench) continue;
                    if (std::find(written.begin(), written.end(), limit.name_in_bench()) != written.end()) continue;
                    written.push_back(limit.name_in_bench());
                    std::string key = load + "/" + bench + "." + corner + "/" + limit.name_in_bench();
                    auto found = overrides.find(key);
                    if (found != overrides.end()) {
                        if (found->second != "absent") log << limit.name_in_bench() << " = " << found->second << "\n";
                    } else {
                        log << limit.name_in_bench() << " = " << passing_value(limit) << "\n";
                    }
                }
                if (bench != "ctle") log << "bench_cpu_s = 600.0\n";
            }
    return root;
}

void remove_study(const std::string& root) {
    std::string command = "rm -rf '" + root + "'";
    ASSERT_TRUE(std::system(command.c_str()) == 0) << "remove " + root;
}

}  // namespace

// NAME = VALUE LINES
TEST(margins, pairs_known_answer) {
    std::istringstream in("Doing analysis at TEMP = 85.000000 and TNOM = 27.000000\n"
                          "eye_height_mv = 125.70\n  indented = 3\neye_width_ui = 0.8600\neye_height_mv = 126.10\n");
    auto pairs = read_pairs(in);
    ASSERT_TRUE(pairs.size() == 2) << "two figures, the ngspice and indented lines left out";
    ASSERT_TRUE(pairs["eye_height_mv"] == "126.10") << "the last of two prints wins";
    ASSERT_TRUE(pairs["eye_width_ui"] == "0.8600") << "width";
}

// LIMITS
TEST(margins, limits_known_answer) {
    auto limits = limits_from("# header\nkind = \"models\"\n[[corner]]\nname = \"tt\"\n"
                              "[[spec]]\nname = \"eye_height\"\nabout = \"eye # height\"\nfigure = \"lane_load.eye_height_mv\"\n"
                              "min = 50\nunit = \"mVppd\"\ncorners = [\"ss_hot\", \"ss_cold\"]\n"
                              "[[spec]]\nname = \"wire\"\nfigure = \"lane_load.eye_height_mv\"\nmin = 40\n"
                              "at = {cwire = 3.0e-16}\nstretch = true # soft\n"
                              "[[spec]]\nname = \"residual\"\nfigure = \"offset.residual_mv\"\nmax = 10\n");
    ASSERT_TRUE(limits.size() == 3) << "three spec rows, the corner table left out";
    ASSERT_TRUE(limits[0].about == "eye # height") << "a '#' inside quotes is text";
    ASSERT_NEAR(limits[0].min, 50, 0) << "eye minimum";
    ASSERT_TRUE(limits[0].judges("ss_cold") && !limits[0].judges("tt")) << "corner list";
    ASSERT_TRUE(limits[0].bench() == "lane_load" && limits[0].name_in_bench() == "eye_height_mv") << "figure split";
    ASSERT_TRUE(limits[1].stretch && !limits[0].stretch) << "stretch flag";
    ASSERT_NEAR(limits[1].at.at("cwire"), 3e-16, 1e-30) << "at cwire";
    ASSERT_TRUE(limits[2].has_max && !limits[2].has_min && limits[2].judges("tt")) << "max row on every corner";
    ASSERT_TRUE(limit_text(limits[0]) == "at least 50 mVppd") << limit_text(limits[0]);
    ASSERT_TRUE(limit_text(limits[1]) == "at least 40 (stretch)") << limit_text(limits[1]);
    ASSERT_TRUE(limit_text(limits[2]) == "at most 10") << limit_text(limits[2]);
}

TEST(margins, limits_refuse_garbled_rows) {
    ASSERT_ANY_THROW(limits_from("[[spec]]\nname = \"a\"\nfigure = \"op.x\"\nmin = fifty\n")) << "word for a number";
    ASSERT_ANY_THROW(limits_from("[[spec]]\nname = \"a\"\nmin = 1\n")) << "row without a figure";
    ASSERT_ANY_THROW(limits_from("[[spec]]\nname = \"a\"\nfigure = \"op.x\"\nmin\n")) << "key without a value";
    ASSERT_ANY_THROW(find_limit(lane_limits(), "no_such_row")) << "unknown row";
}

TEST(margins, every_margin_has_its_row) {
    auto limits = lane_limits();
    for (const auto& margin : lane_margins()) limit_of(margin, limits);
    auto benches = study_benches(limits);
    ASSERT_TRUE(benches.size() == 7) << "seven benches, got " + std::to_string(benches.size());
}

// RUNS
TEST(margins, run_known_answer) {
    margins::Run op = read_run(cases, "1x", "op", "tt");
    ASSERT_NEAR(op.figure("density_ratio_min"), 0.4082, 0) << "least density";
    ASSERT_NEAR(op.figure("density_ratio_max"), 0.5651, 0) << "greatest density";
    ASSERT_TRUE(op.figure_text("headroom_min_mv") == "-57.20") << "printed text kept";
    ASSERT_NEAR(op.cwire_farad(), 1.5e-16, 1e-30) << "cwire";
    ASSERT_TRUE(op.short_commit() == "0abfd84") << "commit";
    ASSERT_TRUE(op.source() == "schematic") << "op is schematic";

    margins::Run ctle = read_run(cases, "1x", "ctle", "ss_hot");
    ASSERT_NEAR(ctle.figure("peaking_max_db"), 13.3613, 0) << "deck measure from run.log";
    ASSERT_NEAR(ctle.figure("peaking_min_db"), -0.106849, 0) << "negative peaking keeps its sign";
}

TEST(margins, run_missing_or_garbled_fails) {
    ASSERT_ANY_THROW(read_run(cases, "2x", "op", "ss_cold")) << "no run folder";
    ASSERT_ANY_THROW(read_run(cases, "2x", "op", "tt")) << "run.txt without a log";
    ASSERT_ANY_THROW(read_run(cases, "1x", "ctle", "tt")) << "another corner";
    margins::Run ctle = read_run(cases, "2x", "ctle", "ss_hot");
    ASSERT_NEAR(ctle.figure("peaking_min_db"), -0.109, 0) << "good figure beside a bad one";
    ASSERT_ANY_THROW(ctle.figure("peaking_max_db")) << "nan figure";
    ASSERT_ANY_THROW(ctle.figure_text("peaking_max_db")) << "nan figure as text";
    ASSERT_ANY_THROW(ctle.figure("gain_8g_top")) << "figure not printed";
}

// ARITHMETIC
TEST(margins, change_known_answer) {
    ASSERT_TRUE(change_text("100.0", "80.0") == "-20.0 (-20.0%)") << change_text("100.0", "80.0");
    ASSERT_TRUE(change_text("80.0", "100.0") == "+20.0 (+25.0%)") << change_text("80.0", "100.0");
    ASSERT_TRUE(change_text("0.4082", "0.41") == "+0.0018 (+0.4%)") << change_text("0.4082", "0.41");
    ASSERT_TRUE(change_text("0", "0") == "+0") << change_text("0", "0");
    ASSERT_TRUE(change_text("0.8400", "0.8398") == "-0.0002 (-0.0%)") << change_text("0.8400", "0.8398");
    ASSERT_TRUE(change_text("-0.11", "0.05") == "+0.16") << change_text("-0.11", "0.05");
    ASSERT_ANY_THROW(change_text("1.0", "-")) << "garbled figure";
}

TEST(margins, headroom_signs) {
    auto limits = limits_from("[[spec]]\nname = \"low\"\nfigure = \"op.a\"\nmin = 50\n"
                              "[[spec]]\nname = \"high\"\nfigure = \"op.b\"\nmax = 10\n"
                              "[[spec]]\nname = \"zero\"\nfigure = \"op.c\"\nmax = 0\n");
    ASSERT_NEAR(headroom(limits[0], 60), 0.2, 1e-12) << "min row met";
    ASSERT_NEAR(headroom(limits[0], 40), -0.2, 1e-12) << "min row missed";
    ASSERT_NEAR(headroom(limits[1], 8), 0.2, 1e-12) << "max row met";
    ASSERT_NEAR(headroom(limits[1], 12), -0.2, 1e-12) << "max row missed";
    ASSERT_ANY_THROW(headroom(limits[2], 0)) << "zero limit has no scale";
}

TEST(margins, judged_by_corner_and_wire_load) {
    auto limits = limits_from("[[spec]]\nname = \"eye\"\nfigure = \"lane_load.e\"\nmin = 50\ncorners = [\"ss_hot\"]\n"
                              "[[spec]]\nname = \"wire\"\nfigure = \"lane_load.e\"\nmin = 40\nat = {cwire = 3.0e-16}\n");
    margins::Run run;
    run.corner = "ss_hot";
    run.cwire = "1.5e-16";
    ASSERT_TRUE(judged(limits[0], run) && !judged(limits[1], run)) << "1x at ss_hot";
    run.cwire = "3e-16";
    ASSERT_TRUE(judged(limits[0], run) && judged(limits[1], run)) << "2x at ss_hot";
    run.corner = "tt";
    ASSERT_TRUE(!judged(limits[0], run) && judged(limits[1], run)) << "2x at tt";
}

// WHOLE STUDY
TEST(margins, study_document_known_answer) {
    auto limits = lane_limits();
    std::string root = write_study(limits, {{"2x/lane_load.ss_hot/eye_height_mv", "45.0"},
                                            {"1x/lane_load.ss_hot/eye_height_mv", "100.0"},
                                            {"1x/lane_load.ss_cold/eye_height_mv", "60.0"},
                                            {"2x/lane_load.ss_cold/eye_height_mv", "90.0"},
                                            {"1x/lane_load.tt/eye_height_mv", "20.0"}});
    Study study = read_study(root, limits);
    std::string text = document(study, limits, "We doubled the wire load.\n");
    remove_study(root);

    ASSERT_TRUE(text.rfind(header_line() + "\n# Wire-load margins\n\nWe doubled", 0) == 0) << "header, title, notes";
    ASSERT_TRUE(contains(text, "| ss_hot | 100.0 | 45.0 | -55.0 (-55.0%) | at least 50 mVppd | met, **not met** |")) << "ss_hot eye row";
    ASSERT_TRUE(contains(text, "| tt | 20.0 | 75 | +55.0 (+275.0%) | not judged at tt | not judged, not judged |")) << "tt is not judged";
    ASSERT_TRUE(contains(text, "| `eye_height` | ss_hot | 2x | 45.0 | at least 50 mVppd, binding |")) << "binding miss listed";
    ASSERT_TRUE(!contains(text, "| `eye_height_wire2x` | ss_hot | 2x |")) << "45 meets the 2x stretch row";
    ASSERT_TRUE(!contains(text, "| 1x | 20.0 |")) << "tt miss not listed";
    ASSERT_TRUE(contains(text, "lane_load at ss_hot, 0.15 and 0.30 fF, 1234567, schematic")) << "run named";
    ASSERT_TRUE(contains(text, "cdr_lock` | tt | 2000 | 2000 | +0 (+0.0%) |")) << "model row";
    ASSERT_TRUE(contains(text, "model at tt, 0.15 and 0.30 fF, 1234567, model")) << "model source";
    ASSERT_TRUE(contains(text, "lane_load at tt, 0.15 and 0.30 fF, 1234567, model against schematic")) << "agreement source";
    ASSERT_TRUE(contains(text, "0.15 fF") && contains(text, "0.30 fF")) << "wire loads named";
    ASSERT_TRUE(contains(text, "The runs took 8.00 CPU hours")) << "CPU sum of 48 runs at 600 s";
}

TEST(margins, scan_picks_least_in_both_orders) {
    auto limits = lane_limits();
    for (int order = 0; order < 2; ++order) {
        std::string low = order ? "ss_cold" : "ss_hot", high = order ? "ss_hot" : "ss_cold";
        std::string root = write_study(limits, {{"1x/lane_load." + low + "/eye_height_mv", "60.0"},
                                                {"1x/lane_load." + high + "/eye_height_mv", "100.0"},
                                                {"2x/lane_load." + low + "/eye_height_mv", "55.0"},
                                                {"2x/lane_load." + high + "/eye_height_mv", "40.0"},
                                                {"1x/lane_load.tt/eye_height_mv", "10.0"}});
        Study study = read_study(root, limits);
        std::string scan = scan_data(study, limits);
        remove_study(root);
        ASSERT_TRUE(contains(scan, "\n\"eye_height\" 0.2000 -0.2000\n")) << "least over judged corners, order " +
                                                                             std::to_string(order) + ": " + scan;
    }
}

TEST(margins, study_missing_run_or_figure_fails) {
    auto limits = lane_limits();
    std::string root = write_study(limits, {});
    std::string run = root + "/2x/pi.ss_cold/run.txt";
    ASSERT_TRUE(std::remove(run.c_str()) == 0) << "remove one run.txt";
    ASSERT_ANY_THROW(read_study(root, limits)) << "missing run";
    remove_study(root);

    root = write_study(limits, {{"2x/offset.ff_cold/residual_mv", "absent"}});
    Study study = read_study(root, limits);
    ASSERT_ANY_THROW(document(study, limits, "Notes.\n")) << "missing figure in the document";
    ASSERT_ANY_THROW(scan_data(study, limits)) << "missing figure in the plot data";
    remove_study(root);

    root = write_study(limits, {{"1x/ctle.tt/gain_8g_top", "-"}});
    study = read_study(root, limits);
    ASSERT_ANY_THROW(document(study, limits, "Notes.\n")) << "garbled figure";
    remove_study(root);

    root = write_study(limits, {}, "2.25e-16");
    ASSERT_ANY_THROW(read_study(root, limits)) << "2x not twice 1x";
    remove_study(root);
}
