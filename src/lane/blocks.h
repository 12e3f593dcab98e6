#pragma once
#include <string>
#include <vector>

#include "lane/instants.h"
#include "lane/latency.h"
#include "lane/params.h"
#include "lane/responses.h"
#include "lane/spice.h"

namespace lane {

// Everything that the model takes from the transistors at a corner, with the figures that
// came with it.
struct BlockRun {
    BlockParams params;
    std::vector<double> pulse_eyes_mv;   // a CTLE code
    int best_code = 0;                   // widest pulse-response eye
    Response transient_pulse;            // at best_code
    int reference_code = 0;              // code of the compression pulse
    double compression = 1;              // applied to every response
    double linear_h0_mv = 0;             // best_code before the compression
    ResponseAgreement agreement;
    Latency latency;
    StaticCheck buffer_check;
    Instants instants;
    double blocks_cpu_s = 0;
    double tables_cpu_s = 0;
};

// Runs every block deck in the corner's folder and writes params.txt there.
BlockRun measure_blocks(const Corner& corner);

// Prints the block figures as "name = value" lines.
void print_blocks(const BlockRun& run);

}
