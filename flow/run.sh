#!/usr/bin/env bash
# Inulo controller through the OpenROAD flow
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD
work=$root/build/flow

# Check the tools and the kit
for tool in yosys openroad klayout make python3; do
  command -v "$tool" >/dev/null || { echo "flow: missing tool $tool" >&2; exit 1; }
done
for name in FLOW_HOME PDK_ROOT; do
  [ -n "${!name:-}" ] || { echo "flow: $name is not set" >&2; exit 1; }
done
[ -f "$FLOW_HOME/Makefile" ] || { echo "flow: no OpenROAD flow at $FLOW_HOME" >&2; exit 1; }
kit_lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Start from an empty work folder
rm -rf "$work"
mkdir -p "$work/timing"

# Run the stock flow to the routed block
# The flow runs inside the work folder because its last step leaves a scratch file in the current folder.
echo "flow: synthesis to detailed route, log in build/flow/flow.log"
if ! make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" finish \
    >"$work/flow.log" 2>&1; then
  tail -n 20 "$work/flow.log" >&2
  echo "flow: the flow failed" >&2
  exit 1
fi

# Time the routed block at each Liberty
# fast_hot is the fast Liberty at 100 C, for the leakage beside the macro's fast and hot corner.
for corner in slow fast typical fast_hot; do
  case $corner in
    slow) lib=sky130_fd_sc_hd__ss_100C_1v60.lib volts=1.60 ;;
    fast) lib=sky130_fd_sc_hd__ff_n40C_1v95.lib volts=1.95 ;;
    typical) lib=sky130_fd_sc_hd__tt_025C_1v80.lib volts=1.80 ;;
    fast_hot) lib=sky130_fd_sc_hd__ff_100C_1v95.lib volts=1.95 ;;
  esac
  echo "flow: timing the routed block at $lib"
  if ! FLOW_RESULTS="$work/results/sky130hd/inulo_ctrl/base" FLOW_CORNER=$corner FLOW_LIB="$kit_lib/$lib" \
      FLOW_VOLTS=$volts FLOW_SDC="$root/flow/constraint.sdc" FLOW_OUT="$work/timing" \
      openroad -threads 1 -no_init -no_splash -exit "$root/flow/time.tcl" >"$work/timing/$corner.log" 2>&1; then
    tail -n 20 "$work/timing/$corner.log" >&2
    echo "flow: timing at $corner failed" >&2
    exit 1
  fi
done

# Print the figures
python3 "$root/flow/figures.py" "$work"
