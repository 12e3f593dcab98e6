#include <cmath>
#include <limits>
#include <sstream>

#include "check.h"
#include "tables.h"

// FIGURES
CHECK_CASE(transit_frequency_known_answer) {
    check::near(tables::transit_frequency(2 * tables::pi * 1e-3, 1e-12), 1e9, 1.0, "1 ns^-1 from 2 pi mS over 1 pF");
    check::near(tables::transit_frequency(98.7e-6, 49.4e-18) * 1e-9, 318.0, 0.5, "nmos_lvt near its peak");
}

CHECK_CASE(transit_frequency_refuses_bad_cgg) {
    check::throws([] { tables::transit_frequency(1e-4, 0.0); }, "zero Cgg");
    check::throws([] { tables::transit_frequency(1e-4, -1e-17); }, "negative Cgg");
    check::throws([] { tables::transit_frequency(NAN, 1e-17); }, "NaN gm");
}

CHECK_CASE(gate_delay_known_answer) {
    check::near(tables::gate_delay(50e-18, 0.7, 15e-6) * 1e12, 2.3333, 1e-3, "50 aF over 0.7 V at 15 uA");
    check::throws([] { tables::gate_delay(50e-18, 0.7, 0.0); }, "zero current");
}

// PEAK FINDER
CHECK_CASE(peak_of_sampled_parabola) {
    std::vector<double> x, y;
    for (int k = 0; k <= 40; ++k) {
        x.push_back(0.15 + 0.0125 * k);
        y.push_back(320.0 - 4000.0 * std::pow(x.back() - 0.4231, 2));
    }
    auto peak = tables::find_peak(x, y);
    check::near(peak.x, 0.4231, 1e-9, "vertex between grid points");
    check::near(peak.y, 320.0, 1e-9, "height at the vertex");
}

CHECK_CASE(peak_in_both_orders) {
    std::vector<double> x = {1, 2, 3, 4, 5};
    std::vector<double> y = {1, 4, 2, 6, 3};
    auto forward = tables::find_peak(x, y);
    check::require(forward.index == 3, "forward picks the 6, not the 4");
    check::near(forward.y, 6.0, 0.5, "forward height");

    std::vector<double> rx(x.rbegin(), x.rend()), ry(y.rbegin(), y.rend());
    auto backward = tables::find_peak(rx, ry);
    check::require(backward.index == 1, "reverse picks the 6, not the 4");
    check::near(backward.x, forward.x, 1e-12, "same vertex either way");
    check::near(backward.y, forward.y, 1e-12, "same height either way");
}

CHECK_CASE(peak_refuses_bad_input) {
    check::throws([] { tables::find_peak({1, 2, 3}, {1, 2, 3}); }, "rising to the last point");
    check::throws([] { tables::find_peak({1, 2, 3}, {3, 2, 1}); }, "falling from the first point");
    check::throws([] { tables::find_peak({1, 2}, {1, 2}); }, "two points");
    check::throws([] { tables::find_peak({1, 2, 3}, {1, 2}); }, "unequal lengths");
    check::throws([] { tables::find_peak({1, 2, 3}, {1, NAN, 1}); }, "NaN in the curve");
}

// INTERPOLATION
CHECK_CASE(interpolate_known_answer) {
    check::near(tables::interpolate({0, 1, 3}, {0, 10, 30}, 2.0), 20.0, 1e-12, "midpoint of the second segment");
    check::throws([] { tables::interpolate({0, 2, 1}, {0, 1, 2}, 0.5); }, "abscissa out of order");
    check::throws([] { tables::interpolate({0, 1, 2}, {0, 1, 2}, 2.5); }, "beyond the sweep");
}

// CSV
CHECK_CASE(parse_row_known_answer) {
    auto row = tables::parse_row("0.35, 12.3733 ,0.4232,-1e-3", 4);
    check::require(row.size() == 4, "four fields");
    check::near(row[1], 12.3733, 1e-12, "second field");
    check::near(row[3], -1e-3, 1e-15, "exponent and sign");
}

CHECK_CASE(parse_row_refuses_garbled) {
    check::throws([] { tables::parse_row("0.35,abc,0.4", 3); }, "word in a number field");
    check::throws([] { tables::parse_row("0.35,0.4", 3); }, "short row");
    check::throws([] { tables::parse_row("0.35,,0.4", 3); }, "empty field");
    check::throws([] { tables::parse_row("0.35,0.4,", 2); }, "trailing comma");
    check::throws([] { tables::parse_row("0.35,0.4x", 2); }, "trailing text");
}

CHECK_CASE(parse_table_skips_comments) {
    std::istringstream text("# generated\nvds_V,J_uA_per_fin\n# note\n0.35,1.5\n\n0.35,3.0\n");
    auto table = tables::parse_table(text);
    check::require(table.rows.size() == 2, "two data rows");
    check::near(table.rows[1][table.index("J_uA_per_fin")], 3.0, 1e-12, "column by name");
    check::throws([&] { table.index("ft_GHz"); }, "missing column");

    std::istringstream empty("# generated\n");
    check::throws([&] { tables::parse_table(empty); }, "no header");
    std::istringstream headless("vds_V,J_uA_per_fin\n");
    check::throws([&] { tables::parse_table(headless); }, "no rows");
}

// SUMMARY
// Square-law density J = 100 Vgs^2 gives gm/ID = 2/Vgs, with the fT peak placed at 0.4 V.
CHECK_CASE(summary_of_square_law_device) {
    std::vector<double> vgs, j, gmid, ft;
    for (int k = 1; k <= 100; ++k) {
        double v = 0.01 * k;
        vgs.push_back(v);
        j.push_back(100.0 * v * v);
        gmid.push_back(2.0 / v);
        ft.push_back(300.0 - 1000.0 * (v - 0.4) * (v - 0.4));
    }
    auto s = tables::summarize(vgs, j, gmid, ft);
    check::near(s.vgs_pft, 0.4, 1e-9, "Vgs at peak fT");
    check::near(s.j_pft, 16.0, 1e-9, "J_pfT");
    check::near(s.ft_peak, 300.0, 1e-9, "peak fT");
    check::near(s.vgs_half, std::sqrt(0.08), 2e-4, "Vgs at J_pfT/2");
    check::near(s.gmid_half, 2.0 / std::sqrt(0.08), 0.02, "gm/ID at J_pfT/2");
    check::near(s.vgs_fifth, std::sqrt(0.032), 2e-4, "Vgs at J_pfT/5");
    check::near(s.gmid_fifth, 2.0 / std::sqrt(0.032), 0.05, "gm/ID at J_pfT/5");
}

// CORNERS
CHECK_CASE(corner_lookup) {
    check::near(tables::corner("tt").vdd, 0.70, 1e-12, "tt supply");
    check::near(tables::corner("ss_hot").temp, 85.0, 1e-12, "ss_hot temperature");
    check::near(tables::corner("ff_cold").vdd, 0.735, 1e-12, "ff_cold supply");
    check::near(tables::corner("ff_hot_low").temp, 85.0, 1e-12, "ff_hot_low temperature");
    check::near(tables::corner("ff_hot_low").vdd, 0.665, 1e-12, "ff_hot_low supply");
    check::require(tables::corner("ss_cold").models == "7nm_SS.pm", "ss_cold models");
    check::throws([] { tables::corner("slow"); }, "unknown corner");
}

int main() { return check::run("tables"); }
