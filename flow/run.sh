#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
out=${1:-${SIGNOFF_DIR:-}}
if [[ -z $out ]]; then
  echo "usage: flow/run.sh FOLDER (or set SIGNOFF_DIR)" >&2
  exit 2
fi
mkdir -p "$out"
out=$(cd "$out" && pwd)

declare -A libs=(
  [slow]=$FLOW_HOME/platforms/ihp-sg13g2/lib/sg13g2_stdcell_slow_1p08V_125C.lib
  [fast]=$FLOW_HOME/platforms/ihp-sg13g2/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
)
results=$out/results/ihp-sg13g2/gumra_dec/base
logs=$out/logs/ihp-sg13g2/gumra_dec/base

fail() {
  echo "flow: $*" >&2
  exit 1
}

# stock flow, from scratch and without the flags of a calling make
unset MAKEFLAGS MAKELEVEL MFLAGS
rm -rf "$out/results" "$out/logs" "$out/reports" "$out/objects"
cd "$out"
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$out" NUM_CORES=1 >"$out/flow.log" 2>&1; then
  tail -20 "$out/flow.log" >&2
  fail "stock flow failed, see $out/flow.log"
fi

# final count of the detailed router
count=$(grep -o '"detailedroute__route__drc_errors": *[0-9]*' "$logs/5_2_route.json" |
  grep -o '[0-9]*$' || true)
[[ $(wc -w <<<"$count") == 1 ]] || fail "no final DRC count in $logs/5_2_route.json"

# slow and fast corners, each in its own session
for corner in slow fast; do
  if ! GUMRA_DEC_LIB=${libs[$corner]} GUMRA_DEC_RESULTS=$results GUMRA_DEC_SDC=$root/flow/gumra_dec.sdc \
      GUMRA_DEC_FIGURES=$out/sta_$corner.txt \
      openroad -no_init -exit -threads 1 "$root/flow/sta.tcl" >"$out/sta_$corner.log" 2>&1; then
    tail -5 "$out/sta_$corner.log" >&2
    fail "timing at the $corner corner failed, see $out/sta_$corner.log"
  fi
done

number='^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$'
worst() {
  local kind=$1 value corner best=""
  for corner in slow fast; do
    value=$(awk -v kind="$kind" '$1 == kind { print $2 }' "$out/sta_$corner.txt")
    [[ $value =~ $number ]] || fail "no $kind slack at the $corner corner"
    awk -v v="$value" 'BEGIN { exit !(v > -1e3 && v < 1e3) }' || fail "$kind slack at the $corner corner is unbounded ($value)"
    best=$(awk -v a="$value" -v b="${best:-$value}" 'BEGIN { print (a < b ? a : b) }')
  done
  printf '%.4f\n' "$best"
}
setup=$(worst setup)
hold=$(worst hold)
for corner in slow fast; do
  endpoints=$(awk '$1 == "endpoints" { print $2 }' "$out/sta_$corner.txt")
  [[ ${endpoints:-0} -gt 0 ]] || fail "no timed endpoints at the $corner corner"
done

{
  for corner in slow fast; do
    sed "s/^/$corner /" "$out/sta_$corner.txt"
  done
  echo "route_violations $count"
  times
} >"$out/summary.txt"

echo "route_violations = $count"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
