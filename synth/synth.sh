#!/bin/sh
# Synthesise pa_ctrl onto sky130_fd_sc_hd and write spice/pa_ctrl.spice
# (SYNTH_OUT and SPICE_OUT move both, for the logic bench)
set -eu

cd "$(dirname "$0")/.."
: "${PDK_ROOT:?PDK_ROOT is not set}"
cells="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd"
liberty="$cells/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
out=${SYNTH_OUT:-build/synth}
spice=${SPICE_OUT:-spice/pa_ctrl.spice}
mkdir -p "$out"
export TMPDIR=/tmp

# constant outputs and feedthroughs need real cells in SPICE
yosys -q -l "$out/pa_ctrl.log" -p "
read_liberty -lib -ignore_miss_func $liberty
read_verilog -sv rtl/pa_ctrl.sv
hierarchy -check -top pa_ctrl
synth -top pa_ctrl -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty -dont_use *lpflow* -dont_use *probe*
opt_clean -purge
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
insbuf -buf sky130_fd_sc_hd__buf_2 A X
opt_clean -purge
check -assert
tee -o $out/pa_ctrl.stat stat -liberty $liberty
write_json $out/pa_ctrl.json
write_verilog -noattr $out/pa_ctrl.v
"

python3 synth/spice_netlist.py "$out/pa_ctrl.json" "$cells/spice/sky130_fd_sc_hd.spice" "$liberty" \
  --top pa_ctrl --ports "EN TEST_EN TCK LOW HIGH PA_EN STROBE ASEL DSEL DATA" \
  --command "synth/synth.sh" > "$spice.new"
mv "$spice.new" "$spice"
