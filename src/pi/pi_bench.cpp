#include <algorithm>
#include <cstdio>
#include <stdexcept>

#include "lane/instants.h"
#include "lane/spice.h"
#include "meas/cpu.h"
#include "meas/wave.h"
#include "pi/linearity.h"
#include "pi/slips.h"

int main() {
    try {
        lane::Corner corner = lane::corner_from_env();

        // CODE WALK, LEAD AND SKEWED WALK
        // The two walks are independent and run side by side.
        pi::SlipPlan plan = pi::slip_plan();
        lane::run_ngspice_batch(corner.dir, {"walk", "slips"}, {lane::walk_deck(corner), pi::slip_deck(corner, plan)}, 2);
        lane::Instants instants = lane::measure_instants(corner.dir);
        std::printf("walk: worst settling %.3f ps, closure %.3f ps\n", instants.walk.worst_settle * 1e12,
                    instants.walk.closure * 1e12);
        std::printf("lead: even latch %.2f ps, odd latch %.2f ps\n", instants.lead.even * 1e12,
                    instants.lead.odd * 1e12);

        // LINEARITY
        // The clock crossings of all four sampling latches are judged, and the worst is printed.
        struct Table {
            const char* name;
            const std::vector<double>& crossings;
        };
        const Table tables[4] = {{"data rising", instants.walk.data_rise},
                                 {"data falling", instants.walk.data_fall},
                                 {"error rising", instants.walk.error_rise},
                                 {"error falling", instants.walk.error_fall}};
        bool monotonic = true;
        int codes = lane::pi_code_count;
        double inl_deg = 0;
        for (const auto& table : tables) {
            std::vector<double> phases;
            for (double crossing : table.crossings) phases.push_back(crossing * 1e12);
            pi::Linearity linearity = pi::phase_linearity(phases, lane::clock_period * 1e12);
            std::printf("linearity: %s, steps %.2f to %.2f ps, INL %.2f deg at code %d, %d positive steps, "
                        "%d turn(s)\n",
                        table.name, linearity.least_step_ps, linearity.greatest_step_ps, linearity.inl_deg,
                        linearity.inl_code, linearity.codes, linearity.turns);
            monotonic = monotonic && linearity.monotonic;
            codes = std::min(codes, linearity.codes);
            inl_deg = std::max(inl_deg, linearity.inl_deg);
        }

        // SLIPS
        meas::Wave wave = meas::read_wrdata(corner.dir + "/slips.txt");
        std::vector<double> starts;
        for (const auto& segment : plan.segments) starts.push_back(segment.start);
        auto windows = pi::count_windows(wave.scale, wave.col("ck8"), wave.col("ck4"), wave.col("clk_2g"),
                                         corner.vdd, starts);
        for (size_t i = 0; i < windows.size(); ++i) {
            const auto& segment = plan.segments[i];
            const auto& window = windows[i];
            std::printf("slips: step %d/%d, polarity line %s, ck4 %ld of %ld, clk_2g %ld of %ld, longest gaps "
                        "%.2f and %.2f ck8 periods\n",
                        segment.boundary, (segment.boundary + 1) % 64, segment.polarity_first ? "first" : "last",
                        window.ck4.edges, window.ck4.expected, window.clk_2g.edges, window.clk_2g.expected,
                        window.ck4.longest_gap, window.clk_2g.longest_gap);
        }

        std::printf("monotonic = %d\ncodes = %d\ninl_deg = %.3f\ndivider_slips = %ld\n", monotonic ? 1 : 0, codes,
                    inl_deg, pi::divider_slips(windows));
        std::printf("latch_lead_ps = %.3f\n", instants.lead_ps);
        std::printf("bench_cpu_s = %.1f\n", meas::cpu_seconds());
        return 0;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "pi: %s\n", error.what());
        return 1;
    }
}
