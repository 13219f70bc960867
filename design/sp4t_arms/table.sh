#!/bin/bash
# SP4T sp at the nine points: the honest view, extracted arms with scaled wiring, as extracted, and schematic arms
# usage: [SERIES="..."] [SHUNT="..."] design/sp4t_arms/table.sh

source "$(dirname "$0")/common.sh"

start_run "table_$(parameter_tag "$SERIES")_$(parameter_tag "$SHUNT")"
names=$(build_cells "$SERIES
$SHUNT")
series=$(sed -n 1p <<< "$names")
shunt=$(sed -n 2p <<< "$names")
points=$(awk '{ print $1 }' <<< "$corner_points")

# models and kits
while read -r point process vdd temperature res; do
  write_models "$process" "$res" > /dev/null
  make_kit "$point" "$res" "$temperature"
done <<< "$corner_points"

# extraction, typ first
for view in typ $points; do
  queue extract_view "$view" "$series" "$shunt"
done
drain
mkdir -p "$run/nets/schematic"
cp "$out/cells/netlist/$series.spice" "$out/cells/netlist/$shunt.spice" "$run/nets/schematic/"
write_honest_models > /dev/null
for point in $points; do
  honest_nets "$point" "$series" "$shunt"
done

# sp: scaled runs on each point's own extraction, the others on typ and on the schematic
for point in $points; do
  queue run_sp "$run/sp/honest/$point" "$point" "$run/nets/honest_$point" "$series" "$shunt" honest
  queue run_sp "$run/sp/scaled/$point" "$point" "$run/nets/$point" "$series" "$shunt"
  queue run_sp "$run/sp/extracted/$point" "$point" "$run/nets/typ" "$series" "$shunt"
  queue run_sp "$run/sp/schematic/$point" "$point" "$run/nets/schematic" "$series" "$shunt"
done
drain

# table
for point in $points; do
  for view in honest scaled extracted schematic; do
    folder=$run/sp/$view/$point
    echo "$point $view $(figure "$folder" il_db) $(figure "$folder" il_mhz) $(figure "$folder" iso_db) $(figure "$folder" s11_db)"
  done
done > "$run/figures.txt"

# the honest view's largest junction voltage at each point; above zero is a forward bias
for point in $points; do
  voltage=$(junction_voltage "$run/sp/honest/$point/log")
  echo "$point $voltage"
done > "$run/junctions.txt"

{
  echo "series $series"
  echo "shunt $shunt"
  echo
  view_table "honest scaled extracted schematic" "$run/figures.txt"
  echo
  junction_report "$run/junctions.txt"
  echo
  echo "| part | runs | CPU s |"
  echo "|---|---|---|"
  cpu_report
} | tee "$run/table.md"
