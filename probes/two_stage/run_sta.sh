#!/bin/sh
# Runs two_stage.tcl for both kits and both net modes; logs in probes/two_stage/runs/sta_<kit>_<net>.log.
# Usage (from anywhere): sh probes/two_stage/run_sta.sh [S1 ns] [C1 pF] [C2 pF]
RUNS=$(realpath -m "${TWO_STAGE_RUNS:-$(dirname "$0")/runs}")   # the gate sets build/two_stage
cd "$(dirname "$0")" || exit 1
S1=${1:-0.2}; C1=${2:-0.15}; C2=${3:-0.005}
mkdir -p "$RUNS"
md5sum ../../build/lib/tt/udtwin_sky130_fd_sc_hd__tt_025C_1v80.lib ../../build/lib/tt/udtwin_sky130_fd_sc_hdll__tt_025C_1v80.lib > "$RUNS/sta_libs.md5"
for kit in hd hdll; do
  for net in lumped spef; do
    KIT=$kit S1=$S1 C1=$C1 C2=$C2 NET=$net sta -no_init -no_splash -exit two_stage.tcl > "$RUNS/sta_${kit}_${net}.log" 2>&1
    echo "sta $kit $net: exit $?"
  done
done
sta -no_init -no_splash -exit report_dcalc_ccs.tcl > "$RUNS/sta_report_dcalc_ccs.log" 2>&1
echo "sta report_dcalc_ccs.tcl: exit $?"
grep -h '^RESULT' "$RUNS"/sta_hd_lumped.log "$RUNS"/sta_hd_spef.log "$RUNS"/sta_hdll_lumped.log "$RUNS"/sta_hdll_spef.log
