#!/usr/bin/env bash
# Logic bench of the wake-up sequencer: the self-checking bench and the reset test, in Icarus.
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$(realpath -m "${SIGNOFF_DIR:-$root/build/logic}")
mkdir -p "$work"
cd "$root"

# compile, run, and pass on the named figures
run_bench() {
  local top=$1
  shift
  local log="$work/$top.log"

  rm -f "$work/$top.vvp" "$log"
  if ! iverilog -g2012 -o "$work/$top.vvp" -s "$top" rtl/wake_seq.sv "tb/$top.sv"; then
    echo "run_logic: $top did not compile" >&2
    exit 1
  fi

  if ! timeout 120 vvp -n "$work/$top.vvp" > "$log" 2>&1; then
    tail -n 20 "$log" >&2
    echo "run_logic: $top did not finish (log: $log)" >&2
    exit 1
  fi

  grep -E '^(mismatch|failed|unknown|no wake-up):' "$log" | head -n 20 >&2 || true

  local figure line
  for figure in "$@"; do
    line=$(grep -E "^$figure = [0-9]+\$" "$log" || true)
    if [[ $(grep -c . <<< "$line") -ne 1 ]]; then
      echo "run_logic: $top printed no single line '$figure = N' (log: $log)" >&2
      exit 1
    fi
    echo "$line"
  done
}

run_bench wake_seq_tb cases gated_edges_sleep gated_edges_active failures
run_bench wake_seq_reset_tb reset_samples reset_wakeups unknown_outputs
