#!/bin/sh
# sequencer through the stock OpenROAD flow on sky130hd, figures on stdout
set -eu
root=$(pwd)
folder=${SIGNOFF_DIR:-build/flow}
mkdir -p "$folder"
folder=$(cd "$folder" && pwd)
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow}"
: "${PDK_ROOT:?PDK_ROOT must name the PDK}"

library=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
export SLOW_LIB_FILES=$library/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES=$library/sky130_fd_sc_hd__ff_n40C_1v95.lib
export TMPDIR=/tmp
export NUM_CORES=2

# make runs from the run folder, because some steps write into the working directory
results=$folder/results/sky130hd/sequencer/base
rm -rf "$folder/logs" "$folder/objects" "$folder/reports" "$folder/results"
if ! (cd "$folder" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$folder" FLOW_HOME="$FLOW_HOME") > "$folder/flow.log" 2>&1; then
  echo "OpenROAD flow failed, see $folder/flow.log" >&2
  exit 1
fi

# sign-off timing, one corner a session
for corner in slow fast; do
  if [ "$corner" = slow ]; then lib=$SLOW_LIB_FILES; else lib=$FAST_LIB_FILES; fi
  if ! SEQUENCER_LIB=$lib SEQUENCER_RESULTS=$results \
      sta -no_init -no_splash -exit "$root/flow/sta.tcl" > "$folder/sta_$corner.rpt" 2>&1; then
    echo "OpenSTA failed at the $corner corner, see $folder/sta_$corner.rpt" >&2
    exit 1
  fi
done

python3 "$root/benches/flow_figures.py" \
  --route-log "$folder/logs/sky130hd/sequencer/base/5_2_route.log" \
  --drc "$folder/reports/sky130hd/sequencer/base/5_route_drc.rpt" \
  --slow "$folder/sta_slow.rpt" \
  --fast "$folder/sta_fast.rpt"
