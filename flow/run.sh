#!/bin/bash
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"

flow() {
  make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG=flow/config.mk WORK_HOME="${WORK_HOME:-build/flow}" "$@"
}

if [ $# -gt 0 ]; then
  flow NUM_CORES=2 "$@"
  exit
fi

# Only the routers keep two threads busy. The other steps spend most of a second thread's CPU
# waiting in a spin, so they run on one.
flow NUM_CORES=1 cts
flow NUM_CORES=2 route
flow NUM_CORES=1
