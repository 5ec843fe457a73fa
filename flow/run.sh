#!/usr/bin/env bash
# sequencer through the stock OpenROAD flow on sky130hd, then each corner timed alone
set -euo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"
out="$(mkdir -p "${1:-$root/build/flow}" && cd "${1:-$root/build/flow}" && pwd)"
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
for tool in make openroad yosys python3; do
  command -v "$tool" >/dev/null || { echo "flow: $tool is not installed" >&2; exit 1; }
done
export TMPDIR=/tmp
export SEQUENCER_ROOT="$root"
export NUM_CORES="$(nproc)"

# stale results would read as this run's; --timing-only times an existing route again
if [ "${2:-}" != "--timing-only" ]; then
rm -rf "$out/results" "$out/logs" "$out/reports" "$out/objects" "$out/sta"
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$out" \
     > "$out/flow.log" 2>&1; then
  tail -30 "$out/flow.log" >&2
  echo "flow: the stock flow stopped, see $out/flow.log" >&2
  exit 1
fi
fi

results="$out/results/sky130hd/sequencer/base"
for file in "$results/6_final.odb" "$results/6_final.spef"; do
  [ -f "$file" ] || { echo "flow: $file is missing" >&2; exit 1; }
done

# each corner at each limit of the input duty cycle alone, with its own clock and phase timing, from
# the routed database and its extraction
rm -rf "$out/sta"
mkdir -p "$out/sta"
for run in slow_48 slow_52 fast_48 fast_52; do
  corner="${run%_*}"
  duty="${run#*_}"
  case $corner in
    slow) liberty="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib" ;;
    fast) liberty="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_100C_1v95.lib" ;;
  esac
  cat > "$out/sta/$run.tcl" <<TCL
read_liberty $liberty
read_db $results/6_final.odb
read_spef $results/6_final.spef
set ::timing_corner $corner
set ::timing_duty $duty
read_sdc $root/flow/sequencer.sdc
set_propagated_clock [get_clocks clk]
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks
report_checks -path_delay max -group_path_count 8 -fields {slew cap input_pins} -digits 3
report_checks -path_delay min -group_path_count 8 -fields {slew cap input_pins} -digits 3
puts "setup_slack [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "hold_slack [sta::format_time [sta::worst_slack_cmd min] 4]"
TCL
  openroad -no_splash -exit "$out/sta/$run.tcl" > "$out/sta/$run.log" 2>&1 \
    || { tail -20 "$out/sta/$run.log" >&2; echo "flow: timing of $run failed" >&2; exit 1; }
done

python3 -m flow.reports "$out"
