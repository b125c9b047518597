#!/bin/sh
# sequencer testbench in Icarus, figures on stdout
set -eu
folder=${SIGNOFF_DIR:-build/logic}
mkdir -p "$folder"
iverilog -g2012 -Wall -o "$folder/sequencer_tb.vvp" rtl/sequencer.sv tests/logic/sequencer_tb.sv
vvp -n "$folder/sequencer_tb.vvp" > "$folder/sequencer_tb.log"
figures=$(grep -E '^(failures|unknown_outputs) = [0-9]+$' "$folder/sequencer_tb.log" || true)
if [ "$(printf '%s\n' "$figures" | grep -c .)" -ne 2 ]; then
  echo "sequencer testbench printed no verdict, see $folder/sequencer_tb.log" >&2
  exit 1
fi
printf '%s\n' "$figures"
