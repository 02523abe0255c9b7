#!/bin/sh
# Stock OpenROAD flow on the control logic, then its power at typical: flow/run.sh WORK_FOLDER
set -eu

here=$(cd "$(dirname "$0")" && pwd)
mkdir -p "$1"
work=$(cd "$1" && pwd)/orfs
results=$work/results/sky130hd/sscg_logic/base
reports=$work/reports/sky130hd/sscg_logic/base
logs=$work/logs/sky130hd/sscg_logic/base

# from the work folder, so that the tools' stray files land there and not in the flow's tree
mkdir -p "$work"

# A parent make's -j reaches the flow through MAKEFLAGS, and under it the stock flow finds no
# rule for its floorplan's SDC. The flow runs one job at a time, on the bench's one core.
unset MAKEFLAGS MFLAGS MAKELEVEL
cd "$work"
make --file="$FLOW_HOME/Makefile" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$work" "$logs/6_report.log"

RESULTS_DIR=$results REPORTS_DIR=$reports openroad -no_init -exit "$here/power.tcl"
