#!/bin/bash
# Insertion loss against the gate and body resistors at one point (R16)
# usage: [SERIES="..."] [SHUNT="..."] [BIAS_OHMS="25000 12500 8300"] [BIAS_POINT=ss_125] design/sp4t_arms/bias.sh

source "$(dirname "$0")/common.sh"

values=${BIAS_OHMS:-"25000 12500 8300"}
point=${BIAS_POINT:-ss_125}
process=$(point_field "$point" 2)
temperature=$(point_field "$point" 4)
res=$(point_field "$point" 5)
[ -n "$process" ] || { echo "no point $point" >&2; exit 1; }

start_run "bias_$(parameter_tag "$SERIES")_$(parameter_tag "$SHUNT")_$point"

# the drain-source resistors keep their value
with_bias() {
  echo "$(sed -E 's/-(gate|body)_ohms +[^ ]+//g' <<< "$1") -gate_ohms $2 -body_ohms $2"
}

sets=""
for value in $values; do
  sets+="$(with_bias "$SERIES" "$value")"$'\n'"$(with_bias "$SHUNT" "$value")"$'\n'
done
built=$(build_cells "$sets")
names=($built)

write_models "$process" "$res" > /dev/null
write_honest_models > /dev/null
make_kit "$point" "$res" "$temperature"

index=0
for value in $values; do
  queue extract_view "$point" "${names[index]}" "${names[index + 1]}" "${point}_$value"
  index=$((index + 2))
done
drain
mkdir -p "$run/nets/schematic"
for name in "${names[@]}"; do
  cp "$out/cells/netlist/$name.spice" "$run/nets/schematic/"
done

index=0
for value in $values; do
  queue run_sp "$run/sp/scaled/$value" "$point" "$run/nets/$point" "${names[index]}" "${names[index + 1]}"
  queue run_sp "$run/sp/schematic/$value" "$point" "$run/nets/schematic" "${names[index]}" "${names[index + 1]}"
  index=$((index + 2))
done
drain

{
  echo "series $SERIES"
  echo "shunt $SHUNT"
  echo "point $point"
  echo
  echo "| gate and body ohms | loss scaled (at MHz) | change | loss schematic | change |"
  echo "|---|---|---|---|---|"
  for value in $values; do
    echo "$value $(figure "$run/sp/scaled/$value" il_db) $(figure "$run/sp/scaled/$value" il_mhz) $(figure "$run/sp/schematic/$value" il_db)"
  done | awk 'NR == 1 { first = $2; first_schematic = $4 }
    { printf "| %s | %.3f (%d) | %+.3f | %.3f | %+.3f |\n", $1, $2, $3, $2 - first, $4, $4 - first_schematic }'
  echo
  echo "| part | runs | CPU s |"
  echo "|---|---|---|"
  cpu_report
} | tee "$run/table.md"
