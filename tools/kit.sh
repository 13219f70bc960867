# Shell steps of the switch's flow, shared by tools/reduced.sh, make agreement, the tests and
# the studies in design/sp4t_arms: kit models of one point, the honest view's models, a kit
# with its wiring set for one point, CPU accounting and a queue of background steps.
# Callers set out (models and kits go under it) and run (cpu.txt goes there).

tools=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
root=$(cd "$tools/.." && pwd)
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export OMP_NUM_THREADS=1
kit=$PDK_ROOT
jobs=${jobs:-3}

# CPU seconds of each step, summed by part at the end
timed() {
  local part=$1
  shift
  /usr/bin/time -a -o "$run/cpu.txt" -f "$part %U %S" "$@"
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
  tclsh "$tools/wiring_tech.tcl" "$res" "$temperature" "$kit/sky130A/libs.tech/magic/sky130A.tech" \
    "$place/sky130A/libs.tech/magic/sky130A.tech" "$caps" > "$place/factors.txt"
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
