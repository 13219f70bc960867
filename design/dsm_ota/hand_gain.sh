#!/bin/sh
# usage: design/dsm_ota/hand_gain.sh [CORNER VDD TEMP] [NETLIST]
# The OTA's operating point with its output held at VCM by a DC servo, each gain device's gm,
# gds and drain current written for design/dsm_sizing.tcl -op, which prints the hand DC gain
set -eu

here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
corner=${1:-ss}
vdd=${2:-1.62}
temp=${3:-125}
netlist=${4:-$root/build/netlist/dsm_ota.spice}
out=$root/build/dsm_ota/hand_gain_$corner$temp
kit=${PDK_ROOT:-/opt/pdk}/sky130A/libs.tech/combined
rm -rf "$out"
mkdir -p "$out"

# role, instance path below the OTA, model
devices="M1 xpair.xa nfet
M2 xpair.xb nfet
M3 xload.xin pfet
M4 xload.xout pfet
M6 xstage.xm pfet
M7 xsink.xout nfet"

{
  echo "* OTA operating point for the hand gain"
  echo ".lib $kit/sky130.lib.spice $corner"
  echo ".include $netlist"
  echo ".temp $temp"
  echo "Vdd vdd 0 $vdd"
  echo "Ibias vdd ibias 40u"
  echo "Vcm vcm 0 0.9"
  echo "Xo vcm inn out ibias vdd 0 dsm_ota"
  echo "Lservo out inn 1e6"
  echo "Cservo inn 0 1e6"
  echo ".control"
  echo "op"
  echo "$devices" | while read -r role path model; do
    device="@m.xo.$path.msky130_fd_pr__${model}_01v8"
    echo "let gm = $device[gm]"
    echo "let gds = $device[gds]"
    echo "let id = abs($device[id])"
    echo "echo \"$role \$&gm \$&gds \$&id\" >> op.txt"
  done
  echo "echo \"out_v = \$&v(out)\""
  echo ".endc"
  echo ".end"
} > "$out/deck.sp"

echo "set num_threads=1" > "$out/.spiceinit"
(cd "$out" && OMP_NUM_THREADS=1 ngspice -b deck.sp > log 2>&1) || { tail "$out/log"; exit 1; }
grep "^out_v" "$out/log"
cat "$out/op.txt"
tclsh "$root/design/dsm_sizing.tcl" -op "$out/op.txt"
