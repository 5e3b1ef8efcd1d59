#!/bin/sh
# pa_ctrl through the stock OpenROAD flow on sky130hd, then its figures
set -eu

cd "$(dirname "$0")/.."
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
root=$(pwd)
work="$root/build/flow"
results="$work/results/sky130hd/pa_ctrl/base"
reports="$work/reports/sky130hd/pa_ctrl/base"
logs="$work/logs/sky130hd/pa_ctrl/base"
liberty="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib"
export TMPDIR=/tmp

# fresh run, every stage
rm -rf "$work"
mkdir -p "$work"
start=$(date +%s)
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" finish drc > "$work/make.log" 2>&1; then
  tail -20 "$work/make.log" >&2
  echo "flow failed, see $work/make.log" >&2
  exit 1
fi
echo "flow took $(( $(date +%s) - start )) s" >&2

# violations
python3 - "$logs/5_2_route.json" "$reports/6_drc_count.rpt" <<'PY'
import json, sys
route = json.load(open(sys.argv[1]))
figures = {
    "route_drc": route["detailedroute__route__drc_errors"],
    "antenna_nets": route["detailedroute__antenna__violating__nets"],
    "antenna_pins": route["detailedroute__antenna__violating__pins"],
    "klayout_drc": int(open(sys.argv[2]).read().split()[0]),
}
for name, value in figures.items():
    print(f"{name} = {int(value)}")
print(f"violations = {sum(int(v) for v in figures.values())}")
PY

# slack, one corner at a time
worst=""
for corner in ss_n40C_1v60 ff_100C_1v95; do
  STA_LIBERTY="$liberty/sky130_fd_sc_hd__$corner.lib" \
  STA_NETLIST="$results/6_final.v" STA_SDC="$results/6_final.sdc" STA_SPEF="$results/6_final.spef" \
    sta -no_init -no_splash -exit flow/sta_corner.tcl > "$work/sta_$corner.log" 2>&1 || {
      cat "$work/sta_$corner.log" >&2
      exit 1
    }
  grep -q '^Warning: .*not found\|^Error' "$work/sta_$corner.log" && { cat "$work/sta_$corner.log" >&2; exit 1; }
  for check in setup hold; do
    slack=$(sed -n "s/^${check}_slack_ns = \([-0-9.eE+]*\)$/\1/p" "$work/sta_$corner.log")
    [ -n "$slack" ] || { echo "no $check slack at $corner" >&2; exit 1; }
    echo "${check}_slack_${corner}_ns = $slack"
    worst=$(python3 -c "import sys; v=[float(x) for x in sys.argv[1:] if x]; print(min(v))" $worst $slack)
  done
done
echo "worst_slack_ns = $worst"

# period of the clock that was timed
period=$(sed -n 's/^clock tck = \([0-9.]*\)$/\1/p' "$work/sta_ss_n40C_1v60.log")
[ -n "$period" ] || { echo "clock tck not timed" >&2; exit 1; }
echo "tck_period_ns = $(python3 -c "print(float('$period'))")"
