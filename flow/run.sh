#!/usr/bin/env bash
# usage: flow/run.sh WORK_HOME
set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd)
work=${1:?usage: flow/run.sh WORK_HOME}
mkdir -p "$work"
work=$(cd "$work" && pwd)

# In CI the flow runs beside the ngspice bench runs, niced below it, on 8 cores, so it takes two.
exec make -C "${FLOW_HOME:?FLOW_HOME is not set}" \
  DESIGN_CONFIG="$here/config.mk" WORK_HOME="$work" NUM_CORES="${NUM_CORES:-2}" finish
