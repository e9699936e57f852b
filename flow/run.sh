#!/usr/bin/env bash
# ==============================================================================
# run.sh  Stock OpenROAD flow on the control logic
# ==============================================================================

set -euo pipefail

flow=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
work=${1:-${SIGNOFF_DIR:?give the work folder as an argument or in SIGNOFF_DIR}}
: "${FLOW_HOME:?FLOW_HOME must point at OpenROAD-flow-scripts}"

mkdir -p "$work"
work=$(cd "$work" && pwd)

# A rerun starts from synthesis, so that no stale stage survives an edit.
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

make --no-print-directory -C "$FLOW_HOME" \
  DESIGN_CONFIG="$flow/config.mk" WORK_HOME="$work" finish > "$work/flow.log" 2>&1 || {
  tail -n 40 "$work/flow.log" >&2
  exit 1
}
