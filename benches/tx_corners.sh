#!/usr/bin/env bash
set -euo pipefail

all="tx_mux4 tx_sst tx_sst_z tx_cal_search"

# signoff refuses a factor that a deck never names, so at an RC point the mux (no resistor) takes the
# cfac alone and the DC impedance deck (no capacitor) the rfac alone.
points=(
  "ss_0c        $all                   --corner ss --at temp=0"
  "ff_100c      $all                   --corner ff --at temp=100"
  "ff_lowv      $all                   --corner ff --at vdd=0.665 --at temp=100"
  "ss_rc_low    tx_sst tx_cal_search   --corner ss --at rfac=0.85 --at cfac=0.90"
  "ss_r_low     tx_sst_z               --corner ss --at rfac=0.85"
  "ss_c_low     tx_mux4                --corner ss --at cfac=0.90"
  "ff_rc_high   tx_sst tx_cal_search   --corner ff --at rfac=1.15 --at cfac=1.10"
  "ff_r_high    tx_sst_z               --corner ff --at rfac=1.15"
  "ff_c_high    tx_mux4                --corner ff --at cfac=1.10"
)

mkdir -p build/signoff/tx_corners
status=0
for point in "${points[@]}"; do
  read -r -a words <<< "$point"
  name=${words[0]}
  out="build/signoff/tx_corners/$name"
  if ! signoff sim signoff/lane.toml "${words[@]:1}" -j 2 --out "$out" > "$out.log" 2>&1; then
    echo "$name: FAILED (see $out.log)"
    status=1
  fi
  grep -h "^tx_" "$out.log" | sed "s/^/$name: /" || true
done
exit $status
