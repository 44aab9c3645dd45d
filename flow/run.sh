#!/bin/bash
set -euo pipefail

fail() {
  echo "error: $*" >&2
  exit 1
}

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
out=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$out"
out=$(cd "$out" && pwd)
work=$out/orfs
results=$work/results/ihp-sg13g2/cal_ctrl/base
logs=$work/logs/ihp-sg13g2/cal_ctrl/base

[ -n "${FLOW_HOME:-}" ] || fail "FLOW_HOME is not set"
for tool in make openroad sta yosys klayout python3; do
  command -v $tool >/dev/null || fail "$tool not found"
done

# abc hangs under a long TMPDIR
export TMPDIR=/tmp

# tool state stays in the run folder
export KLAYOUT_HOME=$out/klayout XDG_STATE_HOME=$out/state

# stock flow
# make lvs is left out because the flow's lvs target fails as installed
rm -rf "$work"
make --no-print-directory -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=1 finish \
  >"$out/flow.log" 2>&1 || fail "the flow stopped, see $out/flow.log"
for file in "$results/6_final.odb" "$results/6_final.v" "$results/6_final.gds" "$logs/5_2_route.json"; do
  [ -s "$file" ] || fail "the flow left no $file"
done

# routing violations
violations=$(python3 -c 'import json, sys; print(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"])' \
  "$logs/5_2_route.json") || fail "no routing violation count in $logs/5_2_route.json"
[[ $violations =~ ^[0-9]+$ ]] || fail "unreadable routing violation count '$violations'"

# one corner at a time
# the flow's extraction rules are nominal, and the kit's max and min rules lie about 12% either side in capacitance
setups=()
holds=()
for corner in slow fast; do
  case $corner in
    slow) factor=1.12 library=sg13g2_stdcell_slow_1p08V_125C ;;
    fast) factor=0.88 library=sg13g2_stdcell_fast_1p32V_m40C ;;
  esac

  FINAL_ODB=$results/6_final.odb RCX_RULES=$FLOW_HOME/platforms/ihp-sg13g2/IHP_rcx_patterns.rules \
    CAPACITANCE_FACTOR=$factor SPEF=$out/$corner.spef \
    openroad -no_init -exit "$root/flow/extract.tcl" >"$out/extract_$corner.log" 2>&1 \
    || fail "extraction at $corner stopped, see $out/extract_$corner.log"
  [ -s "$out/$corner.spef" ] || fail "extraction at $corner wrote no $out/$corner.spef"

  LIBERTY=$FLOW_HOME/platforms/ihp-sg13g2/lib/$library.lib NETLIST=$results/6_final.v SPEF=$out/$corner.spef \
    SDC=$root/flow/constraint.sdc \
    sta -no_init -exit "$root/flow/sta.tcl" >"$out/sta_$corner.log" 2>&1 \
    || fail "timing at $corner stopped, see $out/sta_$corner.log"
  if grep -q -E '^(Error|Warning)' "$out/sta_$corner.log"; then
    fail "timing at $corner complained, see $out/sta_$corner.log"
  fi

  corner_setup=$(awk '$1 == "setup_slack" { print $2 }' "$out/sta_$corner.log")
  corner_hold=$(awk '$1 == "hold_slack" { print $2 }' "$out/sta_$corner.log")
  [ -n "$corner_setup" ] && [ -n "$corner_hold" ] || fail "no slack at $corner in $out/sta_$corner.log"
  printf '%s corner: setup slack %.4f ns, hold slack %.4f ns\n' $corner "$corner_setup" "$corner_hold" >&2

  setups+=("$corner_setup")
  holds+=("$corner_hold")
done

echo "setup_slack_ns = $(printf '%s\n' "${setups[@]}" | sort -g | head -1)"
echo "hold_slack_ns = $(printf '%s\n' "${holds[@]}" | sort -g | head -1)"
echo "route_violations = $violations"
