#!/bin/bash
# The sp bench at ss, 1.62 V, 125 C on Magic's network of the switch with the reduced netlist's
# physics (build/reduce/reference/sp4t_125.spice), once as it is and once with the resistors of
# the nets that match a pattern scaled, to tell what each net's wiring costs
# usage: design/sp4t_arms/scale_nets.sh 'VSS' 1e-4   (after make reduced)
#        design/sp4t_arms/scale_nets.sh 'RFC|RF[1-4]' 1e-4

source "$(dirname "$0")/common.sh"

pattern=${1:?give a pattern of net names} factor=${2:?give a factor}
out=$root/build/agreement
run=$out/scale/$(tr -c 'A-Za-z0-9\n' '_' <<< "${pattern}_$factor")
reference=$root/build/reduce/reference/sp4t_125.spice
[ -f "$reference" ] || { echo "no $reference; run make reduced first" >&2; exit 1; }
rm -rf "$run"
mkdir -p "$run"
: > "$run/cpu.txt"
models=$(write_models ss high)

awk -v pattern="^($pattern)$" -v factor="$factor" '
  $1 ~ /^R/ && NF == 4 { net = $2; sub(/__.*/, "", net); if (net ~ pattern) { $4 = $4 * factor; changed++ } }
  { print }
  END { if (!changed) { print "no resistor on a net matching " pattern > "/dev/stderr"; exit 1 } }
' "$reference" > "$run/scaled.spice"

for view in reference scaled; do
  netlist=$reference
  [ "$view" = scaled ] && netlist=$run/scaled.spice
  mkdir -p "$run/$view"
  {
    echo "* sp bench on Magic's network, $view"
    echo ".include $models"
    echo ".temp 125"
    echo ".param vdd=1.62"
    echo ".option reltol=1e-4"
    echo ".include $netlist"
    sed -e '1d' -e '/^\.end$/d' "$root/benches/sp4t_sp.sp"
    echo ".end"
  } > "$run/$view/deck.sp"
  queue bash -c "cd '$run/$view' && /usr/bin/time -a -o '$run/cpu.txt' -f 'sp %U %S' ngspice -b deck.sp > log 2>&1"
done
drain

for view in reference scaled; do
  echo "$view: il_db $(figure "$run/$view" il_db) iso_db $(figure "$run/$view" iso_db) s11_db $(figure "$run/$view" s11_db)"
done | tee "$run/figures.txt"
