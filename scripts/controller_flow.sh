#!/usr/bin/env bash
# ============================================================================
# controller_flow.sh    OpenROAD flow of the access controller
# ============================================================================
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"

# Address width: 4 for the macro's controller, 6 for the bank's
width=${1:-4}
case $width in
    4) default_work=build/flow ;;
    6) default_work=build/flow64 ;;
    *) echo "controller_flow.sh: the controller is built for an address width of 4 or 6, not '$width'" >&2
       exit 2 ;;
esac

flow_home=${FLOW_HOME:-/opt/orfs/flow}
work=$(realpath -m "${SIGNOFF_DIR:-$default_work}/orfs")
results=$work/results/ihp-sg13g2/nosdl_ctrl/base
reports=$work/reports/ihp-sg13g2/nosdl_ctrl/base

for tool in make yosys openroad; do
    command -v "$tool" >/dev/null || { echo "missing tool: $tool" >&2; exit 1; }
done
[ -f "$flow_home/Makefile" ] || { echo "no ORFS flow in $flow_home" >&2; exit 1; }

# ----------------------------------------------------------------------------
# Synthesis to detailed routing
# ----------------------------------------------------------------------------

rm -rf "$work"
mkdir -p "$work"
export NOSDL_ROOT=$root
export NOSDL_AW=$width

if ! make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
        NUM_CORES=1 route >"$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    echo "the ORFS flow failed, see $work/flow.log" >&2
    exit 1
fi

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

PLATFORM_DIR=$flow_home/platforms/ihp-sg13g2 RESULTS_DIR=$results REPORTS_DIR=$reports \
    openroad -no_init -threads 1 -exit flow/figures.tcl 2>&1 | tee "$work/figures.log"

# user and system CPU time, of this shell and then of the flow's tools
times
