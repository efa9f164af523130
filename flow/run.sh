#!/usr/bin/env bash
# Runs nbc_logic through the stock ORFS flow; outputs go under WORK_HOME (default build/flow).
set -euo pipefail

flow_dir=$(cd "$(dirname "$0")" && pwd)
root=$(dirname "$flow_dir")
work=${WORK_HOME:-$root/build/flow}
target=${1:-finish}

export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
mkdir -p "$work"

exec make -C "$FLOW_HOME" --no-print-directory \
  DESIGN_CONFIG="$flow_dir/config.mk" FLOW_DIR="$flow_dir" \
  WORK_HOME="$work" NUM_CORES=2 "$target"
