#!/usr/bin/env bash
# sequencer bench with the real-number model, and the reset test, in Icarus
set -euo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"
out="${1:-${SIGNOFF_DIR:-$root/build/verif}}"
mkdir -p "$out"
cd "$root"

for tool in iverilog vvp timeout; do
  command -v "$tool" >/dev/null || { echo "verif: $tool is not installed" >&2; exit 1; }
done
params=tests/cases/sequencer_model_params.txt
tones=tests/cases/sequencer_model_tones.txt
for file in rtl/sequencer.sv model/scanner_model.sv verif/sequencer_tb.sv verif/reset_tb.sv verif/extreme.txt \
            taps/lowpass.txt taps/bp60.txt taps/bp150.txt "$params" "$tones"; do
  [ -f "$file" ] || { echo "verif: $file is missing" >&2; exit 1; }
done

# the model's tone count is a parameter, fixed at compile time
tone_count=$(grep -cvE '^[[:space:]]*(#|$)' "$tones" || true)
[ "$tone_count" -gt 0 ] || { echo "verif: $tones holds no tone" >&2; exit 1; }

iverilog -g2012 -Wall -DMODEL -DTONES="$tone_count" -s sequencer_tb -o "$out/sequencer_tb.vvp" \
  verif/sequencer_tb.sv rtl/sequencer.sv model/scanner_model.sv > "$out/compile.log" 2>&1 \
  || { cat "$out/compile.log" >&2; echo "verif: sequencer_tb does not compile" >&2; exit 1; }
iverilog -g2012 -Wall -s reset_tb -o "$out/reset_tb.vvp" verif/reset_tb.sv rtl/sequencer.sv \
  >> "$out/compile.log" 2>&1 \
  || { cat "$out/compile.log" >&2; echo "verif: reset_tb does not compile" >&2; exit 1; }

# each bench must reach its end and print its count once
simulate() {
  local name=$1
  shift
  local status=0
  timeout 600 vvp -n "$out/$name.vvp" "$@" > "$out/$name.log" 2>&1 || status=$?
  if [ "$status" -ne 0 ]; then
    tail -20 "$out/$name.log" >&2
    echo "verif: $name stopped with exit $status" >&2
    return 1
  fi
  local lines
  lines=$(grep -cE '^failures = [0-9]+$' "$out/$name.log" || true)
  if [ "$lines" -ne 1 ]; then
    tail -20 "$out/$name.log" >&2
    echo "verif: $name did not reach its end" >&2
    return 1
  fi
  grep -E '^failures = [0-9]+$' "$out/$name.log" | awk '{ print $3 }'
}

bench_failures=$(simulate sequencer_tb +lowpass=taps/lowpass.txt +bp60=taps/bp60.txt +bp150=taps/bp150.txt \
  +extreme=verif/extreme.txt +model_params="$params" +model_tones="$tones")
reset_failures=$(simulate reset_tb)

grep '^FAIL' "$out/sequencer_tb.log" "$out/reset_tb.log" | head -20 || true
echo "bench_failures = $bench_failures"
echo "reset_failures = $reset_failures"
echo "failures = $((bench_failures + reset_failures))"
