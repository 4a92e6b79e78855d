#!/bin/sh
# Correlator testbench run
set -eu
out=${SIGNOFF_DIR:-build/correlator}
mkdir -p "$out"
total=0

# Run the shipped 64-chip correlator, then the 32-chip one
for chips in 64 32; do
  if [ "$chips" = 64 ]; then
    settings="-Pcorrelator_tb.CHIPS=64"
  else
    settings="-Pcorrelator_tb.CHIPS=32 -Pcorrelator_tb.LOW_RATE_SWEEP=0 -Pcorrelator_tb.PATTERN=32'h9655aa66 -Pcorrelator_tb.OTHER=32'h3ceb3ffd -Pcorrelator_tb.SHIPPED_TOLERANCE=2 -Pcorrelator_tb.RELAXED_LOW=6 -Pcorrelator_tb.RELAXED_HIGH=7"
  fi
  echo "correlator: $chips chips, Icarus"
  # shellcheck disable=SC2086
  iverilog -g2012 -o "$out/correlator_$chips.vvp" -s correlator_tb $settings rtl/*.sv benches/correlator_tb.sv
  vvp -n "$out/correlator_$chips.vvp" >"$out/correlator_$chips.log" 2>&1 || true
  grep '^tb: ' "$out/correlator_$chips.log" | grep -v '^tb: FAIL' || true
  grep '^tb: FAIL' "$out/correlator_$chips.log" | head -20 || true

  # Take the figures only from a run that reached its end
  failures=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$out/correlator_$chips.log")
  if [ -z "$failures" ] || ! grep -q '^checks = [0-9]' "$out/correlator_$chips.log"; then
    echo "correlator: the $chips-chip run ended without its figures, see $out/correlator_$chips.log" >&2
    exit 1
  fi
  sed -n "s/^\(checks\|latency_chips\|false_matches_low\|false_matches_high\|failures\) = /\1_$chips = /p" "$out/correlator_$chips.log"
  total=$((total + failures))
done

echo "failures = $total"
