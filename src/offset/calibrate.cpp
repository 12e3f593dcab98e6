#include "offset/calibrate.h"

#include <cmath>
#include <memory>
#include <stdexcept>

#include "model/lane.h"
#include "model/logic.h"
#include "model/runs.h"

namespace offset {

model::Params calibration_params(const lane::Tables& tables, const std::string& corner, double vdd) {
    model::Params params;
    params.corner = corner;
    params.vdd_v = vdd;
    params.ui_ps = 62.5;
    params.response_step_ps = 1.0;

    // PLACEHOLDERS
    for (auto& response : params.response) {
        response.t0_ps = 0;
        response.step_ps = 1.0;
        response.mv.assign(64, 0.0);
    }
    params.buffer_data = {{-1000.0, 1000.0}, {-1000.0, 1000.0}};
    params.buffer_error = params.buffer_data;
    const double skew[model::latches] = {0.0, 62.5, 0.0, 62.5};
    for (int latch = 0; latch < model::latches; ++latch)
        for (int code = 0; code < model::pi_codes; ++code)
            params.instant_ps[latch][code] = std::fmod(skew[latch] + code * 125.0 / 64, 125.0);
    params.latch_lead_ps = 17.5;
    params.latency_words = 2;

    // TABLES OF THE DRAW
    for (int code = 0; code < model::trim_codes; ++code) {
        params.fe_trim_mv[code] = tables.fe_trim_mv[code];
        params.dlev_mv[code] = tables.dlev_mv[code];
        for (int latch = 0; latch < model::latches; ++latch) params.threshold_mv[latch][code] = tables.threshold_mv[latch][code];
    }
    params.cal_data_mv = tables.cal_data_mv;
    params.cal_error_mv = tables.cal_error_mv;
    return params;
}

LogicCalibration calibrate_with_logic(const lane::Tables& tables, const std::string& corner, double vdd,
                                      int ctle_code) {
    model::Params params = calibration_params(tables, corner, vdd);
    std::unique_ptr<model::Logic> logic = model::verilated_logic();
    model::Lane lane(params, *logic, model::LaneSettings{}, [] { return 1; });
    lane.reset();

    // START
    // The reset synchroniser drops writes for a few cycles after release.
    for (int i = 0; i < 4; ++i) lane.cycle();
    model::LogicInputs write;
    write.reg_write = true;
    write.reg_addr = model::reg::ctle;
    write.reg_wdata = (uint16_t)ctle_code;
    lane.cycle(write);
    if ((logic->read(model::reg::ctle) & 7) != ctle_code) throw std::runtime_error("calibration: CTLE code not taken");
    write.reg_addr = model::reg::control;
    write.reg_wdata = model::reg::start;
    lane.cycle(write);

    // OFFSET STEP
    LogicCalibration result;
    bool started = false, cal_seen = false;
    const long limit = 4 * 4096;
    for (long cycle = 0; cycle < limit; ++cycle) {
        const model::CycleRecord& record = lane.cycle();
        const model::LogicOutputs& out = record.outputs;
        if (out.train_step == model::step::offset_cal) {
            started = true;
            if (out.codes.cal) {
                cal_seen = true;
                result.codes.dlev = out.codes.dlev;
            }
            result.codes.fe_trim = out.codes.fe_trim;
            for (int latch = 0; latch < lane::sampling_latches; ++latch) result.codes.trim[latch] = out.codes.trim[latch];
            if (out.cal_fail) result.codes.cal_fail = true;
            continue;
        }
        if (started) {
            if (!cal_seen) throw std::runtime_error("calibration: cal never went on during the offset step");
            if (out.cal_fail) result.codes.cal_fail = true;
            result.codes.fe_trim = out.codes.fe_trim;
            for (int latch = 0; latch < lane::sampling_latches; ++latch) result.codes.trim[latch] = out.codes.trim[latch];
            result.cycles = lane.cycles();
            result.finished = true;
            return result;
        }
    }
    throw std::runtime_error(started ? "calibration: the offset step never ended" : "calibration: the offset step never started");
}

}
