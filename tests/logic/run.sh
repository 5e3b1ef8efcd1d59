#!/bin/sh
# Sequencer benches in Icarus, on the RTL and on its synthesised netlist
set -eu

cd "$(dirname "$0")/../.."
: "${PDK_ROOT:?PDK_ROOT is not set}"
models="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog"
work=build/logic
rm -rf "$work"
mkdir -p "$work"

# netlist of this revision, away from the committed one
SYNTH_OUT="$work/synth" SPICE_OUT="$work/pa_ctrl.spice" sh synth/synth.sh

# the figure NAME from a log, which must print it exactly once
figure() {
  values=$(sed -n "s/^$1 = \([0-9][0-9]*\)$/\1/p" "$2")
  if [ "$(printf '%s\n' "$values" | grep -c .)" -ne 1 ]; then
    echo "no single $1 in $2" >&2
    exit 1
  fi
  printf '%s\n' "$values"
}

failures=0
unknowns=0
for design in rtl netlist; do
  case $design in
    rtl) source=rtl/pa_ctrl.sv ;;
    netlist) source="$work/synth/pa_ctrl.v" ;;
  esac
  design_unknowns=0

  # cycle by cycle against the reference
  iverilog -g2012 -I tests/logic -DFUNCTIONAL -DUNIT_DELAY=#1 -o "$work/logic_$design.vvp" -s tb_logic \
    tests/logic/tb_logic.sv tests/logic/reference.sv "$source" \
    "$models/primitives.v" "$models/sky130_fd_sc_hd.v"
  vvp -n "$work/logic_$design.vvp" > "$work/logic_$design.log"
  count=$(figure failures "$work/logic_$design.log")
  checks=$(figure checks "$work/logic_$design.log")
  decoded=$(figure decoded "$work/logic_$design.log")
  echo "${design}_failures = $count"
  echo "${design}_checks = $checks"
  echo "${design}_frames_decoded = $decoded"
  failures=$((failures + count))

  # power-up in power-down and transmit, TCK running and stopped
  iverilog -g2012 -I tests/logic -DFUNCTIONAL -DUNIT_DELAY=#1 -o "$work/reset_$design.vvp" -s tb_reset \
    tests/logic/tb_reset.sv "$source" "$models/primitives.v" "$models/sky130_fd_sc_hd.v"
  for power_up in 0 1 2 3; do
    vvp -n "$work/reset_$design.vvp" +case=$power_up > "$work/reset_${design}_$power_up.log"
    count=$(figure reset_unknowns "$work/reset_${design}_$power_up.log")
    design_unknowns=$((design_unknowns + count))
  done
  echo "${design}_reset_unknowns = $design_unknowns"
  unknowns=$((unknowns + design_unknowns))
done

echo "failures = $failures"
echo "reset_unknowns = $unknowns"
