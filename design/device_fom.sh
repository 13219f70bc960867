#!/bin/sh
# usage: design/device_fom.sh [OUT] [WELLS]   runs design/device_fom.sp at the nine points into
# OUT (default build/sizing) and writes the tables that design/sp4t_sizing.tcl reads:
# OUT/device_fom.txt with the kit's well junctions, OUT/device_fom_linear.txt with Magic's.
# WELLS names the drawing whose island and deep n-well sizes a device carries (default second).
set -eu

here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/.." && pwd)
out=${1:-$root/build/sizing}
wells=${2:-second}
kit=${PDK_ROOT:-/opt/pdk}/sky130A/libs.tech/combined
export OMP_NUM_THREADS=1

# Island and deep n-well area and perimeter per um of device (um2/um, um/um), as
# tools/wells.tcl reads them off a built arm; the deep n-well is shared by the
# three devices of the arm.
#   big: switch_stack_big of the first drawings, islands of 390 um2 and 116 um for 320 um, a
#     deep n-well of 1417 um2 and 158.8 um (doc/junction_p1db.md)
#   second: the 3 x 576 um arm of the second drawing, islands of 289.898 um2 and 68.12 um,
#     a deep n-well with its n-well band of 1508.208 um2 and 168.09 um
case $wells in
  big) geometry="390/320 116/320 1417/960 158.8/960" ;;
  second) geometry="289.898/576 68.12/576 1508.208/1728 168.09/1728" ;;
  *) echo "device_fom.sh: no well sizes for drawing $wells" >&2; exit 1 ;;
esac

# process, resistor and capacitor corner, vdd, as signoff/sp4t.limits.toml pairs them
points="tt typical 1.8
ss high 1.62
ff low 1.98"
temperatures="-40 27 125"

# The kit's process section with the resistor and capacitor files of the corner swapped in,
# which is how the kit builds hh and ll from tt.
corner_header() {
  process=$1 rescap=$2
  case $rescap in
    typical) parameters=nom ;;
    *) parameters=$rescap ;;
  esac
  sed -n "/^\.lib $process\$/,/^\.endl $process\$/p" "$kit/sky130.lib.spice" | sed \
    -e '1d' -e '$d' \
    -e "s#^\.include #.include $kit/#" \
    -e "s#parameters_res_nom#parameters_res_$parameters#" \
    -e "s#parameters_cap_nom#parameters_cap_$parameters#" \
    -e "s#res_typical__cap_typical#res_${rescap}__cap_${rescap}#"
}

# The kit diodes carry rs = 900e-12 ohm um2, which left the AC matrix so stiff that the shunt
# part moved by several percent with the solver and with unrelated instances, so our copies
# set it to zero. Magic extracts the junctions as linear capacitors, 50 fF on the 390 um2
# island and 190.4 fF on the 1417 um2 deep n-well of switch_stack_big.
junctions() {
  case $1 in
    kit)
      echo "* the kit's pw2dn and ps2dn junctions, rs set to zero"
      for kind in pw2dn ps2dn; do
        sed -n "/^\.subckt  *sky130_fd_pr__model__parasitic__diode_$kind /,/^\.ends sky130_fd_pr__model__parasitic__diode_$kind\$/p" \
          "$kit/continuous/models_diodes.spice"
      done | sed -e 's/^+ rs = .*/+ rs = 0/' \
        -e 's/sky130_fd_pr__model__parasitic__diode_\(p[sw]2dn\)\b/\1_without_rs/g'
      echo ".subckt island_junction a c area=1 perim=1"
      echo "X1 a c pw2dn_without_rs area={area} perim={perim}"
      echo ".ends island_junction"
      echo ".subckt well_junction a c area=1 perim=1"
      echo "X1 a c ps2dn_without_rs area={area} perim={perim}"
      echo ".ends well_junction"
      ;;
    linear)
      echo "* Magic's linear well capacitance"
      echo ".subckt island_junction a c area=1 perim=1"
      echo "C1 a c {area*50e-15/390}"
      echo ".ends island_junction"
      echo ".subckt well_junction a c area=1 perim=1"
      echo "C1 a c {area*190.4e-15/1417}"
      echo ".ends well_junction"
      ;;
  esac
}

# one folder a point and junction model
rm -rf "$out/fom"
for junction in kit linear; do
  echo "$points" | while read -r process rescap vdd; do
    for temperature in $temperatures; do
      folder=$out/fom/$junction/${process}_$temperature
      mkdir -p "$folder"
      {
        echo "* $process, res and cap $rescap, $vdd V, $temperature C"
        corner_header "$process" "$rescap"
        echo ".temp $temperature"
        echo ".param vdd=$vdd"
        set -- $geometry
        echo ".param island_area_um={$1} island_perimeter_um={$2} well_area_um={$3} well_perimeter_um={$4}"
      } > "$folder/setup.sp"
      grep -q "res_${rescap}__cap_${rescap}.spice" "$folder/setup.sp" || { echo "device_fom.sh: no $process section in $kit" >&2; exit 1; }
      junctions $junction > "$folder/junction.sp"
      cp "$here/device_fom.sp" "$folder/"
      printf 'set num_threads=1\n' > "$folder/.spiceinit"
      echo "$process $rescap $vdd $temperature" > "$folder/point"
    done
  done
done
[ "$(grep -c '^+ rs = 0$' "$out/fom/kit/tt_27/junction.sp")" = 2 ] || { echo "device_fom.sh: the kit diodes were not copied" >&2; exit 1; }

# three runs at a time
ls -d "$out"/fom/*/*/ | xargs -P 3 -I '{}' sh -c 'cd "{}" && ngspice -b device_fom.sp > log 2>&1 || { tail -5 log >&2; exit 1; }'

# one table for each junction model, a row a point
for junction in kit linear; do
  case $junction in
    kit) table=$out/device_fom.txt words="the kit's pw2dn and ps2dn well junctions" ;;
    linear) table=$out/device_fom_linear.txt words="Magic's linear well capacitance" ;;
  esac
  {
    echo "# nfet_01v8 L 0.15, 30 x 16 um, 25 kohm bias resistors, $words on the wells of drawing $wells, from design/device_fom.sp"
    echo "# process rescap vdd temp ron_ohm_um coff_ff_um island_off_ff_um island_on_ff_um well_ff_um rbias_ohm"
    for folder in "$out"/fom/$junction/*/; do
      printf '%s' "$(cat "$folder/point")"
      for name in ron_ohm_um coff_ff_um island_off_ff_um island_on_ff_um well_ff_um rbias_ohm; do
        value=$(awk -v name=$name '$1 == name && $2 == "=" { print $3 }' "$folder/log")
        [ -n "$value" ] || { echo "device_fom.sh: no $name in $folder/log" >&2; exit 1; }
        printf ' %s' "$value"
      done
      echo
    done | sort -k1,1r -k4,4n
  } > "$table.part"
  mv "$table.part" "$table"
  cat "$table"
done
