#!/bin/sh
# capmon_seq stock flow run
set -eu

# make the work folder
project=$(cd "$(dirname "$0")/.." && pwd)
work=${WORK_HOME:-$project/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)

# Yosys's ABC can hang under a long TMPDIR.
export TMPDIR=/tmp

# run the stock flow there
echo "flow: capmon_seq on sky130hd in $work"
cd "$work"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$project/flow/config.mk" WORK_HOME="$work" "$@"
echo "flow: finished"
