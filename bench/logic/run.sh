#!/bin/sh
# Offset-search testbench and reset test in Icarus, figures on stdout
set -eu

work=${SIGNOFF_DIR:-build/logic/bench}
mkdir -p "$work"

iverilog -g2012 -Wall -o "$work/cfia_trim_sar_tb.vvp" bench/logic/cfia_trim_sar_tb.sv logic/cfia_trim_sar.sv
iverilog -g2012 -Wall -o "$work/cfia_trim_sar_reset_tb.vvp" bench/logic/cfia_trim_sar_reset_tb.sv logic/cfia_trim_sar.sv

vvp -n "$work/cfia_trim_sar_tb.vvp" > "$work/cfia_trim_sar_tb.log"
vvp -n "$work/cfia_trim_sar_reset_tb.vvp" > "$work/cfia_trim_sar_reset_tb.log"
cat "$work/cfia_trim_sar_tb.log" "$work/cfia_trim_sar_reset_tb.log"

# each figure exactly once, so a bench that stopped before its summary fails
status=0
for figure in failures unknown_after_reset; do
  count=$(cat "$work/cfia_trim_sar_tb.log" "$work/cfia_trim_sar_reset_tb.log" | grep -c "^$figure = [0-9][0-9]*\$" || true)
  if [ "$count" != 1 ]; then
    echo "$figure printed $count times, expected once" >&2
    status=1
  fi
done
exit $status
