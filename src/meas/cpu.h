#pragma once

namespace meas {

// CPU seconds of this process and of its waited-for children, user and system.
double cpu_seconds();

}
