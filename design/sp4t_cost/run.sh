#!/bin/bash
# usage:
#   run.sh cells
#   run.sh tau NETLIST
#   [OPTIONS="reltol=1e-5" TAG=name] run.sh p1db NETLIST [MAX_STEP_PS]
#   [OPTIONS="reltol=1e-5" TAG=name] run.sh drift LEVEL_DBM CYCLES [MAX_STEP_PS]
#   [TAU_NS=26.0 TAG=name] run.sh top NETLIST.spice [MAX_STEP_PS]
#   run.sh device
# NETLIST is schematic or rc
set -euo pipefail

here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export OMP_NUM_THREADS=1
out=$root/build/sp4t_cost
kit=$PDK_ROOT/sky130A/libs.tech/combined
period_ns=$(awk 'BEGIN { printf "%.9f", 1e9 / 1.9e9 }')

# ngspice's default reltol of 1e-3 lets the floating gates and bodies of the off arms
# creep by up to 0.17 V at steps of 5 ps and under, which reads as compression, so the
# runs tighten it. OPTIONS= (empty) gives ngspice's own tolerances.
options=${OPTIONS-reltol=1e-4}

nets() {
  case $1 in
    schematic) echo "$out/cells/netlist" ;;
    rc) echo "$out/rc" ;;
    *) echo "no netlist $1" >&2; exit 1 ;;
  esac
}

# gate and body node of the first device, as named inside the cell
probe() {
  awk -v field="$2" '/nfet_01v8/ && $3 ~ /^g1/ { print $field; exit }' "$1"
}

# the node between the first and second device, on the first device's side
middle() {
  awk '/nfet_01v8/ && $3 ~ /^g1/ { print ($2 ~ /^n1/ ? $2 : $4); exit }' "$1"
}

write_setup() {
  local folder=$1 netlist=$2 folder_nets
  folder_nets=$(nets "$netlist")
  mkdir -p "$folder"
  {
    echo ".lib $kit/sky130.lib.spice tt"
    echo ".temp 27"
    echo ".param vdd=1.8 ${3:-}"
    [ -z "$options" ] || echo ".options $options"
    echo ".include $folder_nets/series.spice"
    echo ".include $folder_nets/shunt.spice"
    echo ".control"
    for arm in series shunt; do
      echo "set ${arm}_gate = $(probe "$folder_nets/$arm.spice" 3)"
      echo "set ${arm}_body = $(probe "$folder_nets/$arm.spice" 5)"
    done
    echo "set series_middle = $(middle "$folder_nets/series.spice")"
    echo ".endc"
  } > "$folder/setup.sp"
  echo "set num_threads=1" > "$folder/.spiceinit"
}

simulate() {
  local folder=$1 deck=$2
  cp "$here/$deck" "$folder/"
  (cd "$folder" && /usr/bin/time -f "cpu_s = %U %S" -o cpu.txt ngspice -b "$deck" > log 2>&1) \
    || { echo "ngspice failed in $folder" >&2; tail -5 "$folder/log" >&2; exit 1; }
  awk '{ printf "cpu_s = %.1f\n", $3 + $4 }' "$folder/cpu.txt" >> "$folder/log"
}

# longest bias time constant over both netlists, in ns
longest_tau() {
  local logs=("$out"/tau/schematic/log "$out"/tau/rc/log)
  for log in "${logs[@]}"; do
    [ -f "$log" ] || { echo "run the time constants first: $log" >&2; exit 1; }
  done
  awk '$1 ~ /^tau_ns_/ && $3 != "none" && $3 > longest { longest = $3 } END { print longest }' "${logs[@]}"
}

case ${1:-} in
  cells)
    mkdir -p "$out"
    (cd "$root" && magic -dnull -noconsole -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" \
      design/sp4t_cost/cells.tcl < /dev/null > "$out/cells.log" 2>&1) || { cat "$out/cells.log"; exit 1; }
    (cd "$root" && /usr/bin/time -f "extract cpu_s = %U %S" signoff extract -j 2 --out build/sp4t_cost/extract \
      --to build/sp4t_cost/rc design/sp4t_cost/arms.toml series shunt > "$out/extract.log" 2>&1) \
      || { cat "$out/extract.log"; exit 1; }
    tail -3 "$out/extract.log"
    ;;

  tau)
    folder=$out/tau/$2
    write_setup "$folder" "$2"
    simulate "$folder" arm_tau.sp
    grep -E "^(tau_|r_feed_ohm|cpu_s)" "$folder/log" | sed "s/^/$2 /"
    ;;

  p1db)
    netlist=$2 step_ps=${3:-10}
    tau_ns=${TAU_NS:-$(longest_tau)}
    # settle two time constants, hold each level three, look back two, in whole cycles
    read -r settle hold drift <<< "$(awk -v tau="$tau_ns" -v period="$period_ns" 'BEGIN {
      printf "%d %d %d", int(2 * tau / period + 0.999), int(3 * tau / period + 0.999), int(2 * tau / period + 0.5) }')"
    folder=$out/p1db/${netlist}_${step_ps}ps${TAG:+_$TAG}
    write_setup "$folder" "$netlist" "max_step=${step_ps}e-12 settle_cycles=$settle hold_cycles=$hold drift_cycles=$drift"
    echo "tau_ns = $tau_ns settle_cycles = $settle hold_cycles = $hold drift_cycles = $drift" > "$folder/timing.txt"
    simulate "$folder" sp4t_p1db.sp
    "$here/p1db.sh" "$folder" | sed "s/^/$netlist ${step_ps}ps /"
    ;;

  top)
    # the whole sp4t cell from NETLIST (a file), at the time constants of the arms' run
    path=$(cd "$(dirname "$2")" && pwd)/$(basename "$2") step_ps=${3:-10}
    tau_ns=${TAU_NS:-$(longest_tau)}
    read -r settle hold drift <<< "$(awk -v tau="$tau_ns" -v period="$period_ns" 'BEGIN {
      printf "%d %d %d", int(2 * tau / period + 0.999), int(3 * tau / period + 0.999), int(2 * tau / period + 0.5) }')"
    folder=$out/p1db/top_$(basename "$path" .spice)_${step_ps}ps${TAG:+_$TAG}
    mkdir -p "$folder"
    {
      echo ".lib $kit/sky130.lib.spice tt"
      echo ".temp 27"
      echo ".param vdd=1.8 max_step=${step_ps}e-12 settle_cycles=$settle hold_cycles=$hold drift_cycles=$drift"
      [ -z "$options" ] || echo ".options $options"
      echo ".include $path"
    } > "$folder/setup.sp"
    echo "set num_threads=1" > "$folder/.spiceinit"
    echo "tau_ns = $tau_ns settle_cycles = $settle hold_cycles = $hold drift_cycles = $drift" > "$folder/timing.txt"
    simulate "$folder" sp4t_p1db_top.sp
    "$here/p1db.sh" "$folder" | sed "s/^/$(basename "$path" .spice) ${step_ps}ps /"
    ;;

  drift)
    level=$2 cycles=$3 step_ps=${4:-10}
    folder=$out/drift/${level}dbm_${step_ps}ps${TAG:+_$TAG}
    write_setup "$folder" schematic "max_step=${step_ps}e-12 level_dbm=$level cycles=$cycles"
    simulate "$folder" bias_drift.sp
    awk -f "$here/drift.awk" "$folder/nodes.txt" > "$folder/means.txt"
    grep cpu_s "$folder/log"
    ;;

  device)
    folder=$out/device
    write_setup "$folder" schematic
    simulate "$folder" off_device.sp
    grep -E "^(reltol|cpu_s)" "$folder/log"
    ;;

  *)
    sed -n '2,8p' "$0" >&2
    exit 1
    ;;
esac
