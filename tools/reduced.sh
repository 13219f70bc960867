#!/bin/bash
# The switch's reduced netlist, build/netlist/sp4t_reduced.spice, from Magic's rc networks of
# the laid-out switch with the high resistor and capacitor corner at -40, 27 and 125 C, and
# the same networks converted whole for the agreement check (build/reduce/reference)
# usage: tools/reduced.sh   (make reduced, after make layout schematic); REDUCE_ONLY=1 reuses
# the extractions of the last run

set -euo pipefail
source "$(dirname "$0")/kit.sh"

out=$root/build/reduce
run=$out
temperatures="-40 27 125"
magicrc=$kit/sky130A/libs.tech/magic/sky130A.magicrc

for file in build/mag/sp4t.mag build/gds/sp4t.gds build/netlist/sp4t.spice; do
  [ -f "$root/$file" ] || { echo "no $file; run make layout schematic first" >&2; exit 1; }
done
mkdir -p "$out"
[ -n "${REDUCE_ONLY:-}" ] || : > "$out/cpu.txt"

label() {
  echo "${1/-/m}"
}

extract_at() {
  local temperature=$1 tag
  tag=$(label "$temperature")
  (cd "$root" && PDK_ROOT=$out/kits/high_$tag timed extract signoff extract -j 1 \
    --out "build/reduce/extract/$tag" --to "build/reduce/magic/$tag" \
    signoff/sp4t_magic.toml sp4t > "$out/extract_$tag.log" 2>&1) \
    || { echo "extraction at $temperature C failed, see $out/extract_$tag.log" >&2; return 1; }
}

if [ -z "${REDUCE_ONLY:-}" ]; then
  rm -rf "$out/kits" "$out/magic" "$out/extract" "$out/reference"
  for temperature in $temperatures; do
    make_kit "high_$(label "$temperature")" high "$temperature" high
  done
  for temperature in $temperatures; do
    queue extract_at "$temperature"
  done
  drain

  # a flat copy of the layout for the wells' area and perimeter
  printf '%s\n' "load sp4t -silent" "flatten sp4t_flat" "load sp4t_flat -silent" "cd $out" "save sp4t_flat" \
    "quit -noprompt" > "$out/flatten.tcl"
  (cd "$root/build/mag" && timed flatten magic -dnull -noconsole -rcfile "$magicrc" \
    "$out/flatten.tcl" < /dev/null > "$out/flatten.log" 2>&1) || { echo "flattening failed, see $out/flatten.log" >&2; exit 1; }

  # the kit junctions' capacitance a um2 and a um at ss, 125 C and 1.62 V of reverse bias
  models=$(write_models ss high)
  honest=$(write_honest_models)
  mkdir -p "$out/junction"
  {
    echo "* kit junctions at ss, 125 C, 1.62 V reverse: 1000 um2 alone, then 1000 um of edge alone"
    echo ".include $models"
    echo ".include $honest"
    echo ".param honest_celsius=125"
    echo ".temp 125"
    for model in pw2dn ps2dn; do
      echo "Va_$model a_$model 0 dc 0 ac 1"
      echo "Vc_$model c_$model 0 dc 1.62"
      echo "Xa_$model a_$model c_$model honest_$model area=1000 perim=0"
      echo "Vp_$model p_$model 0 dc 0 ac 1"
      echo "Vq_$model q_$model 0 dc 1.62"
      echo "Xp_$model p_$model q_$model honest_$model area=0 perim=1000"
    done
    echo ".control"
    echo "ac lin 1 1e6 1e6"
    for model in pw2dn ps2dn; do
      echo "let area_$model = abs(imag(i(vc_$model))) / (2 * pi * 1e6) / 1000"
      echo "let edge_$model = abs(imag(i(vq_$model))) / (2 * pi * 1e6) / 1000"
      echo "echo \"junction $model \$&area_$model \$&edge_$model\""
    done
    echo ".endc"
    echo ".end"
  } > "$out/junction/deck.sp"
  (cd "$out/junction" && timed junction ngspice -b deck.sp > log 2>&1) || { echo "junction run failed, see $out/junction/log" >&2; exit 1; }
  awk '$1 == "junction" { print $2, $3, $4 }' "$out/junction/log" > "$out/junction.txt"
  [ "$(wc -l < "$out/junction.txt")" = 2 ] || { echo "no junction figures in $out/junction/log" >&2; exit 1; }
fi

pairs=""
for temperature in $temperatures; do
  pairs="$pairs $temperature=$out/magic/$(label "$temperature")/sp4t.spice"
done
# shellcheck disable=SC2086
timed reduce tclsh "$tools/reduce.tcl" "$out/sp4t_flat.mag" "$out/junction.txt" "$root/build/netlist/sp4t_reduced.spice" \
  "$out/reference" $pairs | tee "$out/reduce.txt"
