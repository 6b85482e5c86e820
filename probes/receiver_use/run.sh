#!/bin/sh
# Runs receiver_use.tcl on each kit's plain library as built, on a copy with every
# receiver_capacitance value doubled, and (control) on a copy with inv_8 A's pin capacitance doubled;
# the RESULT lines and their diffs go to runs/.
# Usage: sh probes/receiver_use/run.sh (from the project root, after python3 -m udtwin run)
cd "$(dirname "$0")" || exit 1
WORK=../../build/receiver_use
mkdir -p "$WORK" runs
for kit in hd hdll; do
  lib=../../build/lib/tt/udtwin_sky130_fd_sc_${kit}__tt_025C_1v80.lib
  sed "s/KIT/$kit/" receiver_use.v > "$WORK/receiver_use_$kit.v"
  python3 doubled.py "$lib" "$WORK/doubled_$kit.lib" > "runs/doubled_$kit.out"
  python3 doubled.py "$lib" "$WORK/pincap_$kit.lib" "sky130_fd_sc_${kit}__inv_8/A" >> "runs/doubled_$kit.out"
  md5sum "$lib" "$WORK/doubled_$kit.lib" "$WORK/pincap_$kit.lib" >> "runs/doubled_$kit.out"
  for copy in written doubled pincap; do
    [ $copy = written ] && use=$lib || use=$WORK/${copy}_$kit.lib
    LIB=$use KIT=$kit VERILOG=$WORK/receiver_use_$kit.v sta -no_init -no_splash -exit receiver_use.tcl \
      > "$WORK/sta_${kit}_$copy.log" 2>&1
    echo "sta $kit $copy: exit $?"
    grep '^RESULT' "$WORK/sta_${kit}_$copy.log" > "runs/sta_${kit}_$copy.out"
  done
  if diff "runs/sta_${kit}_written.out" "runs/sta_${kit}_doubled.out" > "runs/diff_$kit.out"; then
    echo "$kit: every delay and slew the same to the last digit printed"
  else
    echo "$kit: figures differ (runs/diff_$kit.out)"
  fi
  diff "runs/sta_${kit}_written.out" "runs/sta_${kit}_pincap.out" > "runs/diff_pincap_$kit.out"
  echo "$kit control: $(grep -c '^>' "runs/diff_pincap_$kit.out") of 8 RESULT lines move with inv_8 A's capacitance doubled"
done
