#!/bin/sh
# albanc_ctrl from RTL to a routed layout (6_final) through the stock OpenROAD flow, ihp-sg13g2.
#
#   flow/run.sh [WORK]    WORK: the flow's work folder, default build/flow/work (emptied first)
#
# Reads flow/config.mk; writes only under WORK (logs/, objects/, reports/, results/), never under
# $FLOW_HOME. Two cores. Exits non-zero when any step of the flow fails or 6_final is missing.
set -eu

here=$(cd "$(dirname "$0")" && pwd)
work=${1:-$here/../build/flow/work}
: "${FLOW_HOME:?FLOW_HOME is not set (the stock flow, e.g. /opt/orfs/flow)}"

mkdir -p "$work"
work=$(cd "$work" && pwd)
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"   # each run builds anew

make -C "$FLOW_HOME" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$work" NUM_CORES=2 finish

final="$work/results/ihp-sg13g2/albanc_ctrl/base/6_final.odb"
[ -s "$final" ] || { echo "run.sh: the flow ended without $final" >&2; exit 1; }
echo "run.sh: routed block in $final"
