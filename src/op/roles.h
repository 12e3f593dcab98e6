#pragma once
#include <string>
#include <vector>

#include "op/netlist.h"

namespace op {

enum class Role { tail, clock, dac_unit, dac_switch, pi_switch, reading, holding };

struct Rule {
    std::string cell;
    std::string name;  // local device name, or its stem when numbered
    bool numbered;     // the name is the stem followed by digits
    Role role;
    std::string group;
    bool in_headroom;  // counted in the headroom figure, else only logged
};

// The devices that the bench measures in each cell of the lane.
const std::vector<Rule>& lane_rules();

struct Member {
    Device device;
    Role role;
    std::string group;
    bool in_headroom;  // counted in the headroom figure, else only logged
};

// Devices picked by the rules. Throws when a rule matches nothing, so a renamed device
// fails rather than dropping out of the figures.
std::vector<Member> select(const std::vector<Device>& devices, const std::vector<Rule>& rules);

// STATIC LATCH
struct Latch {
    std::string instance;
    Device reading[2];
    Device holding[2];
    Device track;  // clock device under the reading pair
    Device hold;   // clock device under the holding pair
    std::string qp, qn;
};

// One entry a latch instance, each with all six devices, in instance order.
std::vector<Latch> latches(const std::vector<Member>& members);

}
