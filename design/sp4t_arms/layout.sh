#!/bin/bash
# The laid-out switch at the nine points with the sp bench: the honest view, the extraction
# with each point's wiring corner and temperature (scaled), and Magic's extraction as signoff
# makes it (extracted)
# usage: design/sp4t_arms/layout.sh   (after make layout schematic)

source "$(dirname "$0")/common.sh"

for file in build/mag/sp4t.mag build/gds/sp4t.gds build/netlist/sp4t.spice; do
  [ -f "$root/$file" ] || { echo "no $file; run make layout schematic first" >&2; exit 1; }
done
start_run layout
drawn="$(cd "$root" && git rev-parse --short HEAD)$(cd "$root" && git diff --quiet HEAD -- layout xschem benches || echo ' with uncommitted changes')"
points=$(awk '{ print $1 }' <<< "$corner_points")

# a flat copy of the layout for wells.tcl
printf '%s\n' "load sp4t -silent" "flatten sp4t_flat" "load sp4t_flat -silent" "cd $run" "save sp4t_flat" \
  "quit -noprompt" > "$run/flatten.tcl"
(cd "$root/build/mag" && timed flatten magic -dnull -noconsole -rcfile "$kit/sky130A/libs.tech/magic/sky130A.magicrc" \
  "$run/flatten.tcl" < /dev/null > "$run/flatten.log" 2>&1) || { echo "flattening failed, see $run/flatten.log" >&2; exit 1; }
[ -f "$run/sp4t_flat.mag" ] || { echo "no flat layout, see $run/flatten.log" >&2; exit 1; }

# models and kits, then the extractions, typ first
while read -r point process vdd temperature res; do
  write_models "$process" "$res" > /dev/null
  make_kit "$point" "$res" "$temperature"
done <<< "$corner_points"
write_honest_models > /dev/null

extract_switch() {
  local view=$1 pdk=$kit
  [ "$view" = typ ] || pdk=$out/kits/$view
  (cd "$root" && PDK_ROOT=$pdk timed extract signoff extract -j 1 --out "build/sp4t_arms/extract/layout/$view" \
    --to "${run#$root/}/nets/$view" signoff/sp4t_magic.toml sp4t > "$run/extract_$view.log" 2>&1) \
    || { echo "extraction $view failed, see $run/extract_$view.log" >&2; return 1; }
}
for view in typ $points; do
  queue extract_switch "$view"
done
drain
for point in $points; do
  mkdir -p "$run/nets/honest_$point"
  tclsh "$root/tools/honest.tcl" "$run/nets/$point/sp4t.spice" "$run/sp4t_flat.mag" "$run/nets/honest_$point/sp4t.spice" \
    > "$run/nets/honest_$point/sp4t.txt" || { echo "honest view at $point failed" >&2; exit 1; }
done

# the sp bench as signoff runs it, with this run's models and netlist in front; the honest
# runs also print their junctions' operating point
bench=$(sed -e '1d' -e '/^\.end$/d' "$root/benches/sp4t_sp.sp")
run_bench() {
  local folder=$1 point=$2 netlist=$3 view=$4
  local process vdd temperature res
  process=$(point_field "$point" 2)
  vdd=$(point_field "$point" 3)
  temperature=$(point_field "$point" 4)
  res=$(point_field "$point" 5)
  mkdir -p "$folder"
  {
    echo "* SP4T sp bench on the layout, $view, $point"
    echo ".include $out/models/${process}_$res.spice"
    echo ".include $out/models/honest.spice"
    echo ".param honest_celsius=$temperature"
    echo ".temp $temperature"
    echo ".param vdd=$vdd"
    echo ".option reltol=1e-4"
    echo ".include $netlist"
    echo "$bench"
    if [ "$view" = honest ]; then
      printf '%s\n' ".control" "op" "show d : vd" ".endc"
    fi
    echo ".end"
  } > "$folder/deck.sp"
  (cd "$folder" && timed sp ngspice -b deck.sp > log 2>&1) || { echo "ngspice failed in $folder" >&2; return 1; }
  grep -q '^xcheck_gap_db = ' "$folder/log" || { echo "no figures in $folder/log" >&2; return 1; }
}
for point in $points; do
  queue run_bench "$run/sp/honest/$point" "$point" "$run/nets/honest_$point/sp4t.spice" honest
  queue run_bench "$run/sp/scaled/$point" "$point" "$run/nets/$point/sp4t.spice" scaled
  queue run_bench "$run/sp/extracted/$point" "$point" "$run/nets/typ/sp4t.spice" extracted
done
drain

for point in $points; do
  for view in honest scaled extracted; do
    folder=$run/sp/$view/$point
    echo "$point $view $(figure "$folder" il_db) - $(figure "$folder" iso_db) $(figure "$folder" s11_db) $(figure "$folder" xcheck_gap_db)"
  done
done > "$run/figures.txt"
for point in $points; do
  voltage=$(junction_voltage "$run/sp/honest/$point/log")
  echo "$point $voltage"
done > "$run/junctions.txt"

{
  echo "sp4t built from $drawn when this run started"
  echo
  view_table "honest scaled extracted" "$run/figures.txt"
  echo
  junction_report "$run/junctions.txt"
  echo
  echo "| part | runs | CPU s |"
  echo "|---|---|---|"
  cpu_report
} | tee "$run/table.md"
