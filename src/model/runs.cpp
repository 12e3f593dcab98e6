#include "model/runs.h"

#include <algorithm>
#include <cmath>
#include <memory>
#include <stdexcept>

#include "meas/prbs.h"

namespace model {

std::function<int()> prbs31_levels() {
    auto generator = std::make_shared<meas::Prbs>(meas::prbs31());
    return [generator]() { return generator->next() ? 1 : -1; };
}

std::function<int()> prbs7_levels() {
    auto generator = std::make_shared<meas::Prbs>(meas::prbs7());
    return [generator]() { return generator->next() ? 1 : -1; };
}

namespace {

// dlev keeps tracking in mission mode, so it is left out.
bool same_frozen_codes(const Codes& a, const Codes& b) {
    return a.cal == b.cal && a.ctle == b.ctle && a.fe_trim == b.fe_trim && a.trim == b.trim;
}


}

TrainingResult train(const Params& params, Logic& logic, const TrainingSettings& settings,
                     std::function<int()> pattern, const Observer& observer) {
    Lane lane(params, logic, settings.lane, std::move(pattern));
    lane.reset();
    TrainingResult result;

    auto step = [&](const LogicInputs& inputs) -> const CycleRecord& {
        const CycleRecord& record = lane.cycle(inputs);
        if (observer) observer(lane, record);
        return record;
    };
    auto write = [&](int address, uint16_t value) {
        LogicInputs inputs;
        inputs.reg_write = true;
        inputs.reg_addr = address;
        inputs.reg_wdata = value;
        step(inputs);
    };
    uint16_t mode = settings.prbs31 ? reg::prbs31 : 0;

    // START
    // The reset synchroniser holds the registers for two more cycles after rst_n rises, and a
    // write in that time is lost without a sign, so the writes wait and the CTLE code is read back.
    for (int i = 0; i < 4; ++i) step(LogicInputs{});
    write(reg::ctle, (uint16_t)settings.ctle_code);
    if ((logic.read(reg::ctle) & 7) != settings.ctle_code) throw std::runtime_error("CTLE code register did not take the write");
    if (settings.start_code >= 0) write(reg::pi_code, (uint16_t)settings.start_code);
    while (lane.cycles() < 4 * settings.start_words) step(LogicInputs{});
    write(reg::control, reg::start | mode);

    // LOCK
    long timeout_cycles = 4 * (settings.start_words + settings.timeout_words);
    bool calibrating = false;
    while (lane.cycles() < timeout_cycles) {
        const CycleRecord& record = step(LogicInputs{});
        if (record.outputs.cal_fail) result.cal_fail = true;
        if (record.outputs.codes.cal) result.cal_dlev = record.outputs.codes.dlev;
        if (record.outputs.train_step == step::offset_cal) calibrating = true;
        else if (calibrating && settings.calibration_only) break;
        if (record.outputs.locked) {
            result.locked = true;
            break;
        }
        if (record.outputs.train_fail) break;
    }
    result.lock_words = result.locked ? (lane.cycles() + 3) / 4 : settings.start_words + settings.timeout_words;
    result.code_wraps_before_lock = lane.code_wraps();
    result.codes_at_lock = lane.codes();

    // PRBS CHECK
    auto check = [&](const std::function<const CycleRecord&()>& next) {
        for (long i = 0; i < 4 * settings.settle_words; ++i) next();
        lane.measure_phase(true);
        PrbsChecker checker(settings.prbs31 ? 31 : 7, settings.prbs31 ? 28 : 6);
        long limit = lane.cycles() + settings.check_bits / 8 + 4 * 4096;
        while (checker.bits() < settings.check_bits && lane.cycles() < limit) {
            const CycleRecord& record = next();
            for (int bit = 0; bit < 8; ++bit) checker.feed((record.data >> bit) & 1);
        }
        lane.measure_phase(false);
        result.checked_bits = checker.bits();
        result.errors = checker.errors();
        result.mean_phase_ps = lane.mean_phase_ps();
        result.phase_samples = lane.phase_samples();
        result.phase_records = lane.phase_records();
    };
    auto plain = [&]() -> const CycleRecord& { return step(LogicInputs{}); };
    if (result.locked && settings.check_bits > 0 && !settings.check_in_mission) check(plain);

    // MISSION
    // The gain ramp starts at the freeze, and the PRBS check of check_in_mission runs inside it.
    bool mission = settings.mission_words > 0 || (settings.check_in_mission && settings.check_bits > 0);
    if (result.locked && mission) {
        long limit = lane.cycles() + 4 * 4096;
        while (!lane.outputs().prbs_ok && !lane.outputs().train_fail && lane.cycles() < limit) step(LogicInputs{});
        write(reg::control, reg::mission | mode);
        limit = lane.cycles() + 4 * 64;
        while (!lane.outputs().mission_mode && lane.cycles() < limit) step(LogicInputs{});
        if (lane.outputs().mission_mode) {
            result.mission_entered = true;
            Codes trained = lane.codes();
            result.dlev_low = result.dlev_high = trained.dlev;
            if (settings.blind_in_mission) lane.blind_errors(true);
            long mission_cycles = 0;
            auto tracked = [&]() -> const CycleRecord& {
                lane.set_gain(ramped_gain(settings, mission_cycles++));
                const CycleRecord& record = step(LogicInputs{});
                if (!same_frozen_codes(trained, lane.codes())) result.codes_held = false;
                result.dlev_low = std::min(result.dlev_low, lane.codes().dlev);
                result.dlev_high = std::max(result.dlev_high, lane.codes().dlev);
                return record;
            };
            if (settings.check_in_mission && settings.check_bits > 0) check(tracked);
            while (mission_cycles < 4 * settings.mission_words) tracked();
        }
    }

    const LogicOutputs& outputs = lane.outputs();
    result.cal_fail = result.cal_fail || outputs.cal_fail;
    result.train_fail = outputs.train_fail;
    result.prbs_ok = outputs.prbs_ok;
    result.mission_mode = outputs.mission_mode;
    result.locked_at_end = outputs.locked;
    result.lock_lost = (logic.read(reg::lock_loss) >> 15) & 1;
    result.last_step = outputs.train_step;
    result.codes_at_end = outputs.codes;
    result.pi_code_at_end = code_of(lane.position());
    result.pi_violations = lane.pi_violations();
    result.monitor_mismatches = lane.monitor_mismatches();
    result.words = lane.cycles() / 4;
    return result;
}

double ramped_gain(const TrainingSettings& settings, long mission_cycles) {
    long outage = mission_cycles - 4 * settings.outage_from_words;
    if (settings.outage_words > 0 && outage >= 0 && outage < 4 * settings.outage_words) return 0.0;
    if (settings.gain_ramp_words <= 0) return settings.mission_gain;
    double done = std::min(1.0, mission_cycles / (4.0 * settings.gain_ramp_words));
    return 1.0 + (settings.mission_gain - 1.0) * done;
}

void VoteWindows::word(Logic& logic, bool locked) {
    if (!locked) {
        sequence_ = -1;
        return;
    }
    uint16_t value = logic.read(reg::lock_nonzero);
    int sequence = (value >> 11) & 7;
    if (sequence_ >= 0 && sequence != sequence_) {
        if (sequence != ((sequence_ + 1) & 7)) throw std::runtime_error("vote windows: a window ended unread");
        counts_.push_back(value & 0x7ff);
        if ((value >> 14) & 1) ++starved_;
    }
    sequence_ = sequence;
}

int VoteWindows::least() const {
    if (counts_.empty()) throw std::runtime_error("vote windows: no window after lock");
    return *std::min_element(counts_.begin(), counts_.end());
}

int VoteWindows::percentile(double percent) const {
    if (counts_.empty()) throw std::runtime_error("vote windows: no window after lock");
    std::vector<int> sorted = counts_;
    std::sort(sorted.begin(), sorted.end());
    long rank = (long)std::ceil(percent / 100.0 * sorted.size());
    return sorted[std::max(rank, 1L) - 1];
}

void VoteWindows::merge(const VoteWindows& other) {
    counts_.insert(counts_.end(), other.counts_.begin(), other.counts_.end());
    starved_ += other.starved_;
}

void DriftTally::add(const TrainingResult& result) {
    long bits = result.mission_mode ? result.checked_bits : 0;
    errors += result.errors;
    if (fewest_bits < 0 || bits < fewest_bits) fewest_bits = bits;
    if (result.lock_lost || !result.locked_at_end) ++lock_lost;
}

void Tally::add(const TrainingResult& result) {
    ++runs;
    if (!result.locked) ++unlocked;
    if (result.lock_words > worst_lock_words) worst_lock_words = result.lock_words;
    total_errors += result.errors;
    if (shortest_bits < 0 || result.checked_bits < shortest_bits) shortest_bits = result.checked_bits;
    phase_sum_ps += result.mean_phase_ps * result.phase_samples;
    phase_samples += result.phase_samples;
}

}
