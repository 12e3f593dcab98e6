#include "op/roles.h"

#include <cctype>
#include <map>
#include <stdexcept>

namespace op {

const std::vector<Rule>& lane_rules() {
    static const std::vector<Rule> rules = {
        // TAILS
        {"ctle_stage", "ntp", true, Role::tail, "CTLE tail", true},
        {"ctle_stage", "ntn", true, Role::tail, "CTLE tail", true},
        {"cml_buffer", "n3", false, Role::tail, "buffer tail", true},
        {"phase_interpolator", "ntail", true, Role::tail, "interpolator tail", true},
        {"clock_buffer", "ntail", false, Role::tail, "clock buffer tail", true},

        // DACS
        {"current_dac", "nu", true, Role::dac_unit, "DAC unit", true},
        {"current_dac", "nwp", true, Role::dac_switch, "DAC switch", true},
        {"current_dac", "nwn", true, Role::dac_switch, "DAC switch", true},

        // LOGGED ONLY
        // The converter's tail leaves saturation whenever its single-ended output sits low, and
        // the interpolator's closed switches sit in triode as the DAC's do.
        {"cml_to_cmos", "n1", false, Role::tail, "CML-to-CMOS tail", false},
        {"phase_interpolator", "nsw_q", true, Role::pi_switch, "interpolator switch", false},
        {"phase_interpolator", "nsw_i", true, Role::pi_switch, "interpolator switch", false},

        // LATCHES
        {"cml_latch", "nckp", false, Role::clock, "latch clock", true},
        {"cml_latch", "nckn", false, Role::clock, "latch clock", true},
        {"cml_latch", "nrp", false, Role::reading, "reading pair", false},
        {"cml_latch", "nrn", false, Role::reading, "reading pair", false},
        {"cml_latch", "nhp", false, Role::holding, "holding pair", false},
        {"cml_latch", "nhn", false, Role::holding, "holding pair", false},
    };
    return rules;
}

static bool matches(const Rule& rule, const Device& device) {
    if (device.cell != rule.cell) return false;
    if (!rule.numbered) return device.local == rule.name;
    if (device.local.size() <= rule.name.size() || device.local.compare(0, rule.name.size(), rule.name) != 0)
        return false;
    for (size_t i = rule.name.size(); i < device.local.size(); ++i)
        if (!std::isdigit((unsigned char)device.local[i])) return false;
    return true;
}

std::vector<Member> select(const std::vector<Device>& devices, const std::vector<Rule>& rules) {
    std::vector<Member> members;
    std::vector<int> hits(rules.size(), 0);
    for (const auto& device : devices) {
        for (size_t r = 0; r < rules.size(); ++r) {
            if (!matches(rules[r], device)) continue;
            members.push_back({device, rules[r].role, rules[r].group, rules[r].in_headroom});
            ++hits[r];
            break;
        }
    }
    for (size_t r = 0; r < rules.size(); ++r)
        if (hits[r] == 0)
            throw std::runtime_error("no device " + rules[r].name + (rules[r].numbered ? "<n>" : "") + " in any " +
                                     rules[r].cell);
    return members;
}

std::vector<Latch> latches(const std::vector<Member>& members) {
    struct Parts {
        const Device* device[6] = {nullptr, nullptr, nullptr, nullptr, nullptr, nullptr};
    };
    static const char* names[6] = {"nrp", "nrn", "nhp", "nhn", "nckp", "nckn"};
    std::map<std::string, Parts> found;
    for (const auto& member : members) {
        if (member.device.cell != "cml_latch") continue;
        for (int i = 0; i < 6; ++i) {
            if (member.device.local != names[i]) continue;
            if (found[member.device.instance].device[i])
                throw std::runtime_error("latch " + member.device.instance + " has two " + names[i]);
            found[member.device.instance].device[i] = &member.device;
        }
    }
    std::vector<Latch> list;
    for (const auto& entry : found) {
        for (int i = 0; i < 6; ++i)
            if (!entry.second.device[i]) throw std::runtime_error("latch " + entry.first + " has no " + names[i]);
        Latch latch;
        latch.instance = entry.first;
        latch.reading[0] = *entry.second.device[0];
        latch.reading[1] = *entry.second.device[1];
        latch.holding[0] = *entry.second.device[2];
        latch.holding[1] = *entry.second.device[3];
        latch.track = *entry.second.device[4];
        latch.hold = *entry.second.device[5];
        latch.qn = latch.reading[0].drain;
        latch.qp = latch.reading[1].drain;
        list.push_back(latch);
    }
    return list;
}

}
