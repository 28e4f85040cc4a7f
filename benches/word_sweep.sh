#!/usr/bin/env bash
set -uo pipefail

out=${1:-}
if [[ -z $out ]]; then
  echo "usage: benches/word_sweep.sh FOLDER" >&2
  exit 2
fi
mkdir -p "$out"

# each corner's own decoder range as dec_delay (doc/decoder.rst), widened by 10%, on the 5 ps grid
corners=(ss_hot ff_hot)
declare -A first=([ss_hot]=465 [ff_hot]=195)
declare -A last=([ss_hot]=595 [ff_hot]=255)
step=5
steps=(7_8 8_55 55_56 56_63 63_0)

# signoff sim exits 1 on any runt as well as on a failed run, so the table below decides
for corner in "${corners[@]}"; do
  delays=$(seq -s, "${first[$corner]}" "$step" "${last[$corner]}" | sed 's/,/p,/g; s/$/p/')
  /usr/bin/time -f '%U %S' -o "$out/$corner.time" \
    signoff sim signoff/gumra.toml word -D word_deck=word_sweep --corner "$corner" \
    --at "dec_delay=$delays" -j 2 --out "$out/$corner" >"$out/$corner.log" 2>&1
done

# one line a run; a run without all its figures counts as failed, never as zero runts
table=$out/runts.txt
runs=0
hit=0
failed=()
declare -A total hits
{
  printf '%-7s %8s' corner delay_ps
  printf ' %6s' "${steps[@]}" all
  printf '\n'
  for corner in "${corners[@]}"; do
    for delay in $(seq "${first[$corner]}" "$step" "${last[$corner]}"); do
      runs=$((runs + 1))
      total[$corner]=$((${total[$corner]:-0} + 1))
      log=$out/$corner/spec/word/${corner}_dec_delay_${delay}p/post.log
      values=()
      for name in "${steps[@]/#/runts_}" runts; do
        value=$(awk -v name="$name" '$1 == name && $2 == "=" { print $3 }' "$log" 2>/dev/null)
        [[ $value =~ ^[0-9]+$ ]] || { values=(); break; }
        values+=("$value")
      done
      printf '%-7s %8s' "$corner" "$delay"
      if [[ ${#values[@]} -ne $((${#steps[@]} + 1)) ]]; then
        printf ' failed\n'
        failed+=("$corner/$delay")
        continue
      fi
      printf ' %6s' "${values[@]}"
      printf '\n'
      if [[ ${values[-1]} -ne 0 ]]; then
        hit=$((hit + 1))
        hits[$corner]=$((${hits[$corner]:-0} + 1))
      fi
    done
  done
} >"$table"

cpu=$(cat "$out"/*.time 2>/dev/null | awk 'NF == 2 { s += $1 + $2 } END { printf "%.0f", s / 60 }')
ranges=""
counts=""
for corner in "${corners[@]}"; do
  ranges+="${ranges:+, }$corner ${first[$corner]} to ${last[$corner]} ps"
  counts+="${counts:+, }$corner ${hits[$corner]:-0} of ${total[$corner]:-0}"
done
echo "word sweep: $runs runs ($ranges, every $step ps), runs with runts $counts," \
  "${#failed[@]} failed${failed:+ (${failed[*]})}, $cpu CPU-minutes; table in $table"
[[ $hit -eq 0 && ${#failed[@]} -eq 0 ]]
