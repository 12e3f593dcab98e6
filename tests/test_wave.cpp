#include "check.h"
#include "meas/wave.h"

#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <stdexcept>
#include <string>
#include <unistd.h>

using namespace meas;

namespace {

// Inputs are written to a private directory under TMPDIR because the binary may run from
// any working directory.
struct Scratch {
    std::string directory;
    std::vector<std::string> files;

    Scratch() {
        const char* base = std::getenv("TMPDIR");
        std::string pattern = std::string(base ? base : "/tmp") + "/test_wave.XXXXXX";
        if (!mkdtemp(pattern.data())) throw std::runtime_error("cannot make a scratch directory");
        directory = pattern;
    }

    ~Scratch() {
        for (const auto& file : files) std::remove(file.c_str());
        rmdir(directory.c_str());
    }

    std::string write(const std::string& name, const std::string& text) {
        std::string path = directory + "/" + name;
        std::ofstream(path) << text;
        files.push_back(path);
        return path;
    }
};

const std::string good_file =
    " time                    v(rxp)                  i(vdd)\n"
    " 0.000000000e+00  5.600000000e-01 -3.870000000e-02\n"
    "\n"
    " 1.250000000e-11  6.100000000e-01 -3.910000000e-02\n"
    " 2.500000000e-11  4.800000000e-01 -3.790000000e-02\n";

}

CHECK_CASE(wave_good_file) {
    Scratch scratch;
    Wave wave = read_wrdata(scratch.write("good.txt", good_file));
    check::require(wave.names.size() == 2 && wave.names[0] == "v(rxp)" && wave.names[1] == "i(vdd)",
                   "column names");
    check::require(wave.scale.size() == 3, "three rows, blank line skipped");
    check::near(wave.scale[1], 12.5e-12, 1e-24, "scale value");
    check::near(wave.col("v(rxp)")[2], 0.48, 1e-15, "voltage column");
    check::near(wave.col("i(vdd)")[1], -0.0391, 1e-15, "current column keeps its sign");
    check::require(wave.has("i(vdd)") && !wave.has("v(rxn)"), "has");
    check::throws([&] { wave.col("v(rxn)"); }, "unknown column");

    check::near(at(wave.scale, wave.col("v(rxp)"), 6.25e-12), 0.585, 1e-12, "midpoint");
    check::near(at(wave.scale, wave.col("v(rxp)"), 18.75e-12), 0.545, 1e-12, "second segment");
    check::throws([&] { at(wave.scale, wave.col("v(rxp)"), 30e-12); }, "past the end");
    check::throws([&] { at(wave.scale, {1.0}, 1e-12); }, "unequal vectors");
}

CHECK_CASE(wave_missing_file) {
    Scratch scratch;
    check::throws([&] { read_wrdata(scratch.directory + "/absent.txt"); }, "missing file");
    check::throws([&] { read_wrdata(scratch.write("empty.txt", "")); }, "empty file");
    check::throws([&] { read_wrdata(scratch.write("names.txt", " time\n 0 1\n 1 2\n")); }, "no vector names");
    check::throws([&] { read_wrdata(scratch.write("one.txt", " time v(a)\n 0 1\n")); }, "one row");
}

CHECK_CASE(wave_short_row) {
    Scratch scratch;
    check::throws([&] { read_wrdata(scratch.write("short.txt", " time v(a) v(b)\n 0 1 2\n 1 2\n 2 3 4\n")); },
                  "short row");
    check::throws([&] { read_wrdata(scratch.write("long.txt", " time v(a)\n 0 1\n 1 2 3\n")); }, "long row");
}

CHECK_CASE(wave_bad_number) {
    Scratch scratch;
    check::throws([&] { read_wrdata(scratch.write("bad.txt", " time v(a)\n 0 1\n 1 0.5x\n")); }, "trailing text");
    check::throws([&] { read_wrdata(scratch.write("dots.txt", " time v(a)\n 0 1\n 1.2.3 1\n")); }, "bad scale");
    check::throws([&] { read_wrdata(scratch.write("word.txt", " time v(a)\n 0 1\n 1 high\n")); }, "word");
}

int main() { return check::run("wave"); }
