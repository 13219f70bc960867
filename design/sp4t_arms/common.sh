# Shared steps of table.sh and bias.sh: arm cells, kits with scaled wiring, extraction, sp runs

set -euo pipefail

here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
root=$(cd "$here/../.." && pwd)
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export OMP_NUM_THREADS=1
out=$root/build/sp4t_arms
kit=$PDK_ROOT
jobs=3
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

# CPU seconds of each step, summed by part at the end
timed() {
  local part=$1
  shift
  /usr/bin/time -a -o "$run/cpu.txt" -f "$part %U %S" "$@"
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

# kit models of one point, as signoff loads them: the process section with its
# passive corner swapped in
write_models() {
  local process=$1 res=$2 file=$out/models/$1_$2.spice
  mkdir -p "$out/models"
  awk -v process="$process" -v res="$res" -v dir="$kit/sky130A/libs.tech/combined" '
    $1 == ".lib" && $2 == process { inside = 1; next }
    $1 == ".endl" && inside { exit }
    inside && /^\./ {
      if ($1 == ".include") { gsub(/["\047]/, "", $2); $0 = ".include " dir "/" $2 }
      if (res != "typical") {
        found += gsub(/res_nom/, "res_" res)
        gsub(/cap_nom/, "cap_" res)
        gsub(/res_typical__cap_typical/, "res_" res "__cap_" res)
      }
      print
    }
    END { if (res != "typical" && !found) { print "no res_nom in section " process > "/dev/stderr"; exit 1 } }
  ' "$kit/sky130A/libs.tech/combined/sky130.lib.spice" > "$file"
  echo "$file"
}

# Kit models of the honest view, for every point: the island and deep n-well junctions with
# rs set to zero, and res_xhigh_po with its body's temperature law written into the body's
# expression. ngspice 45 drops a model's tc on a resistor whose value holds v(), which the
# kit's body does, so the copy takes the law from the kit's resbody model, applies it at
# honest_celsius (set by each run) and zeroes the model's own tc so that it never counts twice.
# The kit's rs of 900e-12 ohm a um2 made the AC solution stiff enough to move the figures by
# several percent (doc/sp4t_sizing.md); the junction capacitance does not depend on it.
write_honest_models() {
  local file=$out/models/honest.spice continuous=$kit/sky130A/libs.tech/combined/continuous
  mkdir -p "$out/models"
  {
    for kind in pw2dn ps2dn; do
      sed -n "/^\.subckt  *sky130_fd_pr__model__parasitic__diode_${kind} /,/^\.ends sky130_fd_pr__model__parasitic__diode_${kind}\$/p" \
        "$continuous/models_diodes.spice" \
        | sed -e 's/^+ rs = .*/+ rs = 0/' -e "s/sky130_fd_pr__model__parasitic__diode_${kind}\\b/honest_${kind}/g"
    done
    awk '
      $1 == ".subckt" && $2 == "sky130_fd_pr__res_xhigh_po" { inside = 1 }
      inside { text = text $0 "\n" }
      inside && $1 == ".ends" { exit }
      END {
        if (!match(text, /\.model resbody r tc1 = \{[^}]*\} tc2 = [^ ]+ tnom = [0-9.]+/)) {
          print "no resbody law in the kit" > "/dev/stderr"; exit 1
        }
        law = substr(text, RSTART, RLENGTH)
        split(law, part, /tc1 = \{|\} tc2 = | tnom = /)
        factor = sprintf("(1 + (%s)*(honest_celsius-%s) + %s*(honest_celsius-%s)**2)", part[2], part[4], part[3], part[4])
        n = sub(/\.model resbody r tc1 = \{[^}]*\} tc2 = [^ ]+ tnom/, ".model resbody r tc1 = 0 tc2 = 0 tnom", text)
        n += sub(/rbody t1 t2 resbody r = \{rbody\*/, "rbody t1 t2 resbody r = {rbody*" factor "*", text)
        n += gsub(/sky130_fd_pr__res_xhigh_po r0/, "honest_xhigh_po r0", text)
        n += sub(/\.ends sky130_fd_pr__res_xhigh_po/, ".ends honest_xhigh_po", text)
        if (n != 4) { print "the kit'"'"'s res_xhigh_po changed shape" > "/dev/stderr"; exit 1 }
        printf "%s", text
        print ".subckt honest_xhigh_po_0p35 r0 r1 sub mult=1 l=1"
        print "x0 r0 r1 sub honest_xhigh_po l=l w=0.35 mult=mult"
        print ".ends honest_xhigh_po_0p35"
      }' "$continuous/models_resistors.spice"
  } > "$file.part"
  [ "$(grep -c '^\.subckt' "$file.part")" = 4 ] || { echo "honest models incomplete" >&2; return 1; }
  mv "$file.part" "$file"
  echo "$file"
}

# A private PDK_ROOT that differs from the kit only in Magic's technology file, whose
# wiring resistance is set for one point by wiring_tech.tcl, and its wiring capacitance
# for the corner CAPS (default typical).
make_kit() {
  local view=$1 res=$2 temperature=$3 caps=${4:-typical}
  local place=$out/kits/$view
  rm -rf "$place"
  mkdir -p "$place/sky130A/libs.tech/magic"
  for entry in "$kit"/*; do
    [ "$(basename "$entry")" = sky130A ] || ln -s "$entry" "$place/"
  done
  for entry in "$kit"/sky130A/.config "$kit"/sky130A/libs.ref; do
    ln -s "$entry" "$place/sky130A/"
  done
  for entry in "$kit"/sky130A/libs.tech/*; do
    [ "$(basename "$entry")" = magic ] || ln -s "$entry" "$place/sky130A/libs.tech/"
  done
  for entry in "$kit"/sky130A/libs.tech/magic/*; do
    [ "$(basename "$entry")" = sky130A.tech ] || ln -s "$entry" "$place/sky130A/libs.tech/magic/"
  done
  tclsh "$here/wiring_tech.tcl" "$res" "$temperature" "$kit/sky130A/libs.tech/magic/sky130A.tech" \
    "$place/sky130A/libs.tech/magic/sky130A.tech" "$caps" > "$place/factors.txt"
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
    tclsh "$here/honest.tcl" "$run/nets/$point/$cell.spice" "$out/cells/mag/$cell.mag" \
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

# at most three at once
queue() {
  while [ "$(jobs -rp | wc -l)" -ge $jobs ]; do wait -n || failed=1; done
  "$@" &
}

drain() {
  while [ "$(jobs -rp | wc -l)" -gt 0 ]; do wait -n || failed=1; done
  wait || failed=1
  [ "${failed:-0}" = 0 ] || { echo "a step failed" >&2; exit 1; }
}

# short name of a parameter set, such as 3x30x16.0
parameter_tag() {
  awk '{ for (i = 1; i < NF; i++) value[$i] = $(i + 1)
         printf "%sx%sx%s", value["-stack"], value["-fingers"], value["-width"] }' <<< "$1"
}
