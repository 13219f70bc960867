#!/bin/bash
# The P1dB bench (benches/sp4t_p1db.sp) at the nine points on the honest view of the laid-out
# switch, whose islands and deep n-wells carry the kit's junction diodes, outside CI
# usage: design/sp4t_arms/junction_p1db.sh   (after design/sp4t_arms/layout.sh)
# LEVELS="levels=5 dbm1=17 dbm2=19 dbm3=21 dbm4=23" gives more levels; POINTS names fewer points

source "$(dirname "$0")/common.sh"

nets=$out/layout/nets
run=$out/junction_p1db${TAG:+_$TAG}
points=${POINTS:-$(awk '{ print $1 }' <<< "$corner_points")}
jobs=${JOBS:-3}
rm -rf "$run"
mkdir -p "$run"
: > "$run/cpu.txt"
for point in $points; do
  [ -f "$nets/honest_$point/sp4t.spice" ] || { echo "no honest view at $point; run design/sp4t_arms/layout.sh first" >&2; exit 1; }
done
write_honest_models > /dev/null
options=$(awk '/^\[spice\]/ { inside = 1; next } /^\[/ { inside = 0 } inside && $1 == "options" { sub(/^[^"]*"/, ""); sub(/".*$/, ""); print }' \
  "$root/signoff/sp4t.toml")
[ -n "$options" ] || { echo "no [spice] options in signoff/sp4t.toml" >&2; exit 1; }

run_point() {
  local point=$1 process vdd temperature res folder=$run/$1
  process=$(point_field "$point" 2)
  vdd=$(point_field "$point" 3)
  temperature=$(point_field "$point" 4)
  res=$(point_field "$point" 5)
  mkdir -p "$folder"
  {
    echo "* P1dB bench on the honest view, $point"
    echo ".include $(write_models "$process" "$res")"
    echo ".include $out/models/honest.spice"
    echo ".param honest_celsius=$temperature"
    echo ".temp $temperature"
    echo ".param vdd=$vdd"
    echo ".option $options"
    echo ".include $nets/honest_$point/sp4t.spice"
    # inner nets as signoff names them in an extracted cell: xdut.x1.n becomes xdut.x1_n
    sed -e '1d' -e '/^\.end$/d' -e 's/xdut\.\(x[a-z]*[0-9]\)\./xdut.\1_/g' "$root/benches/sp4t_p1db.sp"
    [ -z "${LEVELS:-}" ] || echo ".param $LEVELS"
    echo ".end"
  } > "$folder/deck.sp"
  echo "set num_threads=1" > "$folder/.spiceinit"
  (cd "$folder" && timed p1db ngspice -b deck.sp > log 2>&1) || { echo "ngspice failed in $folder" >&2; return 1; }
}

for point in $points; do
  queue run_point "$point"
done
drain

{
  echo "| point | bias pole | small-signal gain | gain at 15 dBm | gain at the top level | P1dB |"
  echo "|---|---|---|---|---|---|"
  for point in $points; do
    awk -v point="$point" '
      $1 == "tau_ns" { tau = $3 }
      $1 == "level" { count = $2 + 1; gain[$2 + 0] = $7; top = $3 }
      $1 == "ss_gain_db" { small = $3 }
      $1 == "p1db_dbm" { p1db = $3 }
      /lower bound/ { bound = 1 }
      /no figure/ { p1db = "no figure"; bound = 0 }
      END {
        printf "| %s | %.1f ns | %.3f dB | %.3f dB | %.3f dB at %s dBm | %s%s |\n", point, tau, small, gain[1], gain[count - 1], top,
          (bound ? "above " : ""), p1db (p1db ~ /^[0-9.]+$/ ? " dBm" : "")
      }' "$run/$point/log"
  done
  echo
  echo "| part | runs | CPU s |"
  echo "|---|---|---|"
  cpu_report
} | tee "$run/table.md"
