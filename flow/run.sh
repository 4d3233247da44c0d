#!/usr/bin/env bash
# bq_logic flow
set -euo pipefail

if [ $# -ne 1 ]; then
  echo "usage: flow/run.sh WORK_FOLDER" >&2
  exit 2
fi
flow_dir="$(cd "$(dirname "$0")" && pwd)"
: "${FLOW_HOME:?FLOW_HOME is not set}"

# Start from an empty work folder, because make takes old results as up to date when only
# config.mk, the SDC or a hook has changed
mkdir -p "$1"
work="$(cd "$1" && pwd)"
if [ -n "$(ls -A "$work")" ]; then
  echo "flow: work folder $work is not empty" >&2
  exit 2
fi

# Give the flow's helper scripts a Python with PyYAML. They start as "env python3", which
# finds the project's virtual environment first when signoff runs the bench, and it has none.
python=""
for candidate in "${PYTHON_EXE:-}" python3 /usr/bin/python3; do
  if [ -n "$candidate" ] && command -v "$candidate" >/dev/null 2>&1 \
     && "$candidate" -c "import yaml" 2>/dev/null; then
    python="$(command -v "$candidate")"
    break
  fi
done
if [ -z "$python" ]; then
  echo "flow: no python3 with PyYAML found" >&2
  exit 2
fi
mkdir -p "$work/bin"
ln -s "$python" "$work/bin/python3"
export PATH="$work/bin:$PATH"
export PYTHON_EXE="$python"

# Yosys's abc can hang under a long TMPDIR
export TMPDIR=/tmp

orfs=(make --no-print-directory -f "$FLOW_HOME/Makefile" FLOW_HOME="$FLOW_HOME"
      DESIGN_CONFIG="$flow_dir/config.mk" WORK_HOME="$work")

# Synthesis and floorplan
cd "$work"
"${orfs[@]}" floorplan

# Constraints on the floorplan, which stop the flow when the derate works backwards
echo "Running constraints.tcl, stage 2_5_constraints"
if ! "${orfs[@]}" NUM_CORES=1 RUN_SCRIPT="$flow_dir/constraints.tcl" RUN_LOG_NAME_STEM=2_5_constraints \
     run > /dev/null; then
  echo "flow: the constraints stop the flow before placement" >&2
  exit 3
fi

# Placement to detailed routing
"${orfs[@]}" route

# Sign-off style timing, one corner a session, side by side
echo "Running timing.tcl, stage 7_timing"
"${orfs[@]}" NUM_CORES=1 RUN_SCRIPT="$flow_dir/timing.tcl" RUN_LOG_NAME_STEM=7_timing_slow \
  BQ_TIMING_CORNER=slow run > /dev/null &
slow=$!
"${orfs[@]}" NUM_CORES=1 RUN_SCRIPT="$flow_dir/timing.tcl" RUN_LOG_NAME_STEM=7_timing_fast \
  BQ_TIMING_CORNER=fast run > /dev/null &
fast=$!
status=0
wait $slow || status=1
wait $fast || status=1
if [ $status -ne 0 ]; then
  echo "flow: timing failed" >&2
  exit 1
fi
echo "flow: done in $work"
