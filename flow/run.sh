#!/usr/bin/env bash
# ldo_seq through the stock OpenROAD flow; arguments are flow targets
# (default: finish), FLOW_WORK the work folder (default: build/flow)
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"

if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
    echo "run.sh: FLOW_HOME does not name the OpenROAD flow" >&2
    exit 1
fi
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}

if [ $# -eq 0 ]; then
    set -- finish
fi

exec make --no-print-directory -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$root/${FLOW_WORK:-build/flow}" \
    NUM_CORES="${FLOW_CORES:-2}" \
    "$@"
