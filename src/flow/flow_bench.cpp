#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <stdexcept>
#include <string>

#include "flow/reports.h"
#include "meas/cpu.h"

namespace {

void run_flow(const std::filesystem::path& work, const std::filesystem::path& log, const std::string& target) {
    std::string command =
        "WORK_HOME='" + work.string() + "' bash flow/run.sh " + target + " >> '" + log.string() + "' 2>&1";
    int status = std::system(command.c_str());
    if (status != 0)
        throw std::runtime_error("the flow failed (status " + std::to_string(status) + "), see " + log.string());
}

}  // namespace

int main() {
    try {
        double start = meas::cpu_seconds();
        const char* signoff_dir = std::getenv("SIGNOFF_DIR");
        std::filesystem::path run = std::filesystem::absolute(signoff_dir ? signoff_dir : "build/flow_bench");
        std::filesystem::path work = run / "flow";
        std::filesystem::path log = run / "flow.log";

        // FLOORPLAN
        // The flow starts from an empty folder on every run, so make never finds an old result.
        std::filesystem::remove_all(work);
        std::filesystem::remove(log);
        std::filesystem::create_directories(run);
        flow::RunFolders folders = flow::run_folders(work.string());
        run_flow(work, log, "floorplan");

        // Every later step times with the SDC written here. When a delay kind carries no derate, the
        // slacks of the routed logic would mean nothing, so the run stops with the derate alone
        // instead of routing for half an hour.
        double planned_derate = flow::planned_derate_pct(folders);
        if (planned_derate <= 0) {
            std::printf("derate_pct = %.2f\n", planned_derate);
            std::printf("flow: stopped after floorplan, a delay kind in 2_floorplan.sdc is not derated\n");
            std::printf("bench_cpu_s = %.1f\n", meas::cpu_seconds() - start);
            return 0;
        }

        // PLACE, ROUTE AND FINISH
        run_flow(work, log, "");

        // FIGURES
        flow::Figures figures = flow::read_run(folders);
        if (figures.derate_pct != planned_derate)
            throw std::runtime_error("the final SDC's derate differs from the floorplan's");
        std::printf("drc = %ld\n", figures.drc);
        std::printf("design_rule_violations = %ld\n", figures.design_rules);
        std::printf("violations = %ld\n", figures.violations);
        std::printf("derate_pct = %.2f\n", figures.derate_pct);
        std::printf("setup_slack_slow_ns = %.4f\n", figures.slow.setup_ns);
        std::printf("hold_slack_slow_ns = %.4f\n", figures.slow.hold_ns);
        std::printf("setup_slack_fast_ns = %.4f\n", figures.fast.setup_ns);
        std::printf("hold_slack_fast_ns = %.4f\n", figures.fast.hold_ns);
        std::printf("cells = %ld\n", figures.instances);
        std::printf("area_um2 = %.1f\n", figures.instance_area_um2);
        std::printf("bench_cpu_s = %.1f\n", meas::cpu_seconds() - start);
        return 0;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "flow: %s\n", error.what());
        return 1;
    }
}
