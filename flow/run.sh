#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run.sh    OpenROAD flow of gumlock_logic into a work folder
# ----------------------------------------------------------------------------
set -euo pipefail

if [ $# -ne 1 ]; then
    echo "usage: flow/run.sh WORK_FOLDER" >&2
    exit 2
fi
if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
    echo "flow/run.sh: FLOW_HOME does not hold the OpenROAD flow scripts" >&2
    exit 1
fi

flow=$(cd "$(dirname "$0")" && pwd)
mkdir -p "$1"
work=$(cd "$1" && pwd)

# ORFS's helper scripts run python3 from PATH and need PyYAML, which the
# project's venv lacks, so python3 is the flow's own Python in this run.
mkdir -p "$work/bin"
ln -sf "${PYTHON_EXE:-/usr/bin/python3}" "$work/bin/python3"
export PATH="$work/bin:$PATH"

# Stray files of the tools land in the work folder, never in FLOW_HOME
cd "$work"
orfs=(make --no-print-directory -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$flow/config.mk" WORK_HOME="$work")

TIMEFORMAT='flow_wall_s = %R
flow_user_s = %U
flow_system_s = %S'
{ time "${orfs[@]}" NUM_CORES=1 finish > "$work/flow.log" 2>&1; } 2> "$work/flow_time.txt" || {
    status=$?
    tail -n 30 "$work/flow.log" >&2
    echo "flow/run.sh: the flow failed (exit $status), log in $work/flow.log" >&2
    exit 1
}
cat "$work/flow_time.txt"

# Liberty sets of the flow's corners, for the timing and power runs
"${orfs[@]}" print-SLOW_LIB_FILES print-FAST_LIB_FILES print-TC_NLDM_LIB_FILES > "$work/libraries.txt"
