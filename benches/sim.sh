#!/usr/bin/env bash
# make sim: the sp, noise, wake and wake_pulse benches at tt side by side, each reported as it ends
# with its time, then the per-code table of benches/sim_table.py.
set -u
mkdir -p build/sim
benches=(sp noise wake wake_pulse)

run() {
  local bench=$1 start=$SECONDS
  if signoff sim signoff/gayal_front.toml "$bench" --corner tt --samples 0 --out "build/sim/$bench" \
      > "build/sim_$bench.log" 2>&1; then
    echo "$bench: done in $((SECONDS - start)) s"
  else
    echo "$bench: failed after $((SECONDS - start)) s (build/sim_$bench.log):"
    tail -20 "build/sim_$bench.log"
    return 1
  fi
}

echo "running ${benches[*]} at tt (the core, lna_out and lna_tank extracted)"
for bench in "${benches[@]}"; do run "$bench" & done
failed=0
for _ in "${benches[@]}"; do wait -n || failed=1; done
[ "$failed" = 0 ] || exit 1
exec .venv/bin/python benches/sim_table.py build/sim
