#!/usr/bin/env bash
# Crossed corners of the transmit blocks' shortest benches, one signoff sim run a point.
set -euo pipefail

benches="tx_mux4 tx_sst tx_sst_z tx_cal_search"
points=(
  "ss_0c       --corner ss --at temp=0"
  "ff_100c     --corner ff --at temp=100"
  "ff_lowv     --corner ff --at vdd=0.665 --at temp=100"
  "ss_rc_low   --corner ss --at rfac=0.85 --at cfac=0.90"
  "ff_rc_high  --corner ff --at rfac=1.15 --at cfac=1.10"
)

mkdir -p build/signoff/tx_corners
status=0
for point in "${points[@]}"; do
  read -r name args <<< "$point"
  out="build/signoff/tx_corners/$name"
  # shellcheck disable=SC2086
  if ! signoff sim signoff/lane.toml $benches $args -j 2 --out "$out" > "$out.log" 2>&1; then
    echo "$name: FAILED (see $out.log)"
    status=1
  fi
  grep -h "^tx_" "$out.log" | sed "s/^/$name: /"
done
exit $status
