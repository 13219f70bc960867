#!/bin/bash
# The honest view taken apart at one point: each of its two changes alone, and the p-well's
# resistance shorted in the scaled and in the honest view
# usage: [SERIES="..."] [SHUNT="..."] [POINT=ss_125] design/sp4t_arms/split.sh   (after table.sh)

source "$(dirname "$0")/common.sh"

point=${POINT:-ss_125}
[ -n "$(point_field "$point" 2)" ] || { echo "no point $point" >&2; exit 1; }
use_table_run "$point"

# junctions alone: the honest netlist with the kit's resistors and well feeds; resistor law
# alone: the scaled netlist with the honest resistors and well feeds
variant() {
  local name=$1 from=$2 script=$3 cell
  mkdir -p "$run/split/$point/nets/$name"
  for cell in "$series" "$shunt"; do
    sed -E "$script" "$from/$cell.spice" > "$run/split/$point/nets/$name/$cell.spice"
  done
}

# every wiring resistor inside an island net, at 1 milliohm
short_pwell='/^Rw/ { /[[:space:]]b[0-9]+(__[^[:space:]]*)?[[:space:]]+b[0-9]+(__[^[:space:]]*)?[[:space:]]/ s/[^[:space:]]+$/0.001/ }'

variant junctions "$run/nets/honest_$point" 's/ honest_xhigh_po_0p35 / sky130_fd_pr__res_xhigh_po_0p35 /'
variant resistors "$run/nets/$point" 's/ sky130_fd_pr__res_xhigh_po_0p35 / honest_xhigh_po_0p35 /'
variant scaled_short "$run/nets/$point" "$short_pwell"
variant honest_short "$run/nets/honest_$point" "$short_pwell"

queue run_sp "$run/split/$point/sp/junctions" "$point" "$run/split/$point/nets/junctions" "$series" "$shunt"
queue run_sp "$run/split/$point/sp/resistors" "$point" "$run/split/$point/nets/resistors" "$series" "$shunt" honest
queue run_sp "$run/split/$point/sp/scaled_short" "$point" "$run/split/$point/nets/scaled_short" "$series" "$shunt"
queue run_sp "$run/split/$point/sp/honest_short" "$point" "$run/split/$point/nets/honest_short" "$series" "$shunt" honest
drain

{
  echo "series $series"
  echo "shunt $shunt"
  echo "point $point"
  echo
  echo "| netlist | insertion loss (dB) | isolation (dB) | S11 (dB) |"
  echo "|---|---|---|---|"
  for name in scaled resistors junctions honest scaled_short honest_short; do
    case $name in
      scaled|honest) folder=$run/sp/$name/$point ;;
      *) folder=$run/split/$point/sp/$name ;;
    esac
    printf '| %s | %.3f | %.2f | %.2f |\n' "$name" "$(figure "$folder" il_db)" "$(figure "$folder" iso_db)" "$(figure "$folder" s11_db)"
  done
} | tee "$run/split/$point/table.md"
