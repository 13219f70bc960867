# Shared steps of the studies here (table.sh, bias.sh, layout.sh and the rest): arm cells,
# extraction, sp runs; the flow's own steps (models, kits, timing, the queue) are in tools/kit.sh

set -euo pipefail

here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
jobs=3
source "$here/../../tools/kit.sh"
out=$root/build/sp4t_arms
frequencies=${FREQUENCIES:-84}

SERIES=${SERIES:-"-stack 3 -fingers 30 -width 16.0 -length 0.15 -gate_ohms 25000 -body_ohms 25000 -ds_ohms 25000"}
SHUNT=${SHUNT:-"-stack 3 -fingers 8 -width 15.0 -length 0.15 -gate_ohms 25000 -body_ohms 25000 -ds_ohms 25000"}

# name, process, vdd, temperature, resistor corner
corner_points="tt_m40 tt 1.8 -40 typical
tt_27 tt 1.8 27 typical
tt_125 tt 1.8 125 typical
ss_m40 ss 1.62 -40 high
ss_27 ss 1.62 27 high
ss_125 ss 1.62 125 high
ff_m40 ff 1.98 -40 low
ff_27 ff 1.98 27 low
ff_125 ff 1.98 125 low"

point_field() {
  awk -v name="$1" -v field="$2" '$1 == name { print $field }' <<< "$corner_points"
}

cpu_report() {
  awk '{ cpu[$1] += $2 + $3; count[$1]++ }
       END { for (part in cpu) printf "| %s | %d | %.0f |\n", part, count[part], cpu[part] }' "$run/cpu.txt" | sort
}

# The drawing is copied first, so that every cell of one run comes from the same code
# even while layout/ is being edited. LAYOUT names another copy of layout/ to draw from,
# and TAG is added to the run's folder.
start_run() {
  local drawing=${LAYOUT:-$root/layout}
  run=$out/$1${TAG:+_$TAG}
  rm -rf "$run"
  mkdir -p "$run"
  cp -r "$drawing" "$run/layout"
  {
    echo "drawn from $drawing"
    (cd "$root" && git rev-parse --short HEAD && git status --short layout)
    (cd "$run/layout" && md5sum *.tcl)
  } > "$run/layout.txt" 2>&1 || true
  : > "$run/cpu.txt"
}

# one cell for each parameter line; prints the cell names
build_cells() {
  local log=$run/cells.log
  (cd "$root" && ARM_LAYOUT=$run/layout ARM_OUT=build/sp4t_arms/cells ARM_SETS="$1" \
    timed cells magic -dnull -noconsole -rcfile "$kit/sky130A/libs.tech/magic/sky130A.magicrc" \
    design/sp4t_arms/cells.tcl < /dev/null > "$log" 2>&1) || { grep sp4t_arms: "$log" >&2; exit 1; }
  awk '$1 == "cell" { print $2 }' "$log"
}

# rc extraction of one series and one shunt cell; view typ is the kit as installed
extract_view() {
  local view=$1 series=$2 shunt=$3 label=${4:-$1} pdk=$kit
  [ "$view" = typ ] || pdk=$out/kits/$view
  (cd "$root" && PDK_ROOT=$pdk timed extract signoff extract -j 1 -D series="$series" -D shunt="$shunt" \
    --out "build/sp4t_arms/extract/$(basename "$run")/$label" --to "${run#$root/}/nets/$view" \
    design/sp4t_arms/arms.toml > "$run/extract_$label.log" 2>&1) \
    || { echo "extraction $label failed, see $run/extract_$label.log" >&2; return 1; }
}

# one sp run; NETS is the folder that holds both cells, and VIEW honest feeds the deep
# n-wells through the honest resistor and prints the junctions' operating point. Every run
# loads the honest models (write_honest_models), which only the honest netlists use.
run_sp() {
  local folder=$1 point=$2 nets=$3 series=$4 shunt=$5 view=${6:-}
  local process vdd temperature res honest=0 feed=sky130_fd_pr__res_xhigh_po_0p35
  process=$(point_field "$point" 2)
  vdd=$(point_field "$point" 3)
  temperature=$(point_field "$point" 4)
  res=$(point_field "$point" 5)
  if [ "$view" = honest ]; then
    honest=1
    feed=honest_xhigh_po_0p35
  fi
  mkdir -p "$folder"
  cat > "$folder/setup.sp" <<SETUP
.include $out/models/${process}_$res.spice
.include $out/models/honest.spice
.param honest_celsius=$temperature
.temp $temperature
.param vdd=$vdd points=$frequencies honest=$honest
.csparam honest={honest}
.subckt well_feed a b sub
X1 a b sub $feed l=3.435
.ends well_feed
.include $nets/$series.spice
.include $nets/$shunt.spice
.subckt series_arm D S G B NW VSS
Xarm D S G B NW VSS $series
.ends series_arm
.subckt shunt_arm D S G B NW VSS
Xarm D S G B NW VSS $shunt
.ends shunt_arm
SETUP
  cp "$here/sp4t_sp.sp" "$folder/"
  (cd "$folder" && timed sp ngspice -b sp4t_sp.sp > log 2>&1) || { echo "ngspice failed in $folder" >&2; return 1; }
  grep -q '^s11_db = ' "$folder/log" || { echo "no figures in $folder/log" >&2; return 1; }
}

# the honest view of both cells of a point, beside its scaled extraction
honest_nets() {
  local point=$1 series=$2 shunt=$3 cell
  mkdir -p "$run/nets/honest_$point"
  for cell in "$series" "$shunt"; do
    tclsh "$root/tools/honest.tcl" "$run/nets/$point/$cell.spice" "$out/cells/mag/$cell.mag" \
      "$run/nets/honest_$point/$cell.spice" > "$run/nets/honest_$point/$cell.txt" \
      || { echo "honest view of $cell at $point failed" >&2; return 1; }
  done
}

# largest diode voltage that "show d : vd" printed in one log
junction_voltage() {
  awk '$1 == "vd" { for (i = 2; i <= NF; i++) { count++; if (count == 1 || $i > high) high = $i } }
       END { if (!count) { print "no junction voltages in " FILENAME > "/dev/stderr"; exit 1 } print high }' "$1"
}

# A row a point of loss, isolation and |S11| for each view, and the worst of each column, from
# lines of "point view loss note isolation s11"; a note other than "-" (the loss's frequency)
# is printed beside the loss
view_table() {
  local views=$1 figures=$2
  awk -v names="$views" '
    { key = $1 SUBSEP $2
      loss[key] = sprintf("%.3f", $3) ($4 == "-" ? "" : " (" $4 ")")
      isolation[key] = sprintf("%.2f", $5); s11[key] = sprintf("%.2f", $6)
      if (!($1 in seen)) { seen[$1] = 1; order[++count] = $1 }
      if (!($2 in worst_loss) || $3 > worst_loss[$2]) worst_loss[$2] = $3
      if (!($2 in worst_isolation) || $5 < worst_isolation[$2]) worst_isolation[$2] = $5
      if (!($2 in worst_s11) || $6 > worst_s11[$2]) worst_s11[$2] = $6 }
    END {
      total = split(names, views, " ")
      line = "| point"
      for (v = 1; v <= total; v++) line = line " | loss " views[v]
      for (v = 1; v <= total; v++) line = line " | isolation " views[v]
      for (v = 1; v <= total; v++) line = line " | S11 " views[v]
      print line " |"
      line = "|---"
      for (v = 1; v <= 3 * total; v++) line = line "|---"
      print line "|"
      for (row = 1; row <= count; row++) {
        point = order[row]; line = "| " point
        for (v = 1; v <= total; v++) line = line " | " loss[point, views[v]]
        for (v = 1; v <= total; v++) line = line " | " isolation[point, views[v]]
        for (v = 1; v <= total; v++) line = line " | " s11[point, views[v]]
        print line " |"
      }
      line = "| worst"
      for (v = 1; v <= total; v++) line = line sprintf(" | %.3f", worst_loss[views[v]])
      for (v = 1; v <= total; v++) line = line sprintf(" | %.2f", worst_isolation[views[v]])
      for (v = 1; v <= total; v++) line = line sprintf(" | %.2f", worst_s11[views[v]])
      print line " |"
    }' "$figures"
}

# the largest junction voltage over the points of "point voltage" lines; above zero is a
# forward bias
junction_report() {
  awk '{ if (!seen++ || $2 > high) { high = $2; at = $1 } }
       END { verdict = high > 0 ? ", FORWARD BIAS" : ", every junction reverse biased"
             printf "largest junction voltage of the honest view: %.3f V at %s%s\n", high, at, verdict }' "$1"
}

# The folder of the last table.sh run of SERIES, SHUNT and TAG, which must hold the honest
# view of POINT; sets run, series and shunt
use_table_run() {
  run=$out/table_$(parameter_tag "$SERIES")_$(parameter_tag "$SHUNT")${TAG:+_$TAG}
  [ -d "$run/nets/honest_$1" ] || { echo "no honest view in $run; run table.sh first" >&2; exit 1; }
  series=$(awk '$1 == "series" { print $2 }' "$run/table.md")
  shunt=$(awk '$1 == "shunt" { print $2 }' "$run/table.md")
  [ -n "$series" ] && [ -n "$shunt" ] || { echo "no cell names in $run/table.md" >&2; exit 1; }
}

figure() {
  awk -v name="$2" '$1 == name && $2 == "=" { print $3 }' "$1/log"
}

# short name of a parameter set, such as 3x30x16.0
parameter_tag() {
  awk '{ for (i = 1; i < NF; i++) value[$i] = $(i + 1)
         printf "%sx%sx%s", value["-stack"], value["-fingers"], value["-width"] }' <<< "$1"
}
