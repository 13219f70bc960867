#!/bin/sh
# usage: design/dsm_ota/integrator.sh CORNER [NETLIST ...]   runs integrator.sp at tt, ss or ff on
# the OTA and array in the NETLISTs (default the trial schematic) and prints its CPU seconds
# and OUT's range. The drawn cells are build/netlist/dsm_ota.spice build/netlist/dsm_int1_caps.spice.
set -eu

here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
kit=${PDK_ROOT:-/opt/pdk}/sky130A/libs.tech/combined/sky130.lib.spice
out=$root/build/dsm_ota/integrator
export OMP_NUM_THREADS=1

[ $# -ge 1 ] || { echo "usage: integrator.sh CORNER [NETLIST ...]" >&2; exit 1; }
corner=$1
shift
[ $# -ge 1 ] || set -- "$root/tests/cases/dsm_ota/trial.spice"
case $corner in
  tt) vdd=1.8 temperature=27 ;;
  ss) vdd=1.62 temperature=125 ;;
  ff) vdd=1.98 temperature=-40 ;;
  *) echo "integrator.sh: no corner $corner" >&2; exit 1 ;;
esac

# deck
mkdir -p "$out"
{
  echo "* first integrator at $corner, $vdd V, $temperature C"
  echo ".lib $kit $corner"
  echo ".temp $temperature"
  echo ".param vdd=$vdd"
  for netlist in "$@"; do
    [ -r "$netlist" ] || { echo "integrator.sh: $netlist cannot be read" >&2; exit 1; }
    echo ".include $(realpath "$netlist")"
  done
  sed 1d "$here/integrator.sp"
} > "$out/$corner.sp"
printf 'set num_threads=1\nset ngbehavior=hsa\n' > "$out/.spiceinit"

# ngspice exits 0 after most errors, so the log must hold the range
cd "$out"
/usr/bin/time -f "%U %S" -o "$corner.time" ngspice -b "$corner.sp" > "$corner.log" 2>&1 || true
low=$(awk '$1 == "out_min_v" && $2 == "=" { print $3 }' "$corner.log")
high=$(awk '$1 == "out_max_v" && $2 == "=" { print $3 }' "$corner.log")
if [ -z "$low" ] || [ -z "$high" ]; then
  echo "integrator.sh: no output range, see $out/$corner.log" >&2
  tail -5 "$corner.log" >&2
  exit 1
fi
cpu=$(awk '{ printf "%.1f", $1 + $2 }' "$corner.time")
echo "$corner: $cpu CPU seconds, OUT from $low to $high V"
