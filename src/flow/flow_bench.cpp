#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <stdexcept>
#include <string>

#include "flow/reports.h"
#include "meas/cpu.h"

namespace {

void run_flow(const std::filesystem::path& work, const std::filesystem::path& log, const std::string& target,
              const std::string& environment = "") {
    std::string command = environment + " WORK_HOME='" + work.string() + "' bash flow/run.sh " + target + " >> '" +
                          log.string() + "' 2>&1";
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

        // ONE CORNER A SESSION
        std::filesystem::path session = std::filesystem::absolute("flow/corner_session.tcl");
        for (const char* corner : {"fast", "slow"})
            run_flow(work, log,
                     "run RUN_SCRIPT='" + session.string() + "' RUN_LOG_NAME_STEM=6_session_" + corner,
                     std::string("SESSION_CORNER=") + corner);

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
        std::printf("setup_slack_slow_alone_ns = %.4f\n", figures.slow_alone.setup_ns);
        std::printf("hold_slack_slow_alone_ns = %.4f\n", figures.slow_alone.hold_ns);
        std::printf("setup_slack_fast_joint_ns = %.4f\n", figures.fast_joint.setup_ns);
        std::printf("hold_slack_fast_joint_ns = %.4f\n", figures.fast_joint.hold_ns);
        std::printf("clk_word_latency_slow_ns = %.4f\n", figures.word_slow.late_ns);
        std::printf("clk_word_latency_slow_early_ns = %.4f\n", figures.word_slow.early_ns);
        std::printf("clk_word_latency_fast_ns = %.4f\n", figures.word_fast.late_ns);
        std::printf("clk_word_latency_fast_early_ns = %.4f\n", figures.word_fast.early_ns);
        std::printf("clk_2g_latency_slow_ns = %.4f\n", figures.clock_slow.late_ns);
        std::printf("clk_2g_latency_fast_ns = %.4f\n", figures.clock_fast.late_ns);
        std::printf("cells = %ld\n", figures.instances);
        std::printf("area_um2 = %.1f\n", figures.instance_area_um2);
        std::printf("flops_async_reset = %ld\n", figures.cells.async_flops);
        std::printf("flops_plain = %ld\n", figures.cells.plain_flops);
        std::printf("tie_cells = %ld\n", figures.cells.ties);
        std::printf("route_first_pass_violations = %ld\n", figures.route_first_violations);
        std::printf("route_cpu_s = %.1f\n", figures.route_cpu_s);
        std::printf("bench_cpu_s = %.1f\n", meas::cpu_seconds() - start);
        return 0;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "flow: %s\n", error.what());
        return 1;
    }
}
