#!/usr/bin/env bash
# power of the synthesized sequencer at typical, running at 200 MHz after its writes
set -euo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"
out="${1:?usage: sequencer_power.sh FOLDER}"
mkdir -p "$out"
cells="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd"
export TMPDIR=/tmp

cd "$root"
SEQUENCER_NETLIST="$out/sequencer_syn.v" yosys -q -l "$out/synth.log" -c flow/synth.tcl
python3 -m taps.tables bp150 > "$out/words.hex"

iverilog -g2012 -I verif -DFUNCTIONAL -DUNIT_DELAY=#0.05 \
  -DWORDS="\"$out/words.hex\"" -DVCD="\"$out/sequencer.vcd\"" \
  -o "$out/workload.vvp" \
  "$cells/verilog/primitives.v" "$cells/verilog/sky130_fd_sc_hd.v" \
  "$out/sequencer_syn.v" flow/sequencer_workload.sv
vvp -n "$out/workload.vvp" > "$out/workload.log"

cat > "$out/power.tcl" <<TCL
read_liberty $cells/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
read_verilog $out/sequencer_syn.v
link_design sequencer
create_clock -name clk -period 5 [get_ports clk]
set_load 0.01 [all_outputs]
read_vcd -scope sequencer_workload/dut $out/sequencer.vcd
report_power
exit
TCL
sta -no_splash -exit "$out/power.tcl" > "$out/power.log"
awk '$1 == "Total" { found = 1; printf "sequencer_mw = %.4f\n", $5 * 1e3 } END { if (!found) exit 1 }' "$out/power.log"
