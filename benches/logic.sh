#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out=${SIGNOFF_DIR:?SIGNOFF_DIR must name the run folder}
mkdir -p "$out"
cd "$out"

# compile, run and pass on the count
# A run that stops early, or prints its count twice or in any other form, fails the bench
# rather than passing a number that was never counted.
run() {
  local top=$1 figure=$2
  local log=$top.log
  local lines

  if ! iverilog -g2012 -Wall -s "$top" -o "$top.vvp" "$root/rtl/gumra_dec.sv" "$root/tb/$top.sv" >"$top.build.log" 2>&1; then
    cat "$top.build.log" >&2
    echo "logic: $top does not compile" >&2
    exit 1
  fi

  if ! vvp -n "$top.vvp" >"$log" 2>&1; then
    tail -20 "$log" >&2
    echo "logic: $top failed to run" >&2
    exit 1
  fi

  lines=$(grep -E "^[[:space:]]*$figure([^[:alnum:]_]|$)" "$log" || true)
  if [[ -z $lines ]]; then
    echo "logic: $top ended without printing $figure" >&2
    exit 1
  fi
  if [[ $(wc -l <<<"$lines") -ne 1 ]]; then
    echo "logic: $top printed $figure more than once" >&2
    exit 1
  fi
  if [[ ! $lines =~ ^$figure\ =\ (0|[1-9][0-9]*)$ ]]; then
    echo "logic: unreadable count from $top: $lines" >&2
    exit 1
  fi

  counts+=("$lines")
}

# figures only once both runs are read
counts=()
run gumra_dec_tb failures
run gumra_dec_reset_tb reset_unknowns
printf '%s\n' "${counts[@]}"
