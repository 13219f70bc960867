#!/bin/bash
# What each drawing lever could buy, tried on the honest netlists of one point before it is
# drawn: the coupling across the devices, the wiring of the channel nets, the drain and
# source junction area that a second licon column would bring, and smaller wells
# usage: [SERIES="..."] [SHUNT="..."] [POINT=ss_125] design/sp4t_arms/levers.sh   (after table.sh)

source "$(dirname "$0")/common.sh"

point=${POINT:-ss_125}
[ -n "$(point_field "$point" 2)" ] || { echo "no point $point" >&2; exit 1; }
use_table_run "$point"

# name, factor on the capacitors between neighbouring channel nets (D, n1, n2, S), factor on
# the wiring resistors inside each channel net, factor on every device's AD and AS, factor on
# the area and perimeter of every island and deep n-well junction
cases="coupling_half 0.5 1 1 1
wiring_half 1 0.5 1 1
wiring_up_40 1 1.406 1 1
coupling_and_wiring 0.474 1.406 1 1
junction_area 1 1 2.214 1
second_licon 1 0.72 2.214 1
wells_60 1 1 1 0.6"

scaled_copy() {
  local name=$1 coupling=$2 wiring=$3 junction=$4 wells=$5 cell
  mkdir -p "$run/levers/$point/nets/$name"
  for cell in "$series" "$shunt"; do
    awk -v coupling="$coupling" -v wiring="$wiring" -v junction="$junction" -v wells="$wells" '
      function net(node) { sub(/__.*/, "", node); return node }
      function channel(name) { return name == "D" || name == "S" || name ~ /^n[0-9]+$/ }
      function neighbours(a, b) {
        if (a > b) { swap = a; a = b; b = swap }
        return (a == "D" && b == "n1") || (a == "S" && b ~ /^n[0-9]+$/) ||
          (a ~ /^n[0-9]+$/ && b ~ /^n[0-9]+$/ && substr(b, 2) - substr(a, 2) == 1) || (a == "D" && b == "S")
      }
      /^C/ && neighbours(net($2), net($3)) { $4 = $4 * coupling }
      /^R/ && net($2) == net($3) && channel(net($2)) { $4 = $4 * wiring }
      /sky130_fd_pr__nfet_01v8/ {
        for (i = 1; i <= NF; i++) if ($i ~ /^a[ds]=/) { split($i, pair, "="); $i = pair[1] "=" pair[2] * junction }
      }
      / honest_p[sw]2dn / {
        for (i = 1; i <= NF; i++) if ($i ~ /^(area|perim)=/) { split($i, pair, "="); $i = pair[1] "=" pair[2] * wells }
      }
      { print }' "$run/nets/honest_$point/$cell.spice" > "$run/levers/$point/nets/$name/$cell.spice"
  done
}

while read -r name coupling wiring junction wells; do
  scaled_copy "$name" "$coupling" "$wiring" "$junction" "$wells"
  queue run_sp "$run/levers/$point/sp/$name" "$point" "$run/levers/$point/nets/$name" "$series" "$shunt" honest
done <<< "$cases"
drain

{
  echo "series $series"
  echo "shunt $shunt"
  echo "point $point, honest view"
  echo
  echo "| case | coupling | channel wiring | AD, AS | wells | insertion loss (dB) | change | isolation (dB) | S11 (dB) |"
  echo "|---|---|---|---|---|---|---|---|---|"
  base=$(figure "$run/sp/honest/$point" il_db)
  printf '| honest | 1 | 1 | 1 | 1 | %.3f | | %.2f | %.2f |\n' "$base" \
    "$(figure "$run/sp/honest/$point" iso_db)" "$(figure "$run/sp/honest/$point" s11_db)"
  while read -r name coupling wiring junction wells; do
    folder=$run/levers/$point/sp/$name
    loss=$(figure "$folder" il_db)
    printf '| %s | %s | %s | %s | %s | %.3f | %+.3f | %.2f | %.2f |\n' "$name" "$coupling" "$wiring" "$junction" "$wells" \
      "$loss" "$(awk -v a="$loss" -v b="$base" 'BEGIN { print a - b }')" "$(figure "$folder" iso_db)" "$(figure "$folder" s11_db)"
  done <<< "$cases"
} | tee "$run/levers/$point/table.md"
