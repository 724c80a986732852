#!/bin/bash
# ------------------------------------------------------------------------------
# run.sh                     khucap_ctrl through ORFS, then its figures
# ------------------------------------------------------------------------------
set -euo pipefail

: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-${SIGNOFF_DIR:?give a build folder or set SIGNOFF_DIR}}
mkdir -p "$work"
work=$(cd "$work" && pwd)
lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
results=$work/orfs/results/sky130hd/khucap_ctrl/base

# ------------------------------------------------------------------------------
# Stock flow, fresh and on two cores
# ------------------------------------------------------------------------------

# The caller's make variables must not reach the flow, and abc hangs on a long TMPDIR.
rm -rf "$work/orfs" "$work"/sta_*.log
mkdir -p "$work/orfs"
start=$(date +%s)
if ! (cd "$work/orfs" && env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL TMPDIR=/tmp NUM_CORES=2 \
        make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work/orfs" finish) > "$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  echo "error: the flow failed, log in $work/flow.log" >&2
  exit 1
fi

# ------------------------------------------------------------------------------
# Routed slack, one Liberty view at a time
# ------------------------------------------------------------------------------

for view in ss_100C_1v60 ss_n40C_1v60 ff_n40C_1v95; do
  if ! FLOW_ODB=$results/6_final.odb FLOW_SPEF=$results/6_final.spef \
       FLOW_LIB=$lib/sky130_fd_sc_hd__$view.lib FLOW_SDC=$root/flow/khucap_ctrl.sdc \
       openroad -no_init -exit -threads 2 "$root/flow/sta.tcl" > "$work/sta_$view.log" 2>&1; then
    tail -n 20 "$work/sta_$view.log" >&2
    echo "error: timing at $view failed, log in $work/sta_$view.log" >&2
    exit 1
  fi
done

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

python3 -B "$root/flow/figures.py" "$work"
echo "flow run time: $(( $(date +%s) - start )) s" >&2
