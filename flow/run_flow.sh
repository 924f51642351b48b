#!/usr/bin/env bash
# ============================================================================
# run_flow.sh : stock OpenROAD flow of tick_ready into one work folder
# ============================================================================

set -euo pipefail

if [ $# -ne 1 ]; then
  echo "usage: flow/run_flow.sh WORK_DIR" >&2
  exit 2
fi
if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
  echo "run_flow.sh: FLOW_HOME does not hold the OpenROAD flow" >&2
  exit 1
fi

flow_dir=$(cd "$(dirname "$0")" && pwd)
work=$(realpath -m "$1")

# The work folder is emptied, so only a folder named orfs that does not
# hold the project's sources is taken.
if [ "$(basename "$work")" != orfs ] || [ "$work" = "$flow_dir" ] \
   || [ "${flow_dir#"$work"/}" != "$flow_dir" ]; then
  echo "run_flow.sh: $work is not a work folder named orfs outside the sources" >&2
  exit 1
fi

# Every run starts from an empty folder, so no result of an earlier run is
# taken up by make.
rm -rf "$work"
mkdir -p "$work"

make -C "$FLOW_HOME" \
  DESIGN_CONFIG="$flow_dir/config.mk" \
  WORK_HOME="$work" \
  NUM_CORES=2 \
  finish
