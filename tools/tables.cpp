#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "meas/wave.h"
#include "tables.h"

namespace fs = std::filesystem;

namespace {

// SWEEP SETTINGS
constexpr double vgs_start = 0.15;    // V
constexpr double vgs_step = 0.0025;   // V
constexpr double vds_low = 0.1;       // V
constexpr double vds_nudge = 0.001;   // V, DC step for the gds cross-check
constexpr double ac_frequency = 1e8;  // Hz, the second AC point is 1e9
constexpr int fins = 1;

struct Device {
    std::string name;
    int polarity;  // +1 nmos, -1 pmos
};

const std::vector<Device> devices = {{"nmos_lvt", 1}, {"pmos_lvt", -1}};

struct Bias {
    std::string label;
    double vds;  // magnitude
};

struct Point {
    double vds, vgs, j, gm, gds, cgg;  // V, V, A, S, S, F per fin
};

std::string fixed(double value, int digits) {
    char text[64];
    std::snprintf(text, sizeof text, "%.*f", digits, value);
    return text;
}

std::string general(double value) {
    char text[64];
    std::snprintf(text, sizeof text, "%.6g", value);
    return text;
}

std::vector<double> vgs_grid(double vdd) {
    int steps = static_cast<int>(std::lround((vdd - vgs_start) / vgs_step));
    std::vector<double> grid;
    for (int k = 0; k <= steps; ++k) grid.push_back(vgs_start + k * vgs_step);
    return grid;
}

std::string list_currents(const char* source, size_t count, bool with_gate) {
    std::string text;
    for (size_t i = 0; i < count; ++i) {
        text += std::string(" i(") + source + std::to_string(i) + ")";
        if (with_gate) text += " i(vg" + std::to_string(i) + ")";
    }
    return text;
}

// DECK
// Every grid point gets its own one-fin device. The gate sources hang from one shared AC source
// and the drain ammeters from one shared supply, so two AC runs cover the whole sweep.
void write_deck(const fs::path& path, const std::string& stem, const tables::Corner& corner,
                const std::string& models, const Device& device, const Bias& bias,
                const std::vector<double>& grid) {
    std::ofstream out(path);
    if (!out) throw std::runtime_error("cannot write " + path.string());
    double sign = device.polarity;
    double vds = sign * bias.vds;

    out << "* " << device.name << " table sweep, corner " << corner.name << ", |Vds| " << bias.vds << " V\n";
    out << ".include " << models << "\n";
    out << ".temp " << corner.temp << "\n\n";

    out << "vdrain dnode 0 dc " << fixed(vds, 6) << " ac 0\n";
    out << "vshift gnode 0 dc 0 ac 1\n";
    for (size_t i = 0; i < grid.size(); ++i) {
        out << "vg" << i << " g" << i << " gnode dc " << fixed(sign * grid[i], 6) << "\n";
        out << "vd" << i << " d" << i << " dnode dc 0\n";
        out << "N" << i << " d" << i << " g" << i << " 0 0 " << device.name << " l=20n nfin=" << fins << "\n";
    }

    out << "\n.control\n";
    out << "set wr_singlescale\nset wr_vecnames\n";
    out << "dc vdrain " << fixed(vds - vds_nudge, 6) << " " << fixed(vds + vds_nudge, 6) << " "
        << fixed(vds_nudge, 6) << "\n";
    out << "wrdata " << stem << "_dc.txt" << list_currents("vd", grid.size(), false) << "\n";
    out << "ac dec 1 " << ac_frequency << " " << 10 * ac_frequency << "\n";
    out << "wrdata " << stem << "_gate.txt" << list_currents("vd", grid.size(), true) << "\n";
    out << "alter @vshift[acmag]=0\nalter @vdrain[acmag]=1\n";
    out << "ac dec 1 " << ac_frequency << " " << 10 * ac_frequency << "\n";
    out << "wrdata " << stem << "_drain.txt" << list_currents("vd", grid.size(), false) << "\n";
    out << "echo tables: sweep complete\n";
    out << ".endc\n.end\n";
}

// NGSPICE RUN
void run_ngspice(const fs::path& folder, const std::string& stem) {
    for (const char* suffix : {"_dc.txt", "_gate.txt", "_drain.txt", ".log"}) fs::remove(folder / (stem + suffix));

    std::string command = "cd '" + folder.string() + "' && ngspice -b " + stem + ".sp > " + stem + ".log 2>&1";
    int status = std::system(command.c_str());
    fs::path log = folder / (stem + ".log");
    if (status != 0) throw std::runtime_error("ngspice failed on " + stem + ", see " + log.string());

    // A run that aborts can still exit with 0, so the log must reach the closing echo.
    std::ifstream in(log);
    std::string line;
    bool complete = false;
    while (std::getline(in, line)) {
        if (line.find("tables: sweep complete") != std::string::npos) complete = true;
        if (line.find("rror") != std::string::npos || line.find("aborted") != std::string::npos ||
            line.find("singular") != std::string::npos || line.find("too small") != std::string::npos)
            throw std::runtime_error(stem + ": " + line);
    }
    if (!complete) throw std::runtime_error(stem + ": ngspice stopped before the end of the sweep, see " + log.string());
}

size_t column(const meas::Wave& wave, const std::string& name) {
    for (size_t i = 0; i < wave.names.size(); ++i)
        if (wave.names[i] == name) return i;
    throw std::runtime_error("no vector " + name + " in the ngspice output");
}

// Complex vectors come out as two columns of the same name, real part first.
size_t complex_column(const meas::Wave& wave, const std::string& name) {
    size_t i = column(wave, name);
    if (i + 1 >= wave.names.size() || wave.names[i + 1] != name)
        throw std::runtime_error("vector " + name + " is not complex");
    return i;
}

size_t nearest_row(const std::vector<double>& scale, double value) {
    size_t best = 0;
    for (size_t i = 1; i < scale.size(); ++i)
        if (std::fabs(scale[i] - value) < std::fabs(scale[best] - value)) best = i;
    if (std::fabs(scale[best] - value) > 1e-7) throw std::runtime_error("no sweep row at " + general(value) + " V");
    return best;
}

// SWEEP ONE CURVE
std::vector<Point> sweep(const fs::path& folder, const tables::Corner& corner, const std::string& models,
                         const Device& device, const Bias& bias) {
    std::vector<double> grid = vgs_grid(corner.vdd);
    std::string stem = device.name + "_" + bias.label;
    write_deck(folder / (stem + ".sp"), stem, corner, models, device, bias, grid);
    run_ngspice(folder, stem);

    meas::Wave dc = meas::read_wrdata((folder / (stem + "_dc.txt")).string());
    meas::Wave gate = meas::read_wrdata((folder / (stem + "_gate.txt")).string());
    meas::Wave drain = meas::read_wrdata((folder / (stem + "_drain.txt")).string());

    double vds = device.polarity * bias.vds;
    size_t centre = nearest_row(dc.scale, vds);
    size_t below = nearest_row(dc.scale, vds - vds_nudge);
    size_t above = nearest_row(dc.scale, vds + vds_nudge);
    size_t low_f = nearest_row(gate.scale, ac_frequency);
    size_t high_f = nearest_row(gate.scale, 10 * ac_frequency);
    double omega = 2.0 * tables::pi * ac_frequency;

    std::vector<Point> points;
    for (size_t i = 0; i < grid.size(); ++i) {
        std::string drain_current = "i(vd" + std::to_string(i) + ")";
        std::string gate_current = "i(vg" + std::to_string(i) + ")";
        const auto& id_dc = dc.col(drain_current);
        size_t gm_col = complex_column(gate, drain_current);
        size_t cg_col = complex_column(gate, gate_current);
        size_t gds_col = complex_column(drain, drain_current);

        // Current into the drain is minus the ammeter current for both polarities.
        Point p;
        p.vds = bias.vds;
        p.vgs = grid[i];
        p.j = -device.polarity * id_dc[centre] / fins;
        p.gm = -gate.cols[gm_col][low_f] / fins;
        p.gds = -drain.cols[gds_col][low_f] / fins;
        p.cgg = -gate.cols[cg_col + 1][low_f] / omega / fins;

        std::string where = stem + " at Vgs " + fixed(p.vgs, 4) + " V";
        if (!(p.j > 0.0 && p.gm > 0.0 && p.gds > 0.0 && p.cgg > 0.0))
            throw std::runtime_error(where + ": Id, gm, gds or Cgg not positive");

        // The model is quasi-static, so Cgg must not move with frequency.
        double cgg_high = -gate.cols[cg_col + 1][high_f] / (10 * omega) / fins;
        if (std::fabs(cgg_high - p.cgg) > 0.01 * p.cgg) throw std::runtime_error(where + ": Cgg depends on frequency");

        // The AC gds must match the DC slope, which shows the drain stimulus reached every device.
        double gds_dc = (id_dc[below] - id_dc[above]) / (dc.scale[above] - dc.scale[below]) / fins;
        if (std::fabs(gds_dc - p.gds) > 0.05 * p.gds + 1e-9)
            throw std::runtime_error(where + ": AC gds " + general(p.gds) + " against DC " + general(gds_dc));

        points.push_back(p);
    }
    return points;
}

// TABLE FILES
void write_table(const fs::path& path, const tables::Corner& corner, const Device& device,
                 const std::vector<Point>& points) {
    fs::path temporary = path;
    temporary += ".new";
    std::ofstream out(temporary);
    if (!out) throw std::runtime_error("cannot write " + temporary.string());

    out << "# Generated by tools/tables.cpp. Remake with make tables.\n";
    out << "# " << device.name << " per fin (nfin=" << fins << ", l=20n), corner " << corner.name << ", ASAP7 "
        << corner.models << ", vdd " << corner.vdd << " V, " << corner.temp << " C.\n";
    out << "# Vgs runs from " << vgs_start << " V to vdd in " << vgs_step * 1e3 << " mV steps at |Vds| = vdd/2 and "
        << vds_low << " V.\n";
    out << "# Id is the DC operating point. gm, gds and Cgg come from an .ac point at " << ac_frequency / 1e6
        << " MHz with 1 V on the gate or the drain.\n";
    out << "# gm and gds are the real part of the drain current, and Cgg is the gate current's imaginary part over 2 pi f.\n";
    out << "# ft_GHz = gm/(2 pi Cgg). delay_ps = Cgg*vdd/Id, the intrinsic delay of a device charging its own gate "
           "over vdd with its own current.\n";
    out << "# gmid_ft_GHz_per_V = gm/ID * fT. For pmos_lvt, vds_V, vgs_V and J are magnitudes.\n";
    out << "vds_V,J_uA_per_fin,vgs_V,gm_id_per_V,gm_uS_per_fin,gds_uS_per_fin,cgg_aF_per_fin,ft_GHz,delay_ps,"
           "gmid_ft_GHz_per_V\n";

    for (const auto& p : points) {
        double gmid = p.gm / p.j;
        double ft = tables::transit_frequency(p.gm, p.cgg);
        double delay = tables::gate_delay(p.cgg, corner.vdd, p.j);
        out << general(p.vds) << "," << general(p.j * 1e6) << "," << fixed(p.vgs, 4) << "," << general(gmid) << ","
            << general(p.gm * 1e6) << "," << general(p.gds * 1e6) << "," << general(p.cgg * 1e18) << ","
            << general(ft * 1e-9) << "," << general(delay * 1e12) << "," << general(gmid * ft * 1e-9) << "\n";
    }
    out.close();
    if (!out) throw std::runtime_error("write failed on " + temporary.string());
    fs::rename(temporary, path);
}

// SUMMARY FILE
// Rebuilt from every corner table in the folder, so it always matches the committed tables.
void write_summary(const fs::path& folder) {
    std::ostringstream body;
    int rows = 0;
    for (const auto& corner : tables::corners()) {
        for (const auto& device : devices) {
            fs::path path = folder / (corner.name + "_" + device.name + ".csv");
            if (!fs::exists(path)) {
                std::cerr << "tables: no " << path.string() << ", left out of the summary\n";
                continue;
            }
            std::ifstream in(path);
            tables::Table table = tables::parse_table(in);
            size_t vds_col = table.index("vds_V");
            std::vector<double> vgs, j, gmid, ft;
            for (const auto& row : table.rows) {
                if (std::fabs(row[vds_col] - corner.vdd / 2) > 1e-6) continue;
                vgs.push_back(row[table.index("vgs_V")]);
                j.push_back(row[table.index("J_uA_per_fin")]);
                gmid.push_back(row[table.index("gm_id_per_V")]);
                ft.push_back(row[table.index("ft_GHz")]);
            }
            tables::Summary s = tables::summarize(vgs, j, gmid, ft);
            body << corner.name << "," << device.name << "," << general(corner.vdd / 2) << "," << general(s.j_pft)
                 << "," << general(s.ft_peak) << "," << fixed(s.vgs_pft, 4) << "," << fixed(s.vgs_half, 4) << ","
                 << general(s.gmid_half) << "," << fixed(s.vgs_fifth, 4) << "," << general(s.gmid_fifth) << "\n";
            ++rows;
        }
    }
    if (rows == 0) throw std::runtime_error("no corner tables in " + folder.string());

    fs::path path = folder / "summary.csv";
    fs::path temporary = path;
    temporary += ".new";
    std::ofstream out(temporary);
    out << "# Generated by tools/tables.cpp from the corner tables beside it. Remake with make tables.\n";
    out << "# J_pfT is the density of peak fT at |Vds| = vdd/2, found on the Vgs grid and refined by a parabola.\n";
    out << "# Every figure is per fin at |Vds| = vdd/2, with Vgs and gm/ID interpolated in J at J_pfT/2 and J_pfT/5.\n";
    out << "corner,device,vds_V,J_pfT_uA_per_fin,ft_peak_GHz,vgs_pfT_V,vgs_half_pfT_V,gm_id_half_pfT_per_V,"
           "vgs_fifth_pfT_V,gm_id_fifth_pfT_per_V\n";
    out << body.str();
    out.close();
    if (!out) throw std::runtime_error("write failed on " + temporary.string());
    fs::rename(temporary, path);
}

// ENVIRONMENT
std::string model_file(const tables::Corner& corner) {
    const char* root = std::getenv("PDK_ROOT");
    fs::path path = fs::path(root && *root ? root : "/opt/pdk") / "asap7/models/ngspice" / corner.models;
    if (!fs::exists(path)) throw std::runtime_error("no model file " + path.string());
    return path.string();
}

// ngspice loads the BSIM-CMG module and takes one thread from this folder's .spiceinit.
void check_spiceinit() {
    const char* set = std::getenv("SPICE_USERINIT_DIR");
    fs::path folder = set && *set ? fs::path(set) : fs::absolute("build/spiceinit");
    if (!fs::exists(folder / ".spiceinit"))
        throw std::runtime_error("no .spiceinit in " + folder.string() + " (make spiceinit)");
    setenv("SPICE_USERINIT_DIR", folder.string().c_str(), 1);
}

}

int main(int argc, char** argv) {
    if (argc < 3 || argc > 4) {
        std::cerr << "usage: tables CORNER RUN_FOLDER [TABLE_FOLDER]\n"
                     "corners: tt ss_hot ss_cold ff_cold ff_hot_low\n";
        return 2;
    }
    try {
        const tables::Corner& corner = tables::corner(argv[1]);
        fs::path run = fs::absolute(argv[2]);
        fs::path out = argc == 4 ? fs::path(argv[3]) : fs::path("tables");
        std::string models = model_file(corner);
        check_spiceinit();
        fs::create_directories(run);
        fs::create_directories(out);

        std::vector<Bias> biases = {{"mid", corner.vdd / 2}, {"low", vds_low}};
        for (const auto& device : devices) {
            std::vector<Point> points;
            for (const auto& bias : biases) {
                auto curve = sweep(run, corner, models, device, bias);
                points.insert(points.end(), curve.begin(), curve.end());
            }
            fs::path path = out / (corner.name + "_" + device.name + ".csv");
            write_table(path, corner, device, points);
            std::cout << "tables: wrote " << path.string() << "\n";
        }

        write_summary(out);
        std::cout << "tables: wrote " << (out / "summary.csv").string() << "\n";
    } catch (const std::exception& e) {
        std::cerr << "tables: " << e.what() << "\n";
        return 1;
    }
    return 0;
}
