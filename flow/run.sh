#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# run.sh   OpenROAD flow and corner timing of the sequencer
# ---------------------------------------------------------------------------

set -euo pipefail

if [ $# -ne 1 ]; then
    echo "usage: flow/run.sh WORK_FOLDER" >&2
    exit 2
fi

flow=$(cd "$(dirname "$0")" && pwd)
mkdir -p "$1"
work=$(cd "$1" && pwd)
orfs=${FLOW_HOME:-/opt/orfs/flow}
libraries=$orfs/platforms/ihp-sg13g2/lib
results=$work/results/ihp-sg13g2/sequencer/base

# RTL to the routed, filled and extracted layout
cd "$work"
rm -rf results logs reports objects timing_*
make -f "$orfs/Makefile" FLOW_HOME="$orfs" DESIGN_CONFIG="$flow/config.mk" finish

# Slack at each corner, one loaded at a time
declare -A liberty=(
    [slow]=$libraries/sg13g2_stdcell_slow_1p08V_125C.lib
    [fast]=$libraries/sg13g2_stdcell_fast_1p32V_m40C.lib
)
for corner in slow fast; do
    FLOW_CORNER=$corner \
    FLOW_LIBERTY=${liberty[$corner]} \
    FLOW_ODB=$results/6_final.odb \
    FLOW_SPEF=$results/6_final.spef \
    FLOW_SDC=$flow/sequencer.sdc \
    FLOW_REPORT=$work/timing_$corner.txt \
        openroad -no_init -threads 1 -exit "$flow/timing.tcl"
done

# CPU time of the shell's children, the whole flow
times > "$work/cpu.txt"
