#!/bin/bash
# usage: run.sh CORNER NETLIST [LEVEL...] (NETLIST plain or junction, LEVEL in dBm,
# no LEVEL runs the arm time constants)
set -euo pipefail

here=$(cd "$(dirname "$0")" && pwd)
repo=$(cd "$here/../.." && pwd)
out=${JUNCTION_RUNS:-/tmp/junction_runs}
kit=${PDK_ROOT:-/opt/pdk}/sky130A/libs.tech/combined
corner=$1 netlist=$2
shift 2

vdd=1.62
temperature=125
settle=${SETTLE:-95e-9}
tau=${TAU:-18.3e-9}
jobs=3

# arm netlists
mkdir -p "$out/nets"
scratch=$out/nets/scratch.$$
mkdir -p "$scratch"
cp "$repo/build/extracted/switch_stack_big.spice" "$scratch/plain.spice"

# The kit diodes carry rs = 900e-12 per um2, which is nil but stalls the
# ngspice transient at the first step, so our copies set it to zero.
for kind in pw2dn ps2dn; do
  sed -n "/^\.subckt  *sky130_fd_pr__model__parasitic__diode_${kind} /,/^\.ends sky130_fd_pr__model__parasitic__diode_${kind}\$/p" \
    "$kit/continuous/models_diodes.spice"
done | sed -e 's/^+ rs = .*/+ rs = 0/' \
  -e 's/sky130_fd_pr__model__parasitic__diode_\(p[sw]2dn\)\b/\1_without_rs/g' > "$scratch/diodes.spice"

# Magic's linear well capacitors give way to the junctions, each a quarter of
# one island (390 um2, 116 um) or of the deep n-well (1417 um2, 158.8 um).
awk '
/^Cw/ {
  a = $2; b = $3
  if (b ~ /^NW__/) { swap = a; a = b; b = swap }
  if (a ~ /^NW__/ && b ~ /^b[123](__|$)/) {
    print "* " $0
    print "Xpwell" ++pwell, b, a, "pw2dn_without_rs area=97.5 perim=29"
    next
  }
  if (a ~ /^NW__/ && b == "VSS") {
    print "* " $0
    print "Xdnwell" ++dnwell, b, a, "ps2dn_without_rs area=354.3 perim=39.7"
    next
  }
}
{ print }
END { if (pwell != 12 || dnwell != 4) { print "junction count " pwell " " dnwell > "/dev/stderr"; exit 1 } }
' "$scratch/plain.spice" > "$scratch/junction.spice"

# renamed into place so that parallel calls never read a half-written file
for file in plain diodes junction; do mv "$scratch/$file.spice" "$out/nets/"; done
rmdir "$scratch"

write_setup() {
  local folder=$1 level=$2
  mkdir -p "$folder"
  cat > "$folder/setup.sp" <<SETUP
.lib $kit/sky130.lib.spice $corner
.temp $temperature
.param vdd=$vdd level_dbm=$level settle=$settle tau=$tau
.include $out/nets/diodes.spice
.include $out/nets/$netlist.spice
SETUP
  echo "set num_threads=1" > "$folder/.spiceinit"
}

# arm time constants
if [ $# -eq 0 ]; then
  folder=$out/$corner/$netlist/tau
  write_setup "$folder" 0
  cp "$here/arm_tau.sp" "$folder/"
  (cd "$folder" && OMP_NUM_THREADS=1 ngspice -b arm_tau.sp > log 2>&1)
  grep -E "^(tau_|v\(nw_a\)|r_feed)" "$folder/log" | sed "s/^/$corner $netlist /"
  exit 0
fi

# one run per level
run_level() {
  local level=$1
  local folder=$out/$corner/$netlist/$level
  write_setup "$folder" "$level"
  cp "$here/sp4t_p1db_throw1.sp" "$folder/"
  (cd "$folder" && OMP_NUM_THREADS=1 /usr/bin/time -f "cpu_s = %U" ngspice -b sp4t_p1db_throw1.sp > log 2>&1) || echo "$corner $netlist $level: ngspice failed" >&2
  grep -h "= " "$folder/log" | grep -E "^(level_dbm|gain_db|gain_early_db|body_nw_peak_v|nw_xs1_mean_v|cpu_s) " | tr '\n' ' ' | sed "s/^/$corner $netlist /; s/\$/\n/"
}

for level in "$@"; do
  while [ "$(jobs -rp | wc -l)" -ge $jobs ]; do wait -n; done
  run_level "$level" &
done
wait
