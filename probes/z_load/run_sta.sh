#!/bin/sh
# Runs z_load.tcl for both kits with the load on port z and on net z; logs in probes/z_load/runs/sta_<kit>_<on>.out.
# Usage (from anywhere): sh probes/z_load/run_sta.sh [LOAD pF]
RUNS=$(realpath -m "$(dirname "$0")/runs")
cd "$(dirname "$0")" || exit 1
LOAD=${1:-0.002}
mkdir -p "$RUNS"
md5sum ../../build/lib/tt/udtwin_sky130_fd_sc_hd__tt_025C_1v80.lib ../../build/lib/tt/udtwin_sky130_fd_sc_hdll__tt_025C_1v80.lib > "$RUNS/sta_libs.md5"
status=0
for kit in hd hdll; do
  for on in port net; do
    KIT=$kit LOAD=$LOAD ON=$on sta -no_init -no_splash -exit z_load.tcl > "$RUNS/sta_${kit}_${on}.out" 2>&1
    rc=$?
    echo "sta $kit $on: exit $rc"
    [ $rc -eq 0 ] || status=1
  done
done
grep -h '^RESULT' "$RUNS"/sta_hd_port.out "$RUNS"/sta_hd_net.out "$RUNS"/sta_hdll_port.out "$RUNS"/sta_hdll_net.out
exit $status
