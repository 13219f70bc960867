#!/bin/bash
# The agreement check of the reduced netlist at the nine points, outside CI: at each point the
# reduced netlist and Magic's network of that temperature (build/reduce/reference), both with
# the high resistor and capacitor corner and the kit's junction at ss, 125 C, under the point's
# process, supply and temperature
# usage: design/sp4t_arms/agreement.sh   (after make reduced)

source "$(dirname "$0")/common.sh"

out=$root/build/agreement
run=$out/points
mkdir -p "$run"
: > "$run/cpu.txt"
[ -f "$root/build/netlist/sp4t_reduced.spice" ] || { echo "no reduced netlist; run make reduced first" >&2; exit 1; }

check_point() {
  local point=$1 process vdd temperature res models
  process=$(point_field "$point" 2)
  vdd=$(point_field "$point" 3)
  temperature=$(point_field "$point" 4)
  res=$(point_field "$point" 5)
  models=$out/models/${process}_$res.spice
  (cd "$root" && timed agreement tclsh tools/agreement.tcl sp "$models" build/netlist/sp4t_reduced.spice \
    "build/reduce/reference/sp4t_$temperature.spice" "$temperature" "$vdd" "$run/$point" > "$run/$point.txt" 2>&1) || true
}

while read -r point process vdd temperature res; do
  write_models "$process" "$res" > /dev/null
done <<< "$corner_points"
for point in $(awk '{ print $1 }' <<< "$corner_points"); do
  queue check_point "$point"
done
drain

{
  echo "| point | loss reduced | loss Magic | gap | isolation reduced | isolation Magic | gap | S11 reduced | S11 Magic | gap | verdict |"
  echo "|---|---|---|---|---|---|---|---|---|---|---|"
  for point in $(awk '{ print $1 }' <<< "$corner_points"); do
    awk -v point="$point" '
      $1 == "sp" && $2 ~ /_db:$/ { reduced[$2] = $4; reference[$2] = $6; gap[$2] = $8 }
      $1 == "sp:" { verdict = $2 }
      END {
        if (!verdict) verdict = "no figures"
        printf "| %s | %.3f | %.3f | %s | %.2f | %.2f | %s | %.2f | %.2f | %s | %s |\n", point,
          reduced["il_db:"], reference["il_db:"], gap["il_db:"], reduced["iso_db:"], reference["iso_db:"], gap["iso_db:"],
          reduced["s11_db:"], reference["s11_db:"], gap["s11_db:"], verdict
      }' "$run/$point.txt"
  done
  echo
  echo "| part | runs | CPU s |"
  echo "|---|---|---|"
  cpu_report
} | sed 's/,//g' | tee "$run/table.md"
